# Bus not refilled by en_d at ss_cold

Cause: with the plate floating, the tails' turn-on dips the bus by about 145 mV and the bypass refills it from vbn_raw. A 2 um by 0.13 um bypass sits at about 0.5 V with its gate at 1.08 V at ss_cold, where body effect leaves it almost off (about 10 kohm). The bus was still 47 mV low at en_d, 20 ns after en, and closing the plate left 1.2 mV of it on the bus, since the gates hold about 5% of the charge.

Fix: the bypass is 3 um by 0.3 um, whose lower threshold keeps it on at ss_cold while its channel charge stays near 2 fC, the vbn_raw mirror carries 144 uA into six or four diode units so vbn_raw is twice as stiff, and en_d comes about 34 ns after en instead of 21 ns. The bus now ends within 0.09 mV of its level before enable in the start bench.
