# vbp held off its settled value after enable

Cause: when en rises, the tail units of the four cells switch on and the bus dips by 65 mV for about 25 ns (ss_cold, high band code 6, vtune +0.087 V). The replica's tail legs hang on the same bus, so its current fell with the dip, and the amplifier, whose filter is shorted until en_d, drove vbp up by 70 mV and back. It had come back only to within 13 mV of its settled value when en_d opened the filter 34 ns after en, and from there the slow loop needs microseconds. Every bench therefore read a ring whose loads were weaker than once settled: in a transient of cesro_osc at that setting with the schematic core and 31 fF on each ring node (commit 5b884ed), vbp stayed at 0.245 V against 0.232 V settled, the swing at 479 mV and the ring at 405 MHz, against 424 mV and 453 MHz with vbp at its settled value. Delay cells of 1.5 times the width dip the bus by 100 mV and left vbp 26 mV off, and the ring ran at 353 MHz instead of 446 MHz.

Fix: the replica's legs take the bus through 10 Mohm of rhigh onto 1 pF of MIM (RB and CB), so the dip does not reach them, and vbp stays at its settled value through the enable (within 1 mV at ss_cold in the same runs).

Since then SB shorts RB except from en to en_d, so the legs follow a range change and sit on the bus while the ring runs; it opens as en rises, before the tails switch on, and CB holds the legs through the dip (failure note "Replica legs behind their filter after a range change").
