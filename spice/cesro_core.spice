* Ring core

.subckt cesro_core p0 p1 p2 p3 n0 n1 n2 n3 vbp bus vbt g1 g2 g4 g1b g2b g4b hold vdd vss

* close the ring with one crossing
x0 n3 p3 p0 n0 vbp bus vbt g1 g2 g4 g1b g2b g4b vss hold vdd vss cesro_delay
x1 p0 n0 p1 n1 vbp bus vbt g1 g2 g4 g1b g2b g4b vss vss vdd vss cesro_delay
x2 p1 n1 p2 n2 vbp bus vbt g1 g2 g4 g1b g2b g4b vss vss vdd vss cesro_delay
x3 p2 n2 p3 n3 vbp bus vbt g1 g2 g4 g1b g2b g4b vss vss vdd vss cesro_delay

.ends
