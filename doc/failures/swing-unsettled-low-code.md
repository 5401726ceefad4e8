# Swing unsettled at the low band's bottom at ss

Cause: the swing bench ran every code for 95 ns from a disabled start. At ss_hot and ss_cold, low band code 0 on the extracted core runs near 151 MHz, and its frequency still climbs from 131 MHz until about 58 ns, after en_d has closed the bias filter. Two windows of four periods then reach back into that climb, so the bench printed no swing at either corner and the swing rows had no value there.

Fix: each code now runs for its own time, 105 ns at the low band's code 0 down to 74 ns at the high band's code 7, and the swing bench finds the period from two windows of three periods, the same windows in which it compares the swing. At ss_hot the bench then gives 472.8 to 569.8 mV in 9.5 CPU-minutes instead of 11.6 (`signoff sim signoff/cesro.toml swing --corner ss_hot`).
