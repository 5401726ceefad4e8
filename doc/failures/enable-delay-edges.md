# Unequal edges of en_d

Cause: the first inverter after the RC switched at 0.52 V, so en_d rose after 21 ns and fell after 28 ns.

Fix: its PMOS is 3 um wide, which puts the threshold near vdd/2. The edges now take 21.1 ns and 19.7 ns at tt.
