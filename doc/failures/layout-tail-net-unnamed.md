# Layout stopped on an unnamed tail net

Cause: the redrawn delay cell wired its tail node without a label, so xschem named the net `net1`. The layout script lays out the tail track by its name and stopped with "row pair: the lower tracks ['outn', 'outp', '', 'tail'] leave out ['net1']".

Fix: a wire label names the node `tail` in `cells/cesro_delay.sch`. Any net that the floor plan of `layout/cesro_core.py` names must carry a label in the schematic, because xschem numbers every unlabelled net.
