CESRO replica loop: loop gain at the lowest and highest settings, filtered and fast, and vbp against the amplifier's limits
.param code=0 rng=0 vt=-0.4
.include $ROOT/spice/cesro_core.spice

.include $ROOT/benches/harness_dc.spice

* oscillator blocks as in cesro_osc, the replica's load gate on its own net
xctrl en code0 code1 code2 on0 on1 on2 on4 g1 g2 g4 hold en_d bypass refill plate vdd 0 cesro_ctrl
xbias iref range bypass refill plate vbn_raw bus vref vbtail vdd 0 cesro_bias
xtune vtune_p vtune_n vbtail vdd range vbt vdd 0 cesro_tune
xreplica vref vbp vbpr bus vbt g1 g2 g4 bypass en_d plate vbtail vdd 0 cesro_replica
xcore p0 p1 p2 p3 n0 n1 n2 n3 vbp bus vbt on0 on1 on2 on4 hold vdd 0 cesro_core
cw_vbp vbp 0 30f

* break the loop: dc through the inductor, ac injected at the load gate
lbreak vbp vbpr 1g
cbreak vbpr inject 1
vinject inject 0 dc 0 ac 1

* amplifier limits: a second replica whose load gate is forced
xlimit vref vbplimit vbpforce bus vbt g1 g2 g4 bypass en_d plate vbtail vdd 0 cesro_replica
vforce vbpforce 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* setting 0 is the lowest (low band, code 0, tune -0.4 V), setting 1 the highest;
* settings 2 and 3 repeat them with en low, where the vbp filter is shorted and the loop is fast
foreach setting 0 1 2 3
  if $setting = 1
    alterparam code = 7
    alterparam rng = 1
    alterparam vt = 0.4
  end
  if $setting = 2
    alterparam code = 0
    alterparam rng = 0
    alterparam vt = -0.4
  end
  if $setting = 3
    alterparam code = 7
    alterparam rng = 1
    alterparam vt = 0.4
  end
  reset
  if $setting > 1
    alter ven dc = 0
  end

  * operating point, then the amplifier driven to each side
  op
  let above = v(vbp) + 0.1
  let below = v(vbp) - 0.1
  let vbpnow = v(vbp)
  set vbpop = "$&vbpnow"
  set above = "$&above"
  set below = "$&below"
  alter vforce dc = $above
  op
  let limit = v(vbplimit)
  set side1 = "$&limit"
  alter vforce dc = $below
  op
  let limit = v(vbplimit)
  set side2 = "$&limit"
  echo "vbp $vbpop $side1 $side2" > replica_{$setting}_limits.txt

  * loop gain
  ac dec 40 1k 10g
  let loop = -v(vbp) / v(vbpr)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata replica_{$setting}.dat loop_re loop_im
  destroy all
end
.endc
.end
