# Fine-tune gain above 100 MHz/V at ff_cold

Cause: the centre slope of the tune pair is set partly by its rppd degeneration and partly by the pair's gm, and the frequency per tail current follows 1 / Vsw, where Vsw is an rppd drop. The gain therefore moved from 46 MHz/V at ss_hot to 107 MHz/V at ff_cold in the low band, a spread of 2.3 against the 2.5 that the 40 to 100 MHz/V window allows, and it sat too high.

Fix: a three times wider tune pair and 11.4 kohm of degeneration instead of 7.6 kohm, so the resistor sets the slope. A DC sweep of the tune stage at the five corners gives a centre slope of 45 to 68 uA/V against 52 to 79 uA/V before. The full steered current is unchanged, but at ss_hot the pair still does not steer fully inside +/-0.4 V, so the tune span there is under one high-band step.
