CESRO code sweep: every code of both bands, tune stepped from -0.4 V to +0.4 V in each run
.param code=0 rng=0 vt=-0.4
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
save xdut.p0 vtune_p vtune_n

* hold tune -0.4 V until 95 ns, then step it by 0.2 V every 50 ns, each step with a 100 ps edge
set tunep = ( 0 0.4 )
set tunen = ( 0 0.8 )
let k = 1
while k < 5
  let t = 95n + (k - 1) * 50n
  let te = t + 100p
  let wasp = 0.4 + 0.1 * (k - 1)
  let nowp = 0.4 + 0.1 * k
  let wasn = 1.2 - wasp
  let nown = 1.2 - nowp
  set tunep = ( $tunep $&t $&wasp $&te $&nowp )
  set tunen = ( $tunen $&t $&wasn $&te $&nown )
  let k = k + 1
end

foreach rng 0 1
  foreach c 0 1 2 3 4 5 6 7
    alterparam rng = $rng
    alterparam code = $c
    reset
    alter @vtunep[pwl] = [ $tunep 1 0.8 ]
    alter @vtunen[pwl] = [ $tunen 1 0.4 ]
    tran 20p 295n 0 40p
    let p0 = v(xdut.p0)
    let vtune = v(vtune_p) - v(vtune_n)
    set file = sweep_{$rng}_{$c}.dat
    wrdata $file p0 vtune
    destroy all
  end
end
.endc
.end
