CESRO cell swing: every code of both bands at tune 0, the code stepped while the ring runs
.param code=0 rng=0 vt=0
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
save xdut.p0 xdut.p1 xdut.p2 xdut.p3 xdut.n0 xdut.n1 xdut.n2 xdut.n3 code0 code1 code2 vdd

* build the code schedule: code 0 until 95 ns, then one code a segment, each with a 100 ps edge;
* the low band's segments are longer because its ring is slower
let high = @vsupply[dc]
foreach rng 0 1
  let tseg = 55n - 15n * $rng
  set bit0 = ( 0 0 )
  set bit1 = ( 0 0 )
  set bit2 = ( 0 0 )
  let k = 1
  while k < 8
    let t = 95n + (k - 1) * tseg
    let te = t + 100p
    let was0 = high * (k - 1 - 2 * floor((k - 1) / 2))
    let now0 = high * (k - 2 * floor(k / 2))
    let was1 = high * (floor((k - 1) / 2) - 2 * floor((k - 1) / 4))
    let now1 = high * (floor(k / 2) - 2 * floor(k / 4))
    let was2 = high * floor((k - 1) / 4)
    let now2 = high * floor(k / 4)
    set bit0 = ( $bit0 $&t $&was0 $&te $&now0 )
    set bit1 = ( $bit1 $&t $&was1 $&te $&now1 )
    set bit2 = ( $bit2 $&t $&was2 $&te $&now2 )
    let k = k + 1
  end
  let tend = 95n + 7 * tseg
  set tend = "$&tend"

  alterparam rng = $rng
  reset
  alter @vcode0[pwl] = [ $bit0 1 $&now0 ]
  alter @vcode1[pwl] = [ $bit1 1 $&now1 ]
  alter @vcode2[pwl] = [ $bit2 1 $&now2 ]
  tran 20p $tend 0 40p
  let p0 = v(xdut.p0)
  let p1 = v(xdut.p1)
  let p2 = v(xdut.p2)
  let p3 = v(xdut.p3)
  let n0 = v(xdut.n0)
  let n1 = v(xdut.n1)
  let n2 = v(xdut.n2)
  let n3 = v(xdut.n3)
  set file = swing_{$rng}.dat
  wrdata $file p0 p1 p2 p3 n0 n1 n2 n3 code0 code1 code2 vdd
  destroy all
end
.endc
.end
