# Phase search short of 433 MHz at ss_hot

Cause: at ss_hot the high band's top fell to 461 MHz once the converter was replaced and the node capacitance trimmed, so 433 MHz now needs code 7 with vtune near -0.36 V. The search corrects tune by a slope that it estimates from the tail-current ratio, and at ss_hot the real Kvco (about 44 MHz/V) is flatter than that estimate. After its three tune runs it stopped at 438.4 MHz, vtune -0.245 V, 1.2% from the target, so the phase bench printed no spacing figure there, as it must.

Fix: the search now aims each run by a secant through its own last two measured points, and by the current ratio only after its first run. On the extracted core it reaches 433.7 MHz at ss_hot (code 7, vtune -0.243 V) and prints a spacing error of 0.15 degrees there (`signoff sim signoff/cesro.toml phase --corner ss_hot --samples 0`).
