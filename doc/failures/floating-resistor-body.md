# Floating resistor body

Cause: the kit's rppd symbol puts the resistor body on sub!, which ngspice treats as a local net inside each subcircuit, so the operating point failed on a singular matrix.

Fix: the draw scripts put each rppd body on the cell's own vss.
