CESRO high band edges: code 0 at tune -0.4 V, code 7 at +0.4 V
.param code=0 rng=1 vt=-0.4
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

* code 0 at the bottom of tune, then code 7 at its top, each from a disabled start
foreach side 0 1
  if $side = 0
    alterparam code = 0
    alterparam vt = -0.4
    let tlast = 107n
    set file = f_min.dat
  else
    alterparam code = 7
    alterparam vt = 0.4
    let tlast = 77n
    set file = f_max.dat
  end
  reset

  * clear the last run's pauses, which also clears the save list
  delete all
  save xdut.p0 xdut.n0

  * pause first 25 ns before the longest run needed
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

      * count a window that reaches back into the start-up as unsettled, since it may hold too few edges
      let pa = 1
      let pb = 2
      if from > 32e-9
        meas tran settle_first when ring=0 rise=1 from=$&from
        meas tran settle_fifth when ring=0 rise=5 from=$&from
        meas tran settle_ninth when ring=0 rise=9 from=$&from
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
  wrdata $file p0
  destroy all
end
.endc
.end
