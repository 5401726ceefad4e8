# vbp filter outside the replica loop

Cause: the first vbp filter sat between the replica's own load gate and the cells' vbp. The cells' eight load gates leak into vbp (about 1.1 nA for 40 um2 at ff_hot and 0.35 nA at tt), and through 1 Mohm that moves the cells' vbp 3 to 9 mV away from the replica's, a frequency error of 1 to 3% that builds up over the filter's 20 us after every enable.

Fix: the filter (10 Mohm rhigh and 20 pF) sits between the amplifier and the one vbp node that the replica and the cells share, so the leakage drops across the resistor for all loads alike and the loop removes it. The loop then has its pole at the filter, so the replica's noise hardly reaches vbp at 1 MHz. On commit 8eeab63, with the smaller loads of that time, its unity gain was 5 to 120 kHz over settings and corners, with 0.03 of its gain left at 1 MHz at typical, and 18 to 70 MHz from en low until en_d, when a transmission gate shorts the resistor. The guide "Bias noise" gives the figures of the current circuit.
