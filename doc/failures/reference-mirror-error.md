# Reference mirror copying high

Cause: a plain NMOS copy of iref (L 1 um) sat 0.23 V above the input diode and carried 8% more than iref at tt and 15% more at ff_hot, following vdd.

Fix: a cascoded mirror. A 4 kohm rppd between the iref pin and the diode gate biases the cascodes so that both bottom devices see the same drain voltage.
