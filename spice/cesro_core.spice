* Ring core

.subckt cesro_core p0 p1 p2 p3 n0 n1 n2 n3 vbp bus vbt on0 on1 on2 on4 hold vdd vss

* close the ring with one crossing
x0 n3 p3 p0 n0 vbp bus vbt on0 on1 on2 on4 vss hold vdd vss cesro_delay
x1 p0 n0 p1 n1 vbp bus vbt on0 on1 on2 on4 vss vss vdd vss cesro_delay
x2 p1 n1 p2 n2 vbp bus vbt on0 on1 on2 on4 vss vss vdd vss cesro_delay
x3 p2 n2 p3 n3 vbp bus vbt on0 on1 on2 on4 vss vss vdd vss cesro_delay

.ends
