CESRO cell swing: every code of both bands at tune 0, each from a disabled start
.param code=0 rng=0 vt=0
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.tran 20p 105n 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.p0 xdut.p1 xdut.p2 xdut.p3 xdut.n0 xdut.n1 xdut.n2 xdut.n3
foreach rng 0 1
  foreach c 0 1 2 3 4 5 6 7
    alterparam rng = $rng
    alterparam code = $c
    reset

    * run each code until it settles, longest at the low band's bottom
    let tstop = (105 - 10 * $rng - (3.3 - 0.3 * $rng) * $c) * 1n
    tran 20p $&tstop 0 40p
    let p0 = v(xdut.p0)
    let p1 = v(xdut.p1)
    let p2 = v(xdut.p2)
    let p3 = v(xdut.p3)
    let n0 = v(xdut.n0)
    let n1 = v(xdut.n1)
    let n2 = v(xdut.n2)
    let n3 = v(xdut.n3)
    set file = swing_{$rng}_{$c}.dat
    wrdata $file p0 p1 p2 p3 n0 n1 n2 n3
    destroy all
  end
end
.endc
.end
