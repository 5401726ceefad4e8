CESRO supply pushing: high band code 4, tune -0.2 V, at vdd 1.14 V and 1.26 V, each from a disabled start
.param code=4 rng=1 vt=-0.2
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.tran 20p 92n 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.p0 vdd

* Restart from a disabled ring at each supply, since the replica loop follows a step only over microseconds
set index = 0
foreach supply 1.14 1.26
  alterparam vdd = $supply
  reset
  tran 20p 92n 0 40p
  let p0 = v(xdut.p0)
  let supply = v(vdd)
  set file = pushing_{$index}.dat
  wrdata $file p0 supply
  destroy all
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
