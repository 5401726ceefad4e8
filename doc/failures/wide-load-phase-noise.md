# Phase noise at ss_cold with loads of 14 um by 0.3 um

Cause: the bias loads (M3 and M4 of the delay cell, M3 of the replica) were made 14 um by 0.3 um, close to the W/L of the 11 um by 0.2 um loads, so that vbp stays where it was. Their flicker noise at the cell's operating point fell by about 2.8 dB, but a longer load in saturation adds less output conductance, so the frequency follows the bus and the cell's own current more closely. At ss_cold the bus sensitivity rose from -4.42 to -4.94 GHz/V and the cell's from 0.588 to 0.634 MHz/uA. The ring_loads term fell by only 2.3 dB, the tail, tune and bus terms rose by 0.5 to 0.9 dB, and the estimate at ss_cold (code 5, vtune -0.03 V, 432.8 MHz) was -97.998 dBc/Hz against the limit of -98. The swing at ff_cold fell from 309.5 to 301.4 mV.

Fix: the loads are 13 um by 0.32 um. With more overdrive for their length they stay closer to a resistor over the swing, so the sensitivities rise less, and ss_cold gives -98.4 dBc/Hz (see the record "Attempts at the flicker noise of the ring loads").
