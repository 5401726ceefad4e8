# Replica amplifier tail squeezed at ss_cold

Cause: with the swing target at 0.62 V, vref is about 0.40 V at ss_cold, and the 56 um by 0.5 um input pair left 34 mV across the amplifier's tail device at high code 7.

Fix: the pair is 112 um by 1 um, whose lower threshold and overdrive leave 54 mV across the tail at ss_cold. The loop gain there is 45 and the phase margin 77 degrees in the fast mode.
