# Noise of the replica's bus resistor on vbp

Cause: the first filter between the bus and the replica's legs put 10 Mohm onto 150 fF. At 1 MHz it left 37 nV/rtHz of the resistor's own noise on the legs, and the replica loop, which keeps 0.03 of its gain at 1 MHz, carried it to vbp: vbp_replica rose from -113.7 to -107.9 dBc/Hz at ff_cold, led by RB at -109.2 dBc/Hz alone (model bench at ff_cold, commit 5b884ed with the delay cell 1.5 times as wide).

Fix: CB is 1 pF (25.8 um square of MIM), which cuts RB's noise at 1 MHz by 16 dB and sets the legs' time constant to 10 us, below the 15 us of the bus filter.
