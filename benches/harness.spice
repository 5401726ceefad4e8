* CESRO bench sources

* code bits from the deck's code
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
.param ten=10n tedge=100p rsrc=1k

* supply
vsupply vdd 0 {vdd}

* reference current: 50 uA with 1 Mohm and 0.5 pF in parallel, from vdd
iiref vdd iref 50u
riref vdd iref 1meg
ciref vdd iref 0.5p

* enable, raised at ten through its source resistance
ven en_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren en_src en {rsrc}

* range and code, static from the start: vbn needs about 300 ns to follow a range change
vrange range_src 0 {rng*vdd}
rrange range_src range {rsrc}
vcode0 code0_src 0 {b0*vdd}
rcode0 code0_src code0 {rsrc}
vcode1 code1_src 0 {b1*vdd}
rcode1 code1_src code1 {rsrc}
vcode2 code2_src 0 {b2*vdd}
rcode2 code2_src code2 {rsrc}

* fine tune about 0.6 V
vtunep vtune_p_src 0 {0.6+vt/2}
rtunep vtune_p_src vtune_p {rsrc}
vtunen vtune_n_src 0 {0.6-vt/2}
rtunen vtune_n_src vtune_n {rsrc}

.options method=gear reltol=1e-4
