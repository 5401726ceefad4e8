* CESRO ring VCO

.subckt cesro_vco vdd vss iref en range code0 code1 code2 vtune_p vtune_n
+ out0 out1 out2 out3 out4 out5 out6 out7

* oscillator
xosc vdd vss iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

* output buffers
xbuf0 c0 out0 vdd vss cesro_outbuf
xbuf1 c1 out1 vdd vss cesro_outbuf
xbuf2 c2 out2 vdd vss cesro_outbuf
xbuf3 c3 out3 vdd vss cesro_outbuf
xbuf4 c4 out4 vdd vss cesro_outbuf
xbuf5 c5 out5 vdd vss cesro_outbuf
xbuf6 c6 out6 vdd vss cesro_outbuf
xbuf7 c7 out7 vdd vss cesro_outbuf

* estimated wire loads, converter to buffer
cw_c0 c0 vss 8f
cw_c1 c1 vss 8f
cw_c2 c2 vss 8f
cw_c3 c3 vss 8f
cw_c4 c4 vss 8f
cw_c5 c5 vss 8f
cw_c6 c6 vss 8f
cw_c7 c7 vss 8f

.ends cesro_vco
