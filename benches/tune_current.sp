CESRO tune port current at vtune -0.4 V, 0 and +0.4 V
.param code=4 rng=1 vt=0
.include $ROOT/benches/harness_dc.spice

* bias, control and tune, wired as in the oscillator
xctrl en code0 code1 code2 on0 on1 on2 on4 g1 g2 g4 hold en_d bypass refill plate vdd 0 cesro_ctrl
xbias iref range bypass refill plate vbn_raw bus vref vbtail vdd 0 cesro_bias
xtune vtune_p vtune_n vbtail vdd range vbt vdd 0 cesro_tune

.control
set num_threads=1
foreach v -0.4 0 0.4
  alterparam vt = $v
  reset
  op

  * Take the current into each port, which is the current out of its source's positive terminal
  let vtune = v(vtune_p) - v(vtune_n)
  let into_p = -i(vtunep)
  let into_n = -i(vtunen)
  echo "$&vtune $&into_p $&into_n" >> tune_current.txt
  destroy all
end
.endc
.end
