# en_pulse run cut too short at the slow corners

Cause: to save CI time the en_pulse bench's run was cut from 162 ns to 145 ns, 83 ns after the second rise of en. In the clean-clone CI run of commit 8d76a42, out0's two windows at the end of the run then differed by 0.2005% at ss_hot and 0.2030% at ss_cold, just over the reader's 0.2%, because en_d rises about 36 ns after en there and the outputs' frequency was still settling. The reader printed no pulse_ok at those corners and the en_pulse row failed.

Fix: the run is 162 ns again (160 ns after the first rise of en, the length it had with en at 10 ns), and `signoff sim signoff/cesro.toml en_pulse` at ss_hot and ss_cold gives pulse_ok = 8 at both.
