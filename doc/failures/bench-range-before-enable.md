# Benches that changed range just before enable

Cause: the first benches raised range 9 ns before en. vbn, on 23 pF, needs about 300 ns to follow a range change through its diode, so the high band started with low-band current and function read 301 MHz instead of 417 MHz.

Fix: range and code are static from the start of every bench, as a user sets them while en is low. A bench of the minimum en-low time after a range change is still to come.
