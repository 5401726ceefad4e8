# Gate leakage of a MOS filter capacitor

Cause: a 20 pF thin-oxide NMOS capacitor on vbn draws about 40 nA of gate current at ff_hot, which puts vbn 40 mV below vbn_raw through the filter resistor.

Fix: the filter capacitor is four cap_cmim of 62 um by 62 um (23 pF), which leak nothing.
