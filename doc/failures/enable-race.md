# Bus switches overlapping after a short en-low time

Cause: with en low for under 20 ns the delay node did not reset, en_d could fall just before en rose, and at ff_hot the bus_vbn and bus_raw switches were on together for 0.5 ns.

Fix: bus_vbn needs en, en_d and a late copy of en_d, and bus_raw needs a late copy of en with en_d and its late copy low. No two bus switches conduct together at any corner in the control testbench.

Since then the bus switches are gone: the tail gates stay on the bus and the legs are switched in their sources.
