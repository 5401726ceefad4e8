# Core bench ran past its pauses

Cause: the one-run bias search paused the transient with `stop when time = t`. In the core bench that condition did not hold at 35 ns or later, so the run went on to its end and every step was measured at the same point. A condition `time > t` pauses, but it stays true, so every later pause also held at once. Deleting the old pause with `delete all` removes the `save` list as well, and when that is done before the first `tran`, every node of the circuit is saved.

Fix: the search pauses on `time > t` and deletes the old pause with `delete all` before it sets a new one. This happens only after the first `tran` has started, and the running analysis keeps the nodes that it saves. A control vector named `settle` also picked up the node of that name, so the search's own vectors carry names that no node has.
