CESRO power-up: vdd, iref and the logic inputs ramp up in 100 ns with en held low, at the lowest and the highest setting
.param code=0 rng=0 vt=-0.4
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice

* code bits from the deck's code
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
.param tramp=100n rsrc=1k

* supply and reference current, both from zero
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
iiref vdd iref pwl(0 0 {tramp} 50u)
riref vdd iref 1meg
ciref vdd iref 0.5p

* en held low; range and code follow the supply
ven en_src 0 0
ren en_src en {rsrc}
vrange range_src 0 pwl(0 0 {tramp} {rng*vdd})
rrange range_src range {rsrc}
vcode0 code0_src 0 pwl(0 0 {tramp} {b0*vdd})
rcode0 code0_src code0 {rsrc}
vcode1 code1_src 0 pwl(0 0 {tramp} {b1*vdd})
rcode1 code1_src code1 {rsrc}
vcode2 code2_src 0 pwl(0 0 {tramp} {b2*vdd})
rcode2 code2_src code2 {rsrc}

* fine tune from its own source, held from the start
vtunep vtune_p_src 0 {0.6+vt/2}
rtunep vtune_p_src vtune_p {rsrc}
vtunen vtune_n_src 0 {0.6-vt/2}
rtunen vtune_n_src vtune_n {rsrc}

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.options method=gear reltol=1e-4
.tran 1n 400u 0 200n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.vbp xdut.bus xdut.vbt vdd

* run the lowest setting, low band code 0 at -0.4 V, then the highest, high band code 7 at +0.4 V
foreach setting 0 1
  if $setting = 1
    alterparam code = 7
    alterparam rng = 1
    alterparam vt = 0.4
    reset
    save xdut.vbp xdut.bus xdut.vbt vdd
  end
  run
  let vbp = v(xdut.vbp)
  let bus = v(xdut.bus)
  let vbt = v(xdut.vbt)
  set file = power_up_{$setting}.dat
  wrdata $file vbp bus vbt vdd
  echo "power_up: setting $setting written"
  destroy all
end
.endc
.end
