# Tune span under one high-band step at ss_hot

Cause: the tune pair was meant to steer its whole 49 uA inside +/-0.4 V, but at ss_hot it did not. Its 8/0.5 um PMOS loads needed about 0.62 V at 1.08 V supply, which left the input devices close to triode at the top of the input range, and the body effect lets the sources follow the inputs by only about 0.75, less at ss than at ff. A DC sweep of the tune stage and one delay cell (`signoff sim signoff/cesro.toml tune_dc`) gave 0.89 high-band steps at ss_hot and 1.09 at ff_hot. Steering fully at ss_hot cannot be bought by a smaller resistor, because the centre slope, and with it Kvco, would then rise to about 110 MHz/V in the low band at ff_cold, where the frequency per tail current is highest.

Fix: the stage is now linear over the whole range rather than fully steering. The pair is 40/4 um (weak inversion, low threshold), the loads are four times wider, the degeneration is 30.7 kohm of rppd, and vbt carries 1.375 Ip - 0.625 In, which is 0.75 of the 34 uA tail plus twice the current in the resistor. The centre current stays at about 25 uA, and the current at each end of the range moves outwards at every corner, so the band edges gain a little. The span then follows the slope, 1.19 to 1.41 steps over the five corners. Kvco in the low band at ff_cold, the highest, is 97.1 MHz/V (code 3) against 97.6 before.

Still open: at the crossing of fast transistors with wcs resistors (ff, 1.08 V, 125 C) the same bench gives 1.08 steps. The slope follows the rppd degeneration while the DAC unit follows iref, so the span in steps falls with the resistor corner. A 7% steeper slope would cover it but would put the low band's Kvco at ff_cold past 100 MHz/V, so the case stays listed. Fast transistors at 1.08 V and 125 C with bcs resistors give 1.21, slow transistors at -40 C with bcs resistors 1.38.
