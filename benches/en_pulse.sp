CESRO short en-low pulse: whole VCO, en high, low for 10 ns, high again
.param code=4 rng=1 vt=0
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/spice/cesro_vco.spice
.include $ROOT/benches/harness.spice

* enable: first rise at ten, low for 10 ns once the outputs run, up again
.param tfall={ten+50n} tlow=10n
ven2 en2_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0 {tfall+tlow} 0
+ {tfall+tlow+tedge} {vdd})
ren2 en2_src en2 {rsrc}

xdut vdd 0 iref en2 range code0 code1 code2 vtune_p vtune_n out0 out1 out2 out3 out4 out5 out6 out7 cesro_vco

* output loads
cload0 out0 0 50f
cload1 out1 0 50f
cload2 out2 0 50f
cload3 out3 0 50f
cload4 out4 0 50f
cload5 out5 0 50f
cload6 out6 0 50f
cload7 out7 0 50f

.tran 20p 162n 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save out0 out1 out2 out3 out4 out5 out6 out7 en2 xdut.xosc.en_d vdd
run
let en = v(en2)
let en_d = v(xdut.xosc.en_d)
wrdata en_pulse.dat out0 out1 out2 out3 out4 out5 out6 out7 en en_d vdd
.endc
.end
