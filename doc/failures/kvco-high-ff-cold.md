# Fine-tune gain of the high band above 100 MHz/V at ff_cold

Cause: the kvco bench gives 101.9 to 107.2 MHz/V in the high band at ff_cold, against 59.8 at ss_hot and 72.3 to 73.9 at ss_cold. The tune span leaves no room to lower the slope everywhere, since tune_dc gives 1.168 high-band steps at ss_hot and 1.185 at ss_cold. Part of the spread is the supply. With the tune_dc bench, ss_hot at 1.32 V gives a slope of 60.6 uA/V against 55.0 uA/V at 1.08 V, and ff_cold at 1.08 V gives 70.2 uA/V against 78.1 uA/V at 1.32 V. The unit leg moves by about as much, so the tune legs and the tail units of the cell copy their diodes with more current as their drains rise with vdd. The rest is the degeneration's resistor corner. A larger share of rhigh cannot close it, because rhigh spreads by 1.67 between ss_cold and ff_cold, against 1.22 for rppd.

Fix: not found yet. A tune stage whose gain falls with the supply by about a tenth from 1.08 V to 1.32 V would bring ff_cold near 95 MHz/V at the present span.
