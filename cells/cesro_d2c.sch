v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_output.py; edit that script, not this file.} 0 -620 0 0 0.3 0.3 {}
T {Differential to CMOS converter} 0 -560 0 0 0.5 0.5 {}
G {}
K {}
V {}
S {}
E {}
T {Half to outp} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=dio_p}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=dio_p}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {small mirror keeps the diode node fast} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=M2 l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -130 0 0 {name=l6 lab=dio_p}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=amp_p}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vdd}
T {small mirror keeps the diode node fast} 110 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=amp_p}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vdd}
T {holds amp high while en is low} 110 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=M4 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=dio_p}
C {lab_pin.sym} -20 210 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 20 240 0 1 {name=l15 lab=tail_p}
C {lab_pin.sym} 20 210 0 1 {name=l16 lab=vss}
T {long pair for headroom, about 7.5 fF on the ring node} 110 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M5 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=amp_p}
C {lab_pin.sym} -20 380 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 410 0 1 {name=l19 lab=tail_p}
C {lab_pin.sym} 20 380 0 1 {name=l20 lab=vss}
T {long pair for headroom, about 7.5 fF on the ring node} 110 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M6 l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=tail_p}
C {lab_pin.sym} -20 550 0 0 {name=l22 lab=vbd}
C {lab_pin.sym} 20 580 0 1 {name=l23 lab=foot_p}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=vss}
T {three vbd copies, 60 uA} 110 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l25 lab=foot_p}
C {lab_pin.sym} -20 720 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 750 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=vss}
T {wide foot switch, few mV drop} 110 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 890 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 860 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 890 0 0 {name=l30 lab=amp_p}
C {lab_pin.sym} 20 920 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 20 890 0 1 {name=l32 lab=vdd}
T {raised trip point for duty cycle} 110 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l33 lab=outp}
C {lab_pin.sym} -20 1060 0 0 {name=l34 lab=amp_p}
C {lab_pin.sym} 20 1090 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=l36 lab=vss}
T {raised trip point for duty cycle} 110 1040 0 0 0.15 0.15 {}
T {Half to outn} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=M10 l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 500 -300 0 0 {name=l38 lab=dio_n}
C {lab_pin.sym} 540 -270 0 1 {name=l39 lab=dio_n}
C {lab_pin.sym} 540 -300 0 1 {name=l40 lab=vdd}
T {small mirror keeps the diode node fast} 630 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -130 0 0 {name=M11 l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -160 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 500 -130 0 0 {name=l42 lab=dio_n}
C {lab_pin.sym} 540 -100 0 1 {name=l43 lab=amp_n}
C {lab_pin.sym} 540 -130 0 1 {name=l44 lab=vdd}
T {small mirror keeps the diode node fast} 630 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 40 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 500 40 0 0 {name=l46 lab=en}
C {lab_pin.sym} 540 70 0 1 {name=l47 lab=amp_n}
C {lab_pin.sym} 540 40 0 1 {name=l48 lab=vdd}
T {holds amp high while en is low} 630 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 210 0 0 {name=M13 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 180 0 1 {name=l49 lab=dio_n}
C {lab_pin.sym} 500 210 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 540 240 0 1 {name=l51 lab=tail_n}
C {lab_pin.sym} 540 210 0 1 {name=l52 lab=vss}
T {long pair for headroom, about 7.5 fF on the ring node} 630 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 380 0 0 {name=M14 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l53 lab=amp_n}
C {lab_pin.sym} 500 380 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 540 410 0 1 {name=l55 lab=tail_n}
C {lab_pin.sym} 540 380 0 1 {name=l56 lab=vss}
T {long pair for headroom, about 7.5 fF on the ring node} 630 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 550 0 0 {name=M15 l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 520 0 1 {name=l57 lab=tail_n}
C {lab_pin.sym} 500 550 0 0 {name=l58 lab=vbd}
C {lab_pin.sym} 540 580 0 1 {name=l59 lab=foot_n}
C {lab_pin.sym} 540 550 0 1 {name=l60 lab=vss}
T {three vbd copies, 60 uA} 630 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=M16 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l61 lab=foot_n}
C {lab_pin.sym} 500 720 0 0 {name=l62 lab=en}
C {lab_pin.sym} 540 750 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 720 0 1 {name=l64 lab=vss}
T {wide foot switch, few mV drop} 630 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 890 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 860 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 500 890 0 0 {name=l66 lab=amp_n}
C {lab_pin.sym} 540 920 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 540 890 0 1 {name=l68 lab=vdd}
T {raised trip point for duty cycle} 630 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1060 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 500 1060 0 0 {name=l70 lab=amp_n}
C {lab_pin.sym} 540 1090 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 1060 0 1 {name=l72 lab=vss}
T {raised trip point for duty cycle} 630 1040 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -500 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -500 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 -220 0 0 {name=p5 lab=vbd}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=en}
C {iopin.sym} -500 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 -160 0 0 {name=p8 lab=vss}
