* CESRO oscillator without output buffers

.subckt cesro_osc vdd vss iref en range code0 code1 code2 vtune_p vtune_n
+ c0 c1 c2 c3 c4 c5 c6 c7

* control
xctrl en code0 code1 code2 on0 on1 on2 on4 g1 g2 g4 hold en_d bypass refill plate vdd vss cesro_ctrl

* bias and fine tune; the tune stage runs whatever en does, so vbt is ready at enable
xbias iref range bypass refill plate vbn_raw bus vref vbtail vdd vss cesro_bias
xtune vtune_p vtune_n vbtail vdd range vbt vdd vss cesro_tune

* replica bias, its load gate tied to the filtered vbp, its filter shorted until en_d, its tail legs
* on the bus through a switch that opens from en to en_d only, with the plate
xreplica vref vbp vbp bus vbt g1 g2 g4 bypass en_d plate vbtail vdd vss cesro_replica

* ring
xcore p0 p1 p2 p3 n0 n1 n2 n3 vbp bus vbt on0 on1 on2 on4 hold vdd vss cesro_core

* converters: out k from p k, out k+4 from n k
xd2c0 p0 n0 c0 c4 en en_d vdd vss cesro_d2c
xd2c1 p1 n1 c1 c5 en en_d vdd vss cesro_d2c
xd2c2 p2 n2 c2 c6 en en_d vdd vss cesro_d2c
xd2c3 p3 n3 c3 c7 en en_d vdd vss cesro_d2c

* ring node wiring comes from the extracted core

* estimated wire loads, bias lines across the core and replica
cw_vbp vbp vss 30f
cw_bus bus vss 30f
cw_vbt vbt vss 30f
cw_vbtail vbtail vss 10f
cw_vref vref vss 10f

* estimated wire loads, control lines
cw_on0 on0 vss 20f
cw_on1 on1 vss 20f
cw_on2 on2 vss 20f
cw_on4 on4 vss 20f
cw_g1 g1 vss 10f
cw_g2 g2 vss 10f
cw_g4 g4 vss 10f
cw_hold hold vss 10f
cw_en_d en_d vss 5f
cw_bypass bypass vss 10f
cw_refill refill vss 10f
cw_plate plate vss 10f

.ends cesro_osc
