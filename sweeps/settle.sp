CESRO settling: high band code 4 at tune 0 for 3 us
.param code=4 rng=1 vt=0
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.tran 20p 3u 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.p0
run
let p0 = v(xdut.p0)
wrdata settle.dat p0
.endc
.end
