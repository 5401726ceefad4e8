# Replica legs behind their filter after a range change

Cause: the replica's tail legs took their gates from the bus through RB (10 Mohm of rhigh) onto CB (1 pF), a time constant of about 10 us, and nothing bypassed it. While en is low the refill switch brings the bus to a new range within 500 ns, but the legs followed only through RB, so vbp stayed set for the old band when en rose, and the slow replica loop corrected it only over tens of microseconds. In the range enable bench at tt on the circuit of commit 2f368bd (`signoff sim signoff/cesro.toml range_enable --corner tt`), low band code 7 at +0.4 V entered from the high band ran at 637.0 MHz against 417.9 MHz from a settled bias, with a swing of 197.8 mV, and never reached 90% of the settled swing within 120 ns; vbp was 107.7 mV off at en. The same filter set the power-up: the power-up deck (`sweeps/power_up.sp`) on the circuit of commit 43fed0a brought vbp within 0.5 mV only 190.7 us after vdd at ss_cold, beyond the 150 us that the documents required from the time constants alone.

Fix: SB, 1 um by 0.3 um, shorts RB whenever track is high. track is the plate signal of the control block, low only from en to en_d, so the legs follow a range change while en is low and sit on the bus, as the ring's tails do, while the ring runs. track falls as en rises, before the tails switch on, so through the bus's dip at enable CB holds the legs and RB alone reaches them. DB, half of SB on the inverted track, takes back the charge that SB leaves on CB as it opens.

Attempts, in transients and operating points of cesro_osc at high band code 4 run by hand on a copy of the netlists, which are not kept:
- A switch of 0.13 um length, whose overdrive is 0.08 V at ss_cold, still left 3.3 mV on the legs 500 ns after a band change there; the lower threshold of the 0.3 um device brings them within 0.01 mV in 400 ns.
- SB alone left 0.9 mV on CB at tt as it opened, about 1% of frequency. With DB the legs move by -0.008 to -0.078 mV over the five corners between en and en_d.
- SB first opened at en for good, on hold (commit cd6fce8). The legs then drifted through RB after enable towards the drop of the leakage across it, from -0.10 mV at tt to +0.48 mV at ff_hot, where DB's gate leaks, about 1% of frequency at ff_hot over tens of microseconds. Closing SB again at en_d removes that drop, and the -0.08 to -0.31 mV that the legs' own gate leakage left across RB before.

The cost is noise: SB's channel noise reaches the legs unfiltered while the ring runs, and the bias noise at ss_cold rose from -105.4 to -104.8 dBc/Hz, with SB at -112.9 dBc/Hz alone (`signoff sim signoff/cesro.toml bias_noise --corner ss_cold` on both forms).

After a short en-low pulse the legs take the bus's level at the next rise of en, which the ring's tails also see while the bus settles through its filter; before, they kept the settled level.
