# Bias bus pulled down by switch leakage

Cause: the bus hangs on vbn behind the 1.1 Mohm filter resistor. With a single pass NMOS and a grounded pull-down per leg, the 15 leg switches of the four cells and the replica took 270 nA from the bus at ff_hot, code 0, and vbn settled 270 mV low once the filter had charged, long after any transient ends.

Fix: each pass switch is two NMOS in series whose middle node an NMOS lifts toward vdd while the leg is off, and each pull-down has its source on gk instead of vss. Both off devices then see a negative Vgs. The bias_dc bench now finds vbn within 0.2 mV of vbn_raw at code 0 at ff_hot.

Since then the legs are switched in their sources and no pass device touches the bus, which carries only tail gates. The bias_dc bench finds the bus 0.29 mV below vbn_raw at ff_hot, high code 7, against the 0.5 mV of the vbn_hold row.
