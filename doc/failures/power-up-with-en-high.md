# Power-up with en high

Cause: the documents said that vbp, vbt and the bias bus are at their running levels before en rises, with no time after power-up. With en high while vdd and iref come up, the refill switch is open, so the bus charges only through its filter (0.5 Mohm onto 30 pF, 15 us or more) and vbp settles through the slow replica loop (unity gain down to 2.8 kHz). The ring then fails to start for microseconds and runs off its set frequency until the bias settles. Power-up runs of the whole VCO outside the project's benches showed this, and their figures are not kept.

Fix: none in the circuit. The datasheet and the README require en low while vdd and iref come up and for at least 150 us after both are final. While en is low the bus filter, the replica loop's filter and the filter ahead of the replica's tail legs are bypassed, the last since the fix of the failure note "Replica legs behind their filter after a range change". `make power-up` then brings vbt, the last bias line, within 0.5 mV 143.9 us after vdd at ss_cold, the slowest corner. No CI bench runs a power-up, so the wait stands in `signoff/pending` as power_up, and design review row D13 covers it.
