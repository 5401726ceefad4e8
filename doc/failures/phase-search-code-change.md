# Phase search misled by a code change under mismatch

Cause: in the clean-clone CI run of commit a3f3639, mismatch sample 13 of the phase bench at tt ran at 464.5 MHz at high band code 4, tune 0. Its second run, aimed in proportion to the tail current, moved to code 3 and gave 444.0 MHz. The third run took its aim from the secant through those two points, but the two lay on different codes, whose unit legs carry their own mismatch, so the secant's slope was wrong and the run ended at 424.0 MHz, 2.1% from 433 MHz. The reader then prints no spacing, and each phase sigma row has 19 values of 20.

Fix: not made yet. The secant should be used only between two runs at the same code, and the aim after a code change taken in proportion to the current of the last run. The phase sigma rows stand in signoff/pending with the sigma of the other 19 samples (0.57 to 0.81 degrees).
