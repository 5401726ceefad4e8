CESRO range change: low band to high and back, each with the minimum en-low time of 500 ns
.param code=4 rng=0 vt=0
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

* enable pulses: run 70 ns, hold en low 500 ns, range changes 10 ns after en falls
.param tlow=500n trun=70n
.param tfall1={ten+trun} trise1={ten+trun+tlow} tfall2={ten+2*trun+tlow} trise2={ten+2*trun+2*tlow}
ven2 en2_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {tfall1} {vdd} {tfall1+tedge} 0 {trise1} 0 {trise1+tedge} {vdd}
+ {tfall2} {vdd} {tfall2+tedge} 0 {trise2} 0 {trise2+tedge} {vdd})
ren2 en2_src en2 {rsrc}
vrange2 range2_src 0 pwl(0 0 {tfall1+10n} 0 {tfall1+10n+tedge} {vdd} {tfall2+10n} {vdd} {tfall2+10n+tedge} 0)
rrange2 range2_src range2 {rsrc}

xdut vdd 0 iref en2 range2 code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.tran 20p 1212n 0 500p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.bus xdut.vbn_raw en2 vdd
run
let bus = v(xdut.bus)
let vbn_raw = v(xdut.vbn_raw)
let en = v(en2)
wrdata range_change.dat bus vbn_raw en vdd
.endc
.end
