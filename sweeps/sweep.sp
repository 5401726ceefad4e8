CESRO code sweep: frequency and swing at every code of both bands at tune -0.4 V, 0 and +0.4 V, each from a disabled start
.param code=0 rng=0 vt=-0.4
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.tran 20p 120n 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.p0 xdut.p1 xdut.p2 xdut.p3 xdut.n0 xdut.n1 xdut.n2 xdut.n3 vtune_p vtune_n

* Start every point disabled: the replica loop is slow once en_d has risen, so a tune step
* in a running ring would settle over microseconds
foreach rng 0 1
  foreach c 0 1 2 3 4 5 6 7
    set index = 0
    foreach v -0.4 0 0.4
      alterparam rng = $rng
      alterparam code = $c
      alterparam vt = $v
      reset

      * run each code until it settles, longest at the low band's bottom
      let tstop = (120 - 10 * $rng - 3 * $c) * 1n
      tran 20p $&tstop 0 40p
      let p0 = v(xdut.p0)
      let p1 = v(xdut.p1)
      let p2 = v(xdut.p2)
      let p3 = v(xdut.p3)
      let n0 = v(xdut.n0)
      let n1 = v(xdut.n1)
      let n2 = v(xdut.n2)
      let n3 = v(xdut.n3)
      let vtune = v(vtune_p) - v(vtune_n)
      set file = sweep_{$rng}_{$c}_{$index}.dat
      wrdata $file p0 p1 p2 p3 n0 n1 n2 n3 vtune
      destroy all
      let next = $index + 1
      set index = "$&next"
    end
  end
end
.endc
.end
