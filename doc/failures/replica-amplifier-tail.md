# Replica amplifier tail squeezed at ss_cold

Cause: with the swing target at 0.62 V, vref is about 0.40 V at ss_cold, and the 56 um by 0.5 um input pair left 34 mV across the amplifier's tail device at high code 7. A 112 um by 1 um pair left 54 mV, but its gate capacitance on the replica's low node brought that node's pole down to the fast loop's unity gain, and the fast loop's phase margin at ff_cold, high code 7, fell to 59 degrees.

Fix: the pair is 84 um by 0.75 um, which leaves 46 mV across the tail at ss_cold, a loop gain of 44 there, and 66 degrees of fast-loop phase margin at ff_cold.
