# First ring did not oscillate

Cause: a narrow input pair gave each stage too little gain at the oscillation frequency.

Fix: the pair is 48 um / 0.25 um in 8 fingers, with a gm/Id of about 16.
