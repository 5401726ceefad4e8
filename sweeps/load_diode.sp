CESRO load diodes: current at the swing target, the present diode against one as large as the bias device, and R_L
.param vsw=0.62

vsupply vdd 0 {vdd}
vpresent present 0 {vdd-vsw}
xpresent present present vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 m=1
vequal equal 0 {vdd-vsw}
xequal equal equal vdd vdd sg13_lv_pmos w=11u l=0.2u ng=2 m=1
vlinear linear 0 {vdd-vsw}
xlinear vdd linear 0 rppd w=1u l=23.8u m=1 b=0

.control
set num_threads=1
op
let present = 1e6 * i(vpresent)
let equal = 1e6 * i(vequal)
let resistor = 1e6 * i(vlinear)
echo "diode_present_ua = $&present"
echo "diode_equal_ua = $&equal"
echo "resistor_ua = $&resistor"
.endc
.end
