# Phase spacing read before the converters settled

A shorter frequency search was tried to save CI time: the first settle check at 70 ns instead of 65 ns, then every 8 ns instead of every 15 ns. At tt the kept run then settled at 70 ns and was measured 35 ns later, and the systematic spacing error rose from 0.085 to 0.243 degrees, alternating in sign from one spacing to the next. The frequency had settled, but the converters' bias had not, and the whole bench saved under 1% of its CPU time.

Fix: the search keeps its 65 ns first check and 15 ns steps, so that the measuring windows start late enough. The time is saved elsewhere, with a first tune of -0.2 V that lands the typical run within 0.4% of 433 MHz at once, and with the swing, kvco and band benches stopping as soon as their own windows agree.
