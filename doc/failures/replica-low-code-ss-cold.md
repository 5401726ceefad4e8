# Replica out of regulation at ss_cold, low code 0

Cause: raising the swing target to 0.62 V and lowering R_L to 5.2 kohm put 119 uA into R_L, and the load diode took about 17 uA of the 144 uA tail at ss_cold, low band, code 0, tune -0.4 V. The bias device was left with about 8 uA, vbp went to the amplifier's upper limit, and the loop gain fell to nothing.

Fix: R_L follows the swing target (6.2 kohm for 0.62 V), so it carries about 100 uA as before. The bias device keeps 11 uA there and the loop gain is 11 at that setting.
