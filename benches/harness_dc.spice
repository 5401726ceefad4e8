* CESRO bench sources, enabled and static

* code bits from the deck's code
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* supply, reference and controls
vsupply vdd 0 {vdd}
iiref vdd iref 50u
riref vdd iref 1meg
ven en_src 0 {vdd}
ren en_src en 1k
vrange range_src 0 {rng*vdd}
rrange range_src range 1k
vcode0 code0_src 0 {b0*vdd}
rcode0 code0_src code0 1k
vcode1 code1_src 0 {b1*vdd}
rcode1 code1_src code1 1k
vcode2 code2_src 0 {b2*vdd}
rcode2 code2_src code2 1k
vtunep vtune_p 0 {0.6+vt/2}
vtunen vtune_n 0 {0.6-vt/2}

.options method=gear reltol=1e-4
