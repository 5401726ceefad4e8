Core bias search on a ring of known slopes
* The frequency and the swing are linear in the bus and the vbp drop, and equal 433 MHz and 0.45 V at
* bus_target and drop_target. The search is included where SEARCH stands.
.param vdd=1.2 ten=10n tedge=100p vbus=0.476 vbp_drop=0.772
.param bus_target=0.509 drop_target=0.828 f_bus=-2000 f_drop=2600 s_bus=6 s_drop=-2.5 s_scale=1

vsupply vdd 0 {vdd}
vbus bus_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vbus})
vvbp vbp_src 0 pwl(0 {vdd-vbp_drop} 1 {vdd-vbp_drop})

* phase in cycles, integrated from the frequency once the bus is up
bphase 0 phase i={v(bus_src) > 0.1 ? 1e-3 * (433 + f_bus * (v(bus_src) - bus_target) + f_drop * (vdd - v(vbp_src) - drop_target)) : 0}
cphase phase 0 1n
bswing swing 0 v={s_scale * (0.45 + s_bus * (v(bus_src) - bus_target) + s_drop * (vdd - v(vbp_src) - drop_target))}

* eight nodes, each 45 degrees after the one before
bp0 p0 0 v={0.96 + 0.5 * v(swing) * sin(2 * pi * v(phase))}
bp1 p1 0 v={0.96 + 0.5 * v(swing) * sin(2 * pi * (v(phase) - 0.125))}
bp2 p2 0 v={0.96 + 0.5 * v(swing) * sin(2 * pi * (v(phase) - 0.25))}
bp3 p3 0 v={0.96 + 0.5 * v(swing) * sin(2 * pi * (v(phase) - 0.375))}
bn0 n0 0 v={0.96 - 0.5 * v(swing) * sin(2 * pi * v(phase))}
bn1 n1 0 v={0.96 - 0.5 * v(swing) * sin(2 * pi * (v(phase) - 0.125))}
bn2 n2 0 v={0.96 - 0.5 * v(swing) * sin(2 * pi * (v(phase) - 0.25))}
bn3 n3 0 v={0.96 - 0.5 * v(swing) * sin(2 * pi * (v(phase) - 0.375))}

.options method=trap reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save p0 p1 p2 p3 n0 n1 n2 n3 vdd
.endc
SEARCH
.control
echo final: bus $&bus_value drop $&drop_value steps $&steps
let vbus = p0 * 0 + bus_value
let vbp = vdd - drop_value
wrdata core.dat p0 p1 p2 p3 n0 n1 n2 n3 vdd vbus vbp
.endc
.end
