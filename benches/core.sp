CESRO ring core alone: node spacing near 433 MHz
.param vbus=0.476 vbp_drop=0.772 vbt_drop=0.03
.param ten=10n tedge=100p rsrc=1k rbus=3k rvbp=1k rvbt=5k
.include $ROOT/spice/cesro_core.spice

xcore p0 p1 p2 p3 n0 n1 n2 n3 vbp bus vbt on0 on1 on2 on4 hold vdd 0 cesro_core

* supply
vsupply vdd 0 {vdd}

* tail bias off until ten, as while en is low, with vbt riding vbt_drop below the bus; the bus switch and
* the tune diode set the source resistances
vbus bus_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vbus})
rbus bus_src bus {rbus}
vvbt vbt_src bus_src pwl(0 0 {ten} 0 {ten+tedge} {-vbt_drop})
rvbt vbt_src vbt {rvbt}

* load bias, set by the search in place of the replica
vvbp vbp_src 0 pwl(0 {vdd-vbp_drop} 1 {vdd-vbp_drop})
rvbp vbp_src vbp {rvbp}

* leg source switches at high band code 4: the fixed and tune legs and leg 4 on, legs 1 and 2 off
von0 on0_src 0 {vdd}
ron0 on0_src on0 {rsrc}
von1 on1_src 0 0
ron1 on1_src on1 {rsrc}
von2 on2_src 0 0
ron2 on2_src on2 {rsrc}
von4 on4_src 0 {vdd}
ron4 on4_src on4 {rsrc}

* hold n0 down until ten
vhold hold_src 0 pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)
rhold hold_src hold {rsrc}

* converter input on every node: a MIM into an inverter that a resistor biases at its trip point; from
* ten to 20 ns later a switch shorts the gate to the output, as the converter does until en_d
vsettle settle_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {ten+20n} {vdd} {ten+20n+tedge} 0)
rsettle settle_src settle {rsrc}
vsettleb settle_b_src 0 pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0 {ten+20n} 0 {ten+20n+tedge} {vdd})
rsettleb settle_b_src settle_b {rsrc}
.subckt converter_input node settle settle_b vdd vss
xc node gate cap_cmim w=8u l=8u m=1
xr gate first vss rhigh w=0.5u l=60u m=1 b=0
xm1 first gate vdd vdd sg13_lv_pmos w=12u l=0.4u ng=1 m=1
xm2 first gate vss vss sg13_lv_nmos w=3u l=0.4u ng=1 m=1
xm3 gate settle first vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm4 gate settle_b first vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm5 second first vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1
xm6 second first vss vss sg13_lv_nmos w=1.5u l=0.3u ng=1 m=1
.ends converter_input
xload_p0 p0 settle settle_b vdd 0 converter_input
xload_p1 p1 settle settle_b vdd 0 converter_input
xload_p2 p2 settle settle_b vdd 0 converter_input
xload_p3 p3 settle settle_b vdd 0 converter_input
xload_n0 n0 settle settle_b vdd 0 converter_input
xload_n1 n1 settle settle_b vdd 0 converter_input
xload_n2 n2 settle settle_b vdd 0 converter_input
xload_n3 n3 settle settle_b vdd 0 converter_input

.options method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save p0 p1 p2 p3 n0 n1 n2 n3 vdd
.endc
.include $ROOT/benches/core_search.spice
.control
let vbus = p0 * 0 + bus_value
let vbp = vdd - drop_value
wrdata core.dat p0 p1 p2 p3 n0 n1 n2 n3 vdd vbus vbp
.endc
.end
