CESRO fine-tune gain: codes 3 and 4 of each band, tune -50 mV and +50 mV, each from a disabled start
.param code=3 rng=0 vt=-0.05
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.tran 20p 87n 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Start every setting disabled: the replica loop is slow once en_d has risen, so a tune step
* in a running ring would settle over microseconds
foreach rng 0 1
  foreach c 3 4
    foreach side 0 1
      * Set range, code and tune on the bench sources, since alterparam needs a reset, which parses
      * the whole netlist again
      let rail = @vsupply[dc]
      let level = $rng * rail
      alter vrange dc = $&level
      let level = ($c - 2 * floor($c / 2)) * rail
      alter @vcode0[pwl] = [ 0 $&level 1 $&level ]
      let level = (floor($c / 2) - 2 * floor($c / 4)) * rail
      alter @vcode1[pwl] = [ 0 $&level 1 $&level ]
      let level = floor($c / 4) * rail
      alter @vcode2[pwl] = [ 0 $&level 1 $&level ]
      let tune = 0.1 * $side - 0.05
      let level = 0.6 + tune / 2
      alter @vtunep[pwl] = [ 0 $&level 1 $&level ]
      let level = 0.6 - tune / 2
      alter @vtunen[pwl] = [ 0 $&level 1 $&level ]

      * clear the last run's pauses, which also clears the save list
      delete all
      save xdut.p0 xdut.n0 vtune_p vtune_n

      * pause first 25 ns before the longest run needed, 10 ns shorter in the high band
      let tlast = (87 - 10 * $rng) * 1n
      let tcheck = tlast - 25n
      stop when time = $&tcheck
      tran 20p $&tlast 0 40p

      * stop once the last two windows of four periods agree within 0.1%, half the reader's tolerance
      set settled = 0
      repeat 6
        if $settled < 1
          let ring = v(xdut.p0) - v(xdut.n0)
          let tnow = time[length(time) - 1]
          let from = tnow - 20n
          meas tran probe_first when ring=0 rise=1 from=$&from
          meas tran probe_second when ring=0 rise=2 from=$&from
          let from = tnow - 9.5 * (probe_second - probe_first)

          * Time the rises of p0 at its mid level over the last quarter of the run, as the reader does:
          * the differential crossings settle before the common mode, so they can agree where p0 does not.
          let quarter = 0.75 * tnow
          meas tran p0_top max v(xdut.p0) from=$&quarter to=$&tnow
          meas tran p0_bottom min v(xdut.p0) from=$&quarter to=$&tnow
          let level = 0.5 * (p0_top + p0_bottom)

          * count a window that reaches back into the start-up as unsettled, since it may hold too few edges
          let pa = 1
          let pb = 2
          if from > 32e-9
            meas tran settle_first when v(xdut.p0)=$&level rise=1 from=$&from
            meas tran settle_fifth when v(xdut.p0)=$&level rise=5 from=$&from
            meas tran settle_ninth when v(xdut.p0)=$&level rise=9 from=$&from
            let pa = settle_fifth - settle_first
            let pb = settle_ninth - settle_fifth
          end
          if abs(pa - pb) < 0.001 * pb
            set settled = 1
          else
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
      let vtune = v(vtune_p) - v(vtune_n)
      set file = kvco_{$rng}_{$c}_{$side}.dat
      wrdata $file p0 vtune
      destroy all
    end
  end
end
.endc
.end
