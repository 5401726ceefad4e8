# Tune span bench on old ports

Cause: benches/tune_dc.sp still wired cesro_ctrl, cesro_bias and cesro_delay with the ports they had before the bus filter and the source switches, so ngspice stopped with "Too many parameters for subcircuit type cesro_bias" and printed no tune_span.

Fix: the bench now wires the three cells and the tune stage as spice/cesro_osc.spice does, with the delay cell's bias loads and hold devices off.
