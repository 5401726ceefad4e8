# Model frequency drifted with code

Cause: the first frequency law, f = I / (2 N C_m V_sw) with one node capacitance fitted at one setting, missed the transistors' code sweep at tt (`make sweep` on commit d0aab19) by up to 10% at the band ends. The charge per transition, I / (2 N f), falls from 132 fC below 190 uA of tail current to 110 fC above 450 uA, while the replica holds the swing between 0.606 and 0.624 V, so the apparent node capacitance falls from 218 fF at 150 MHz to 177 fF at 600 MHz. An AC run of one converter shows most of the cause. Its input capacitance falls from 79 fF at 100 MHz to 42 fF at 600 MHz, because its self-biased inverter loses gain and with it the Miller part.

Fix: the node capacitance is split into the core's own part, calibrated on one oscillator run, and the converter's input capacitance at the ring's frequency, taken from an AC run of cesro_d2c at each corner. The frequency is solved with both. At tt the core's part still moves from 154 fF near 190 MHz to 134 fF above 500 MHz against the same sweep, so the model keeps an error of about 5% at the band ends with its calibration at low band code 5. A load or pair term that explains the rest has not been found.
