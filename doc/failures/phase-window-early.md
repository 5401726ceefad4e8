# Phase search shortened or restarted for CI time

Two changes to the phase bench's frequency search were tried to save CI time, and both were taken back.

The first check of a run at 70 ns instead of 65 ns, then every 8 ns instead of every 15 ns, let the typical run settle at 70 ns and be measured 35 ns later. Its systematic spacing error rose from 0.085 to 0.243 degrees, alternating in sign from one spacing to the next, because the frequency had settled but the converters' bias had not. The bench saved under 1% of its CPU time.

A first run at tune -0.2 V instead of 0, which lands the typical run within 0.4% of 433 MHz at once, saved nothing in the clean-clone CI run of commit ab0a6db (61.7 CPU minutes against 61.6), because the 20 mismatch samples spread from 327 to 497 MHz and need three runs whatever the start. At ss_cold it also sent the search from 336.9 MHz to 453.3 MHz and then to 438.9 MHz, 1.4% from the target, so that run gave no spacing figure and CI failed.

Fix: the search keeps its 65 ns first check, its 15 ns steps and its start at high band code 4, tune 0. The time is saved in the swing, kvco and band benches, which stop as soon as their own windows agree.

The search now judges a run that it drops on windows from 6 ns after en_d, and it runs the run that it keeps to 105 ns after en whatever its last pause, so that the spacing is measured no earlier than after the 65 ns check and one 15 ns step with en at 10 ns.
