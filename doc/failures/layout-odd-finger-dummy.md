# Row end dummy on a ring node

Cause: the delay cell's loads and clamp diodes were drawn with three fingers. A device of odd fingers ends on its drain at one side, and the floor plan tied the dummy at the end of the loads row to the last column of its neighbour as planned, before that neighbour was flipped to share its column. The dummy beside M4 thus sat on outn with its gate, drain and source, and every n node carried 2 fF more wiring and a dummy gate of 9.75 um by 0.48 um that the p nodes did not. make node-caps gave 44.9 fF on the p nodes against 47.1 fF on the n nodes (4.85% apart), and in the core bench the n nodes swung 436 mV against 450 mV, so core_spacing gave no figure at four corners.

Fix: a dummy after a device is tied to the column it shares once the device's flip is known. The dummies of the loads row sit on vdd, and the ring nodes carry 44.4 to 44.7 fF (0.72% apart).
