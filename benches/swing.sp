CESRO cell swing: every code of both bands at tune 0 and the tune ends at the extreme codes, each from a disabled start
.param code=0 rng=0 vt=0
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.tran 20p 97n 0 80p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* Name each run by band, code and tune (0 for -0.4 V, 1 for 0 and 2 for +0.4 V): every code at
* tune 0, then the tune ends where the code sweep puts the least and the greatest swing
set runs = ( 001 011 021 031 041 051 061 071 101 111 121 131 141 151 161 171 000 072 142 152 162 172 )

foreach run $runs
    let rng = floor($run / 100)
    let c = floor($run / 10) - 10 * rng
    let end = $run - 10 * floor($run / 10)
    let v = 0.4 * (end - 1)
    set rng = "$&rng"
    set c = "$&c"
    set end = "$&end"
    set v = "$&v"

    * Set range, code and tune on the bench sources, since alterparam needs a reset, which parses the
    * whole netlist again
    let rail = @vsupply[dc]
    let level = $rng * rail
    alter vrange dc = $&level
    let level = ($c - 2 * floor($c / 2)) * rail
    alter @vcode0[pwl] = [ 0 $&level 1 $&level ]
    let level = (floor($c / 2) - 2 * floor($c / 4)) * rail
    alter @vcode1[pwl] = [ 0 $&level 1 $&level ]
    let level = floor($c / 4) * rail
    alter @vcode2[pwl] = [ 0 $&level 1 $&level ]
    let level = 0.6 + 0.5 * $v
    alter @vtunep[pwl] = [ 0 $&level 1 $&level ]
    let level = 0.6 - 0.5 * $v
    alter @vtunen[pwl] = [ 0 $&level 1 $&level ]

    * clear the last run's pauses, which also clears the save list
    delete all
    save xdut.p0 xdut.p1 xdut.p2 xdut.p3 xdut.n0 xdut.n1 xdut.n2 xdut.n3 vtune_p vtune_n

    * Pause first 25 ns before the longest run that the setting can need, longest at the low band's
    * bottom, and 10 ns longer at the -0.4 V end. The +0.4 V end gets no less time than tune 0, since
    * the high codes start slowest at ss_hot. A step of at most 80 ps moves the swing by under 0.3%
    * against 40 ps.
    let tlast = (97 - 10 * $rng - (3.3 - 0.3 * $rng) * $c - 12.5 * ($v - abs($v))) * 1n
    let tcheck = tlast - 25n
    stop when time = $&tcheck
    tran 20p $&tlast 0 80p

    * stop once the last two windows of three periods agree within 0.1% in period and 0.5% in
    * every node's swing, half the tolerances of the reader
    set settled = 0
    repeat 5
      if $settled < 1
        let ring = v(xdut.p0) - v(xdut.n0)
        let tnow = time[length(time) - 1]

        * Count the rises back from the last one, so that a ring still slowing down cannot leave a
        * window forward from an estimated start short of its seventh rise
        meas tran swing_seventh when ring=0 rise=last
        let before = swing_seventh - 1p
        meas tran swing_sixth when ring=0 rise=last to=$&before
        let period = swing_seventh - swing_sixth

        * count a window that reaches back into the start-up as unsettled, since it may hold too few edges
        if swing_seventh - 6.5 * period > 32e-9
          let before = swing_seventh - 2.5 * period
          meas tran swing_fourth when ring=0 rise=last to=$&before
          let before = swing_fourth - 2.5 * period
          meas tran swing_first when ring=0 rise=last to=$&before
          let pa = (swing_fourth - swing_first) / 3
          let pb = (swing_seventh - swing_fourth) / 3
          let wa = tnow - 6 * pb
          let wb = tnow - 3 * pb
          if abs(pa - pb) < 0.001 * pb
            set settled = 1
          end
          foreach node p0 p1 p2 p3 n0 n1 n2 n3
            meas tran top_a max v(xdut.$node) from=$&wa to=$&wb
            meas tran bottom_a min v(xdut.$node) from=$&wa to=$&wb
            meas tran top_b max v(xdut.$node) from=$&wb to=$&tnow
            meas tran bottom_b min v(xdut.$node) from=$&wb to=$&tnow
            let span_a = top_a - bottom_a
            let span_b = top_b - bottom_b
            if abs(span_a - span_b) > 0.005 * span_b
              set settled = 0
            end
          end
        end
        if $settled < 1
          let tlater = tnow + 5n
          if tlater < tlast - 1p
            stop when time = $&tlater
            resume
          else
            * run to the end without a pause there, which would stop the next run at once
            resume
            set settled = 1
          end
        end
      end
    end
    let p0 = v(xdut.p0)
    let p1 = v(xdut.p1)
    let p2 = v(xdut.p2)
    let p3 = v(xdut.p3)
    let n0 = v(xdut.n0)
    let n1 = v(xdut.n1)
    let n2 = v(xdut.n2)
    let n3 = v(xdut.n3)
    let vtune = v(vtune_p) - v(vtune_n)
    set file = swing_{$rng}_{$c}_{$end}.dat
    wrdata $file p0 p1 p2 p3 n0 n1 n2 n3 vtune
    destroy all
end
.endc
.end
