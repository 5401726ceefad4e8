# Ring swing below 300 mV

Cause: the load diode must carry under 30% of the smallest tail at ff_hot, so near the low level the load was almost a current source. The ring ran nearly sinusoidal and its nodes never reached vref, swinging only 260 to 277 mV at tt.

Fix: an rppd R_L (5.7 kohm) across each load, and the same in the replica. It carries Vsw / R_L, about 100 uA at every corner, because vref is set by an rppd of the same width fed with a fixed current. The swing target moved from 0.475 V to 0.57 V. The ring now swings 379 to 464 mV at tt.

Since then the swing target is 0.62 V and R_L is 6.2 kohm, which still carries about 100 uA; see the note on long loads.
