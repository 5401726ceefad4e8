# Power-up with en high

Cause: the documents said that vbp, vbt and the bias bus are at their running levels before en rises, with no time after power-up. With en high while vdd and iref come up, the refill switch is open, so the bus charges only through its filter (0.5 Mohm onto 30 pF, 15 us or more) and vbp settles through the slow replica loop (unity gain down to 2.8 kHz). The ring then fails to start for microseconds and runs off its set frequency until the bias settles. Power-up runs of the whole VCO outside the project's benches showed this, and their figures are not kept.

Fix: none in the circuit. The datasheet and the README require en low while vdd and iref come up and for at least 150 us after both are final. While en is low the bus filter and the replica loop's filter are bypassed, and the slowest filters left (2 Mohm onto 5 pF on vbtail and 10 Mohm onto 1 pF ahead of the replica's tail legs) reach about 18 us at ss_cold, so 150 us is more than eight of their time constants. No bench runs a power-up, so the bound stands in `signoff/pending` as power_up, and design review row D13 covers it.
