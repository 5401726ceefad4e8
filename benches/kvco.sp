CESRO fine-tune gain: codes 3 and 4 of each band, tune -50 mV and +50 mV, each from a disabled start
.param code=3 rng=0 vt=-0.05
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.tran 20p 95n 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.p0 vtune_p vtune_n

* Start every setting disabled: the replica loop is slow once en_d has risen, so a tune step
* in a running ring would settle over microseconds
foreach rng 0 1
  foreach c 3 4
    foreach side 0 1
      alterparam rng = $rng
      alterparam code = $c

      * Take the tune from a list: alterparam does not evaluate an expression
      if $side = 0
        alterparam vt = -0.05
      else
        alterparam vt = 0.05
      end
      reset

      * run the high band 10 ns shorter, since it settles sooner
      let tstop = (95 - 10 * $rng) * 1n
      tran 20p $&tstop 0 40p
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
