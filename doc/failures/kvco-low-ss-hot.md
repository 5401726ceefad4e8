# Fine-tune gain under 40 MHz/V at ss_hot

Cause: the tune stage's centre slope at ss_hot was 44.6 uA/V against 65.5 uA/V at ff_cold. The rppd degeneration is at its highest there (wcs at 125 C), and the ring gains the least frequency per tail current, so kvco fell to 34.6 MHz/V. A pair four times wider did not help, because the body effect of the pair and the wcs resistor set the slope, not the pair's gm.

Fix: 22 kohm of degeneration instead of 30.7 kohm, two thirds of it rhigh. The rhigh part falls by about a fifth at 125 C and rises at -40 C, so the slope gains most at ss_hot and least at ff_cold. The tune_dc bench then gives 55.0 uA/V at ss_hot and 78.1 uA/V at ff_cold, a spread of 1.42 against 1.47 before. The rhigh part also raises the slope at ff_hot (78.3 uA/V), where the ring's gain sits well inside the limit.
