CESRO enable after a range change: each band change with en low for 500 ns, and an enable from a settled bias at each new range
.param code=0 rng=0 vt=0
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

* en and range of this bench, set for each run by the control block
ven2 en2_src 0 pwl(0 0 1 0)
ren2 en2_src en2 {rsrc}
vrange2 range2_src 0 pwl(0 0 1 0)
rrange2 range2_src range2 {rsrc}

xdut vdd 0 iref en2 range2 code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.tran 20p 720n 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Name each run by the band before en, the band after it, the code and the tune end (0 for -0.4 V,
* 2 for +0.4 V): low to high at the high band's code 0 and -0.4 V, where the code sweep puts its
* greatest swing, high to low at the low band's code 7 and +0.4 V, where the code sweep puts its least
* swing at four corners of five, and an enable from a settled bias at each of the two settings
set runs = ( 0100 1072 1100 0072 )

foreach run $runs
    let old = floor($run / 1000)
    let new = floor($run / 100) - 10 * old
    let c = floor($run / 10) - 10 * floor($run / 100)
    let end = $run - 10 * floor($run / 10)
    set old = "$&old"
    set new = "$&new"
    set c = "$&c"
    set end = "$&end"

    * Set code and tune on the bench sources
    let rail = @vsupply[dc]
    let level = ($c - 2 * floor($c / 2)) * rail
    alter @vcode0[pwl] = [ 0 $&level 1 $&level ]
    let level = (floor($c / 2) - 2 * floor($c / 4)) * rail
    alter @vcode1[pwl] = [ 0 $&level 1 $&level ]
    let level = floor($c / 4) * rail
    alter @vcode2[pwl] = [ 0 $&level 1 $&level ]
    let level = 0.6 + 0.2 * ($end - 1)
    alter @vtunep[pwl] = [ 0 $&level 1 $&level ]
    let level = 0.6 - 0.2 * ($end - 1)
    alter @vtunen[pwl] = [ 0 $&level 1 $&level ]

    * Change range at 100 ns and raise en 500 ns later, or raise en at 2 ns from a settled bias
    let before = $old * rail
    let after = $new * rail
    let tenable = 2n
    if old <> new
      let tenable = 600n
    end
    let tchange = 100n
    let tchanged = tchange + 100p
    let tenabled = tenable + 100p
    alter @vrange2[pwl] = [ 0 $&before $&tchange $&before $&tchanged $&after 1 $&after ]
    alter @ven2[pwl] = [ 0 0 $&tenable 0 $&tenabled $&rail 1 $&rail ]

    * Run 120 ns after en after a range change, for the start time and the swing it settles at, and
    * 100 ns after en from a settled bias, for the settled swing
    let tlast = tenable + 100n
    if old <> new
      let tlast = tenable + 120n
    end
    delete all
    save xdut.p0 xdut.p1 xdut.p2 xdut.p3 xdut.n0 xdut.n1 xdut.n2 xdut.n3 xdut.vbp en2 range2 vtune_p vtune_n vdd
    * Let the truncation error set the step, so that the 500 ns of en low take few steps: against a
    * step of at most 80 ps, frequency and swing move by under 0.2%
    tran 20p $&tlast 0 1n

    let p0 = v(xdut.p0)
    let p1 = v(xdut.p1)
    let p2 = v(xdut.p2)
    let p3 = v(xdut.p3)
    let n0 = v(xdut.n0)
    let n1 = v(xdut.n1)
    let n2 = v(xdut.n2)
    let n3 = v(xdut.n3)
    let vbp = v(xdut.vbp)
    let en = v(en2)
    let range = v(range2)
    let vtune = v(vtune_p) - v(vtune_n)
    set file = range_enable_{$old}{$new}{$c}{$end}.dat
    wrdata $file p0 p1 p2 p3 n0 n1 n2 n3 vbp en range vtune vdd
    echo "range_enable: run $run written"
    destroy all
end
.endc
.end
