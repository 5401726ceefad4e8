* CESRO bench sources

* code bits from the deck's code
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
.param ten=2n tedge=100p rsrc=1k

* supply
vsupply vdd 0 {vdd}

* reference current: 50 uA with 1 Mohm and 0.5 pF in parallel, from vdd
iiref vdd iref 50u
riref vdd iref 1meg
ciref vdd iref 0.5p

* enable, raised at ten through its source resistance
ven en_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren en_src en {rsrc}

* range, static from the start: vbn needs about 300 ns to follow a range change
vrange range_src 0 {rng*vdd}
rrange range_src range {rsrc}

* code and fine tune as PWL sources, which a deck may alter to step them while the ring runs
vcode0 code0_src 0 pwl(0 {b0*vdd} 1 {b0*vdd})
rcode0 code0_src code0 {rsrc}
vcode1 code1_src 0 pwl(0 {b1*vdd} 1 {b1*vdd})
rcode1 code1_src code1 {rsrc}
vcode2 code2_src 0 pwl(0 {b2*vdd} 1 {b2*vdd})
rcode2 code2_src code2 {rsrc}
vtunep vtune_p_src 0 pwl(0 {0.6+vt/2} 1 {0.6+vt/2})
rtunep vtune_p_src vtune_p {rsrc}
vtunen vtune_n_src 0 pwl(0 {0.6-vt/2} 1 {0.6-vt/2})
rtunen vtune_n_src vtune_n {rsrc}

* Use trapezoidal integration at reltol 1e-3: against gear at 1e-4 with a 20 ps step it ran 3.7 times
* faster on the whole VCO and moved the frequency by 0.02% and each phase spacing by under 0.01 degree.
.options method=trap reltol=1e-3
