# High band top short at ss_hot

Cause: the frequency per tail current at ss_hot is 0.80 of its typical value (slow transistors, wcs rppd at 125 C giving the largest Vsw), against the 0.86 of the plan's budget. High code 7 at +0.4 V reached 440 MHz against 450 MHz.

Fix: the ring node capacitor went from 255 fF to 237 fF, which raises every frequency by about 4.5%. The lowest frequency at the other end, low code 0 at -0.4 V at ff_hot, then rises from 186 MHz to about 196 MHz, still under 200 MHz.
