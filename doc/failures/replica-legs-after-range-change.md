# Replica legs behind their filter after a range change

Cause: the replica's tail legs took their gates from the bus through RB (10 Mohm of rhigh) onto CB (1 pF), a time constant of about 10 us, and nothing bypassed it. While en is low the refill switch brings the bus to a new range within 500 ns, but the legs followed only through RB, so vbp stayed set for the old band when en rose, and the slow replica loop corrected it only over tens of microseconds. In the range enable bench at tt on the circuit of commit 2f368bd (`signoff sim signoff/cesro.toml range_enable --corner tt`), low band code 7 at +0.4 V entered from the high band ran at 637.0 MHz against 417.9 MHz from a settled bias, with a swing of 197.8 mV, and never reached 90% of the settled swing within 120 ns; vbp was 107.7 mV off at en. The same filter set the power-up: the power-up deck (`sweeps/power_up.sp`) on the circuit of commit 43fed0a brought vbp within 0.5 mV only 190.7 us after vdd at ss_cold, beyond the 150 us that the documents required from the time constants alone.

Fix: SB, 1 um by 0.3 um, shorts RB while hold is high, that is while en is low. hold falls as en rises, 3 ns before the ring's tails switch on, so the bus's dip at enable still reaches the legs only through RB. A switch of 0.13 um length, whose overdrive is 0.08 V at ss_cold, still left 3.3 mV on the legs 500 ns after a band change there; the lower threshold of the 0.3 um device brings them within 0.01 mV in 400 ns. As it opens, SB alone left 0.9 mV on CB at tt, which would hold the ring about 1% off frequency for tens of microseconds. DB, half of SB on the inverted hold, takes that charge back: the legs then move by -0.010 to +0.019 mV over the five corners in the first 60 ns after en, against -0.004 to -0.032 mV from the dip through RB alone. These switch figures come from transients of cesro_osc at high band code 4 run by hand on a copy of the netlists, which are not kept.

After a short en-low pulse the legs now take the bus's level at the next rise of en, which the ring's tails also see while the bus settles through its filter; before, they kept the settled level.
