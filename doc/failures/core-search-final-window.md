# Core search ended on an unsettled window

Cause: the core bench's bias search stops as soon as two windows of two periods agree within 0.2% at the target frequency and swing. With the delay cell 1.5 times as wide, the last step at ss_hot left the ring close enough for that check but not for the post, whose two windows of four periods were 0.23% apart, so core_spacing gave no figure at ss_hot.

Fix: the search runs one settling time (12 ns) more on its final bias before the deck writes its waveforms. At ss_hot the core then gives 0.065 degrees at 431.9 MHz.
