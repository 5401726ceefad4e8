# Probed names lost in the redrawn schematics

Cause: the hand-drawn leaf schematics carry labels only at ports and long nets, so xschem named every other net itself. The model bench read the replica's low level as xreplica.low and a tail unit's bias as xcell.xmf0, and both were gone: the replica's half-cell output became net1, and the always-on tail units became the instance array MF[5:0], whose bracketed names ngspice cannot probe. The model's DC run stopped with "vector xreplica.low is not available" and "no such device xcell.xmf0".

Fix: the replica's half-cell output carries the label low again, on the list of nets that the schematic test allows besides the ports, and the model takes a tail unit's bias from the code-1 leg (ML10) at code 5.
