CESRO low band edges: code 0 at tune -0.4 V, code 7 at +0.4 V
.param code=0 rng=0 vt=-0.4
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.p0

* code 0 at the bottom of tune, then code 7 at its top, each from a disabled start
tran 20p 115n 0 40p
let p0 = v(xdut.p0)
wrdata f_min.dat p0
alterparam code=7
alterparam vt=0.4
reset
tran 20p 85n 0 40p
let p0 = v(xdut.p0)
wrdata f_max.dat p0
.endc
.end
