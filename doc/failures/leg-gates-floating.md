# Leg gates floating at ss_cold

Cause: minimum-length pass devices between the bus and the leg gates hardly conduct at ss_cold, with the bus near 0.52 V and vdd at 1.08 V. The leg gates lagged the bus and the frequency drifted 0.7% between measuring windows.

Fix: the pass devices have L = 0.3 um, whose lower threshold keeps them on.

Since then the pass devices are gone: the leg gates are the bus itself, and each unit has its own source switch.
