# Junction leakage of PMOS switches on the bias nodes

Cause: transmission gates on vbn, vbn_raw and the bus leaked about 0.23 nA per 2 um of PMOS width at ff_hot and lifted vbn 0.8 mV.

Fix: every switch on vbn, vbn_raw and the bus is a single NMOS, so the bus controls have no complements.

Since then the only switch on the bus is the NMOS bypass from vbn_raw.
