# Phase search voided by a measure before its windows existed

Cause: a first version of the shortened frequency search paused every 1 ns from 50 ns and measured its windows at each pause. At ss_hot en_d rises at 40 ns and the first run gives 338 MHz, so at the early pauses the measures of the fourth and seventh rise found nothing and ngspice printed "out of interval". signoff takes a measure that finds nothing for a failed run, so `signoff sim signoff/cesro.toml phase --corner ss_hot --samples 0` printed no figure, although the run went on and settled at a later pause. The kvco bench met the same hazard (failure note "kvco run voided at ss_hot by a pause window that reaches the start-up").

Fix: at each pause the search counts the ring's rising crossings after its window start with vector arithmetic, and it measures only when all five that its windows need are there. It measures en_d only once en_d is high. It then waits for the missing rises at 1.4 ns each, the shortest period of the ring, so that it pauses at most 1.4 ns after the fifth rise.

The count still let one run through. In the clean-clone CI run of commit 8d76a42, mismatch sample 2 at tt counted five rises after the window start in its second run, but the first of them lay in the interval that the window start cuts: the count took a rise whenever its later sample lay after the start, while the measure takes only crossings after it. The measure of the fifth rise found nothing, so signoff voided the sample and every phase sigma row had 19 values. The search now counts a rise only when the sample before it lies after the window start, and it waits for six rises, one more than its windows need. `signoff sim signoff/cesro.toml phase --corner tt` on the mended search gave all 20 samples a spacing, with a sigma of 0.56 to 0.93 degrees.
