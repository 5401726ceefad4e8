# Phase search misled by a code change under mismatch

Cause: in the clean-clone CI run of commit a3f3639, mismatch sample 13 of the phase bench at tt ran at 464.5 MHz at high band code 4, tune 0. Its second run, aimed in proportion to the tail current, moved to code 3 and gave 444.0 MHz. The third run took its aim from the secant through those two points, but the two lay on different codes, whose unit legs carry their own mismatch, so the secant's slope was wrong and the run ended at 424.0 MHz, 2.1% from 433 MHz. The reader then prints no spacing, and each phase sigma row has 19 values of 20. `signoff sim signoff/cesro.toml phase --corner tt` on commit e18d70d repeated the miss with the same figures.

The runs of that commit also show that the aim in proportion to current overshoots within one code. Near 433 MHz the frequency moves with tune 1.1 to 1.35 times as fast as in proportion to current, as if it followed the current above an offset of about 2 tail units.

Fix: the search takes a secant only between two runs at the same code. After the first run, and after a code change, it aims from the last run alone, with the frequency in proportion to the tail current above 2 units. `signoff sim signoff/cesro.toml phase --corner tt` on the commit that made the change gives a spacing figure for all 20 samples. Sample 13 stays at code 4 and ends at 433.9 MHz, vtune -0.364 V, after two runs. The sigmas of err0_deg to err7_deg are 0.62 to 0.80 degrees.

Note that a code step follows the current more nearly in proportion than a tune step, and each code's legs carry their own mismatch. In the same run nine samples changed code after their first run. Three of them landed within 0.7% of 433 MHz and were kept, the other six landed 1.0 to 5.7% away, and their third runs ended within 0.7%.
