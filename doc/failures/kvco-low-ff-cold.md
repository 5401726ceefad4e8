# Fine-tune gain of the low band above 100 MHz/V at ff_cold

Cause: both bands shared one tune current, but the low band's unit is 2/3 of the high band's, and the ring gains more frequency per current at the lower tail current. The kvco bench gave 118.1 to 119.2 MHz/V in the low band at ff_cold, 1.15 times the high band's figure there, against 52.7 to 55.4 MHz/V at ss_hot.

Fix: the tune stage takes range. In the high band two switched sections of its output mirror, 0.625 of each side, add to the fixed 3.5 (p side) and 1.25 (n side), so the sum is the same 3 (1.375 Ip - 0.625 In) as before. In the low band the sections are off, so the steered part falls to 38/48 of the high band's while the centre current, 0.75 of the tail per leg, stays. The sections sit behind PMOS drain switches, where the drop costs only headroom. tune_dc at ff_cold with range low gives a slope of 62.9 uA/V against 78.0 uA/V in the high band. The kvco bench then gives 95.1 to 95.8 MHz/V at ff_cold, 46.7 to 49.4 at ss_cold and 42.4 to 44.6 at ss_hot in the low band, and band_low at ss_hot still reaches 312.1 MHz.
