# kvco run stopped before the reader's windows agreed

Cause: in the clean-clone CI run of commit a3f3639 the kvco run of high band code 3 at -50 mV (tt) paused at 65 ns, where two windows of four periods of the ring's differential crossings agreed within 0.1%, and stopped there. The reader takes the crossings of p0 at its own mid level and found its two windows 0.22% apart, above its 0.2%, so that setting gave no figure and kvco_high at tt has one value (75.5 MHz/V, code 4) instead of two. The deck's windows end at the pause, but the reader's last window depends on the mid level of the last quarter of the run, so the two checks can disagree at the edge.

Fix: the deck now times the rises of p0 at its mid level over the last quarter of the run, as the reader does, and stops only when those two windows agree within 0.1%. With en raised at 2 ns, high band code 3 at -50 mV at tt now pauses once more, at 62 ns, and both high band codes give a figure (75.67 and 81.06 MHz/V, `signoff sim signoff/cesro.toml kvco --corner tt` on the commit that made the change).
