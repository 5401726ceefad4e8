# Earlier pauses stopped model transients across en_d

Cause: the model's transients were to pause earlier and then every nanosecond, keeping the start-up guard at 32 ns and the 0.1% agreement of the reader's two windows. The pause test was replayed on the eight transients of the model bench at tt (`signoff sim signoff/cesro.toml model --corner tt` on commit e18d70d), each run again to 120 ns without pauses. The high band's code 7 at tune 0 (573.5 MHz) passed at 47.0 ns. Its first window began at 33 ns, before en_d at about 36.3 ns, and the longer periods before en_d and the short one at en_d averaged out to the mean of the second window. The run would have read 0.17% low, and the high band's top 0.12% low. The frequency of that setting still rises by about 0.25% between 6 ns and 11 ns after en_d.

Fix: the schedule is left as it was, with the first pause 25 ns before the longest run a setting can need and then one every 5 ns. A guard at 40 ns gave every setting within 0.03% of the runs to 120 ns, but with a pause every nanosecond the eight runs then need 581 ns together against 591 ns with the present pauses, and each pause adds about three time points. The deck now judges the reader's own nine crossings, counted back from the last one.
