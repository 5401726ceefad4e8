# Phase noise deck wrote no impedance and no noise record

Cause: the first noise deck printed its ac results with `echo "$&zp[0]"`, which ngspice does not expand, and indexing the vector `v(p0s)` of an `ac lin 2` run failed with "indexing a scalar". It then chose each noise plot with `setplot noise1`, `noise3` and `noise5`, but ngspice numbers plots across analyses, so after `op` and two `ac` runs the first spectrum was `noise2` and the deck stopped.

Fix: the deck runs one `ac` point at a time, copies each real and imaginary part into a scalar with `let`, and echoes the scalars. After each `noise` run it writes the plot before the current one (`setplot previous`), which is the spectral density, because the integrated noise is the last plot that the run leaves.
