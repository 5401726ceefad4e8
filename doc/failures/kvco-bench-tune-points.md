# Fine-tune gain bench at the wrong tune points

Cause: benches/kvco.sp set the tune with `alterparam vt = $side * 0.1 - 0.05`. alterparam takes only the first number, so the two runs of each code sat at 0 V and +1 V instead of -50 mV and +50 mV. measure.py divides by the tune that it reads back from the deck, so the figure was the mean slope from 0 V to +1 V, most of it beyond the +0.4 V end of the tune range. The run log's operating point showed vtune_p at 1.1 V and vtune_n at 0.1 V.

Fix: the deck sets -0.05 V and +0.05 V in turn with an if on the side. The run log now shows vtune_p at 0.575 V and vtune_n at 0.625 V in the first run.

The kvco reader now also refuses a run whose tune lies more than 0.1 V from the centre, so a deck that sets the wrong points fails instead of printing a slope.
