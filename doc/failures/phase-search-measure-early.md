# Phase search voided by a measure before its windows existed

Cause: a first version of the shortened frequency search paused every 1 ns from 50 ns and measured its windows at each pause. At ss_hot en_d rises at 40 ns and the first run gives 338 MHz, so at the early pauses the measures of the fourth and seventh rise found nothing and ngspice printed "out of interval". signoff takes a measure that finds nothing for a failed run, so `signoff sim signoff/cesro.toml phase --corner ss_hot --samples 0` printed no figure, although the run went on and settled at a later pause. The kvco bench met the same hazard (failure note "kvco run voided at ss_hot by a pause window that reaches the start-up").

Fix: at each pause the search counts the ring's rising crossings after its window start with vector arithmetic, and it measures only when all five that its windows need are there. It measures en_d only once en_d is high. It then waits for the missing rises at 1.4 ns each, the shortest period of the ring, so that it pauses at most 1.4 ns after the fifth rise.
