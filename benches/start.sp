CESRO start-up: low band code 0 and high band code 7, en rising at 2 ns
.param code=0 rng=0 vt=0
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.tran 20p 117n 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.p0 xdut.n0 xdut.bus xdut.en_d en vdd

* run the low band's bottom long enough to settle
run
let p0 = v(xdut.p0)
let n0 = v(xdut.n0)
let bus = v(xdut.bus)
let en_d = v(xdut.en_d)
wrdata start_low0.dat p0 n0 bus en_d en vdd
destroy all
alterparam rng = 1
alterparam code = 7
reset
tran 20p 82n 0 40p
let p0 = v(xdut.p0)
let n0 = v(xdut.n0)
let bus = v(xdut.bus)
let en_d = v(xdut.en_d)
wrdata start_high7.dat p0 n0 bus en_d en vdd
.endc
.end
