# Fine-tune gain under 40 MHz/V at ss_hot

Cause: the tune stage's centre slope at ss_hot was 44.6 uA/V against 65.5 uA/V at ff_cold. The rppd degeneration is at its highest there (wcs at 125 C), and the ring gains the least frequency per tail current, so kvco fell to 34.6 MHz/V. That figure came from the kvco bench while it still ran at 0 V and +1 V (see the note on its tune points). A pair four times wider did not help, because the body effect of the pair and the wcs resistor set the slope, not the pair's gm.

Fix: 22 kohm of degeneration instead of 30.7 kohm, two thirds of it rhigh. The rhigh part falls by about a fifth at 125 C and rises at -40 C, so the slope gains most at ss_hot and least at ff_cold. The tune_dc bench then gives 55.0 uA/V at ss_hot and 78.1 uA/V at ff_cold, a spread of 1.42 against 1.47 before. The rhigh part also raises the slope at ff_hot (78.3 uA/V), where the ring's gain sits well inside the limit.

With the kvco bench at -50 mV and +50 mV, `signoff sim signoff/cesro.toml kvco` gives 52.7 to 60.1 MHz/V at ss_hot and 100.2 to 119.2 MHz/V at ff_cold on this tune stage, so the gain is now too high at ff_cold. A DC sweep of the tune stage with 28 kohm of degeneration in the same split brings the ff_cold slope down by a sixth, but its span at ss_cold, 37.0 uA, is only 1.12 of the 32.9 uA high-band step that tune_dc measures there, under the 1.15 that tune_span needs.
