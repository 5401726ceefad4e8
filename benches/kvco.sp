CESRO fine-tune gain: codes 3 and 4 of each band, tune stepped from -50 mV to +50 mV in each run
.param code=3 rng=0 vt=-0.05
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.tran 20p 140n 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.p0 vtune_p vtune_n

* step tune at 85 ns, after the first two windows; the replica loop settles in about 25 ns
foreach rng 0 1
  foreach c 3 4
    alterparam rng = $rng
    alterparam code = $c
    reset
    alter @vtunep[pwl] = [ 0 0.575 85n 0.575 85.1n 0.625 1 0.625 ]
    alter @vtunen[pwl] = [ 0 0.625 85n 0.625 85.1n 0.575 1 0.575 ]
    run
    let p0 = v(xdut.p0)
    let vtune = v(vtune_p) - v(vtune_n)
    set file = kvco_{$rng}_{$c}.dat
    wrdata $file p0 vtune
    destroy all
  end
end
.endc
.end
