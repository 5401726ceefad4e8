* hand-written netlist with a damaged capacitor value
.subckt core p0 n0 vdd vss
C0 p0 vss 1.2x-15
C1 n0 vss 1.2e-15
.ends
