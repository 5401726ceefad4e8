# Bus short of its value after a range change at ss_hot

Cause: with the filter capacitor on the bus (30 pF) and a bypass of 3 um by 0.3 um, which must stay small for its charge at en_d, the bus followed a range change with a time constant of about 90 ns at ss_hot, and after the 500 ns of en low it was still 0.54 mV from its settled value against the 0.5 mV of the range_settle row.

Fix: a refill switch of 12 um by 0.3 um helps the bypass while en is low and opens together with the tail switches, when the capacitor's plate already floats, so its channel charge goes to the gates and the bypass takes it back. The range_change bench then finds 0.014 mV at ss_hot.
