CESRO supply power at 450 MHz, typical
.param code=4 rng=1 vt=0
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/spice/cesro_vco.spice
.include $ROOT/benches/harness.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n out0 out1 out2 out3 out4 out5 out6 out7 cesro_vco

* output loads
cload0 out0 0 50f
cload1 out1 0 50f
cload2 out2 0 50f
cload3 out3 0 50f
cload4 out4 0 50f
cload5 out5 0 50f
cload6 out6 0 50f
cload7 out7 0 50f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set target = 450e6
set saves = ( out0 vdd vsupply#branch xdut.xosc.p0 xdut.xosc.n0 xdut.xosc.en_d )
save $saves
set ringp = xdut.xosc.p0
set ringn = xdut.xosc.n0
set delayed = xdut.xosc.en_d
.endc
.include $ROOT/benches/search.spice
.control
let code = out0*0 + $code_value
let vtune = out0*0 + $vt_value
let isupply = -i(vsupply)
wrdata power.dat out0 vdd isupply code vtune
.endc
.end
