# Phase spacing at ss_cold moved by the search's pauses

Cause: at ss_cold the spacing is still settling with the converters' bias when the phase bench measures it, 105 ns after en, and the value there depends on the time steps of the run. The deck that `signoff sim signoff/cesro.toml phase --corner ss_cold --samples 0` wrote on commit e18d70d was run by hand with its search replaced by one transient at the search's final setting (high band code 6, vtune -0.0387156 V) to 107 ns. With pauses at 57 and 72 ns, where the search had paused, the reader gave err_max_deg 0.719, as the bench did. Without the pauses it gave 0.275. Both ran at 430.3 MHz. In a 200 ns run without pauses, the worst spacing up to each time was 0.84 degrees at 97 ns, 0.25 degrees at 107 ns and 0.13 to 0.27 degrees from 117 to 197 ns.

Effect: any change of the search's pauses moves the systematic figure at ss_cold by some tenths of a degree. The fall from 0.72 to 0.32 degrees there with the shortened search is therefore no gain of the circuit.

Fix: not made. A figure at ss_cold that does not depend on the pauses needs a longer kept run.
