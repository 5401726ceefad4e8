CESRO tune span: steered current against one high-band unit leg
.param code=0 rng=1 vt=0
.include $ROOT/benches/harness_dc.spice

* bias, control and tune, wired as in the oscillator
xctrl en code0 code1 code2 on0 on1 on2 on4 g1 g2 g4 hold en_d bypass refill plate vdd 0 cesro_ctrl
xbias iref range bypass refill plate vbn_raw bus vref vbtail vdd 0 cesro_bias
xtune vtune_p vtune_n vbtail vdd range vbt vdd 0 cesro_tune

* one delay cell with its inputs and outputs held at the crossing level, its bias loads and hold devices off
* The loads' own current through vcm is the same at every setting, so it drops out of every difference.
vcm vdd cm 0.24
xcell cm cm cm cm vdd bus vbt on0 on1 on2 on4 0 0 vdd 0 cesro_delay

.control
set num_threads=1
foreach c 0 1
  alterparam code = $c
  foreach v -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4
    alterparam vt = $v
    reset
    op
    let current = i(vcm)
    echo "$c $v $&current" >> tune_dc.txt
    destroy all
  end
end
.endc
.end
