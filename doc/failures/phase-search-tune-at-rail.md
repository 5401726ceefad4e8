# Phase search out of runs after its tune reached the rail

Cause: in the clean-clone CI run of commit d69ed7b, mismatch sample 3 of the phase bench at tt ran at 462.3 MHz at high band code 4, tune 0. Its second run, at vtune -0.343 V, gave 437.9 MHz, where the sample's tune pair was already near the end of its range, so the secant through the two runs was too shallow. The third run moved to code 3, vtune +0.214 V, and gave 438.4 MHz, 1.25% from 433 MHz. The search kept it as its last run, the reader printed no spacing, and each phase sigma row had 19 values of 20. Holding the code at vtune -0.385 V instead of changing it, the first fix tried, gave 437.6 MHz, since the tune no longer moved the frequency there.

Fix: the search takes up to four runs, and a code change is still aimed from its last run alone. `signoff sim signoff/cesro.toml phase --corner tt --out build/a6-phase-tt` on the commit that made the change gives a spacing figure for all 20 samples. Sample 3 ends at code 3, vtune +0.152 V, 433.9 MHz, on its fourth run, and the sigmas of err0_deg to err7_deg are 0.56 to 0.74 degrees. Of the 21 runs, 6 kept their first search run, 14 their second and sample 3 its fourth.
