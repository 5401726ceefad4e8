# Replica out of regulation with 1 um tail legs

Cause: a first cut of the replica's half cell took a quarter of the previous one, with every tail leg 1 um by 0.5 um on a 0.5 um switch. A leg that narrow carries less than a quarter of a 4 um leg in two 2 um fingers, the geometry of the bus diodes: 0.92 of that share at tt, 0.85 at ss_cold, 0.91 at ss_hot, 0.95 at ff_cold and 0.98 at ff_hot, while R1 and M5 still draw their full share at vref. At ss_cold, low band code 0, tune -0.4 V, M3 carried nothing and vbp sat at the amplifier's upper limit (a margin of -0.02 mV in the replica bench), and with the previous cells the ring ran at 342.7 MHz instead of 452.9 MHz at tt, high band code 4. Legs of 1.15 um brought the share to 0.99 to 1.10, but it still moved by 12% over the corners.

Fix: every NMOS finger of the tails is 2 um wide, in the bus diodes, the delay cell's legs (three fingers) and the replica's legs (one finger), and the replica is a third of a delay-cell side finger for finger. Its share then stays the same at every corner, and the replica bench gives a vbp margin of at least 182 mV at every setting and corner.
