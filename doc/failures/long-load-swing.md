# Swing below 300 mV at high code 7 with long loads

Cause: load devices of 40 um by 1 um (44 times the area of the first 7 um by 0.13 um) cut their flicker noise and mismatch, but in saturation they add almost no output conductance, and at high code the bias device carries three quarters of the tail. The ring then settles far less within a half period, and the swing at ff_cold, high code 7 fell to 284 mV (old loads, same frequency: 316 mV). At equal frequency the swing fell with every step in length: 263 mV at L 0.3 um and 248 mV at L 0.75 um. A smaller R_L with the same swing target restored the high codes but left the low codes without current for the load (see the note on the replica at ss_cold).

Fix: the loads are 11 um by 0.2 um (2.4 times the first area), the swing target is 0.62 V instead of 0.57 V, and R_L is 6.2 kohm so it still carries about 100 uA. The swing at ff_cold, high code 7 is 326 mV. Short loads keep the ring settled, so the frequency is twice as sensitive to vbp and to the bus as with the long loads (-3.2 against -1.7 GHz/V), which the vbp filter and the bus filter have to make up.
