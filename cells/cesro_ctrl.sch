v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_bias.py; edit that script, not this file.} 0 -620 0 0 0.3 0.3 {}
T {Control logic} 0 -560 0 0 0.5 0.5 {}
G {}
K {}
V {}
S {}
E {}
T {Leg gates} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=code0}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=g1b}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {drives the switches of five cells} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=g1b}
C {lab_pin.sym} -20 -130 0 0 {name=l6 lab=code0}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {half the PMOS width} 110 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=g1b}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=g1}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vdd}
T {drives the switches of five cells} 110 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=g1}
C {lab_pin.sym} -20 210 0 0 {name=l14 lab=g1b}
C {lab_pin.sym} 20 240 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l16 lab=vss}
T {half the PMOS width} 110 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 380 0 0 {name=l18 lab=code1}
C {lab_pin.sym} 20 410 0 1 {name=l19 lab=g2b}
C {lab_pin.sym} 20 380 0 1 {name=l20 lab=vdd}
T {drives the switches of five cells} 110 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=g2b}
C {lab_pin.sym} -20 550 0 0 {name=l22 lab=code1}
C {lab_pin.sym} 20 580 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=vss}
T {half the PMOS width} 110 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l26 lab=g2b}
C {lab_pin.sym} 20 750 0 1 {name=l27 lab=g2}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=vdd}
T {drives the switches of five cells} 110 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 890 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 860 0 1 {name=l29 lab=g2}
C {lab_pin.sym} -20 890 0 0 {name=l30 lab=g2b}
C {lab_pin.sym} 20 920 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 890 0 1 {name=l32 lab=vss}
T {half the PMOS width} 110 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 1060 0 0 {name=l34 lab=code2}
C {lab_pin.sym} 20 1090 0 1 {name=l35 lab=g4b}
C {lab_pin.sym} 20 1060 0 1 {name=l36 lab=vdd}
T {drives the switches of five cells} 110 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1230 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1200 0 1 {name=l37 lab=g4b}
C {lab_pin.sym} -20 1230 0 0 {name=l38 lab=code2}
C {lab_pin.sym} 20 1260 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l40 lab=vss}
T {half the PMOS width} 110 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l42 lab=g4b}
C {lab_pin.sym} 20 1430 0 1 {name=l43 lab=g4}
C {lab_pin.sym} 20 1400 0 1 {name=l44 lab=vdd}
T {drives the switches of five cells} 110 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1570 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1540 0 1 {name=l45 lab=g4}
C {lab_pin.sym} -20 1570 0 0 {name=l46 lab=g4b}
C {lab_pin.sym} 20 1600 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 1570 0 1 {name=l48 lab=vss}
T {half the PMOS width} 110 1550 0 0 0.15 0.15 {}
T {Enable buffers} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 500 -300 0 0 {name=l50 lab=en}
C {lab_pin.sym} 540 -270 0 1 {name=l51 lab=en_n}
C {lab_pin.sym} 540 -300 0 1 {name=l52 lab=vdd}
T {minimum logic} 630 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -130 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -160 0 1 {name=l53 lab=en_n}
C {lab_pin.sym} 500 -130 0 0 {name=l54 lab=en}
C {lab_pin.sym} 540 -100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 -130 0 1 {name=l56 lab=vss}
T {half the PMOS width} 630 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 40 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 500 40 0 0 {name=l58 lab=en_n}
C {lab_pin.sym} 540 70 0 1 {name=l59 lab=en_buf}
C {lab_pin.sym} 540 40 0 1 {name=l60 lab=vdd}
T {minimum logic} 630 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 210 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 180 0 1 {name=l61 lab=en_buf}
C {lab_pin.sym} 500 210 0 0 {name=l62 lab=en_n}
C {lab_pin.sym} 540 240 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 210 0 1 {name=l64 lab=vss}
T {half the PMOS width} 630 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 380 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 500 380 0 0 {name=l66 lab=en_buf}
C {lab_pin.sym} 540 410 0 1 {name=l67 lab=hold}
C {lab_pin.sym} 540 380 0 1 {name=l68 lab=vdd}
T {one hold gate, minimum} 630 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 550 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 520 0 1 {name=l69 lab=hold}
C {lab_pin.sym} 500 550 0 0 {name=l70 lab=en_buf}
C {lab_pin.sym} 540 580 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 550 0 1 {name=l72 lab=vss}
T {half the PMOS width} 630 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 500 720 0 0 {name=l74 lab=en_buf}
C {lab_pin.sym} 540 750 0 1 {name=l75 lab=bypass}
C {lab_pin.sym} 540 720 0 1 {name=l76 lab=vdd}
T {one small switch, minimum} 630 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 890 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 860 0 1 {name=l77 lab=bypass}
C {lab_pin.sym} 500 890 0 0 {name=l78 lab=en_buf}
C {lab_pin.sym} 540 920 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 890 0 1 {name=l80 lab=vss}
T {half the PMOS width} 630 870 0 0 0.15 0.15 {}
T {Enable delay} 980 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1040 -300 0 0 {name=R1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1040 -330 0 1 {name=l81 lab=en_buf}
C {lab_pin.sym} 1040 -270 0 1 {name=l82 lab=delay_rc}
T {80 kohm, about 20 ns with the MOS capacitors} 1150 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -130 0 0 {name=M21 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -160 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1020 -130 0 0 {name=l84 lab=delay_rc}
C {lab_pin.sym} 1060 -100 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1060 -130 0 1 {name=l86 lab=vss}
T {about 0.18 pF, full above 0.3 V} 1150 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 40 0 0 {name=M22 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1020 40 0 0 {name=l88 lab=delay_rc}
C {lab_pin.sym} 1060 70 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1060 40 0 1 {name=l90 lab=vdd}
T {about 0.17 pF, full below vdd - 0.4 V} 1150 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 210 0 0 {name=M23 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 180 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1020 210 0 0 {name=l92 lab=delay_rc}
C {lab_pin.sym} 1060 240 0 1 {name=l93 lab=delay_y}
C {lab_pin.sym} 1060 210 0 1 {name=l94 lab=vdd}
T {wide PMOS puts the threshold near vdd/2} 1150 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 380 0 0 {name=M24 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l95 lab=delay_y}
C {lab_pin.sym} 1020 380 0 0 {name=l96 lab=delay_rc}
C {lab_pin.sym} 1060 410 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1060 380 0 1 {name=l98 lab=vss}
T {long, limits current on the slow edge} 1150 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 550 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 520 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1020 550 0 0 {name=l100 lab=delay_y}
C {lab_pin.sym} 1060 580 0 1 {name=l101 lab=en_d}
C {lab_pin.sym} 1060 550 0 1 {name=l102 lab=vdd}
T {minimum logic} 1150 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l103 lab=en_d}
C {lab_pin.sym} 1020 720 0 0 {name=l104 lab=delay_y}
C {lab_pin.sym} 1060 750 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1060 720 0 1 {name=l106 lab=vss}
T {half the PMOS width} 1150 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 890 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 860 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1020 890 0 0 {name=l108 lab=en_d}
C {lab_pin.sym} 1060 920 0 1 {name=l109 lab=late_d1}
C {lab_pin.sym} 1060 890 0 1 {name=l110 lab=vdd}
T {minimum logic} 1150 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1060 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l111 lab=late_d1}
C {lab_pin.sym} 1020 1060 0 0 {name=l112 lab=en_d}
C {lab_pin.sym} 1060 1090 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1060 1060 0 1 {name=l114 lab=vss}
T {half the PMOS width} 1150 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1230 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1200 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1020 1230 0 0 {name=l116 lab=late_d1}
C {lab_pin.sym} 1060 1260 0 1 {name=l117 lab=late_d2}
C {lab_pin.sym} 1060 1230 0 1 {name=l118 lab=vdd}
T {long, about 0.1 ns a stage} 1150 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=M30 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l119 lab=late_d2}
C {lab_pin.sym} 1020 1400 0 0 {name=l120 lab=late_d1}
C {lab_pin.sym} 1060 1430 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1060 1400 0 1 {name=l122 lab=vss}
T {long, about 0.1 ns a stage} 1150 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1570 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1540 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1020 1570 0 0 {name=l124 lab=late_d2}
C {lab_pin.sym} 1060 1600 0 1 {name=l125 lab=late_d3}
C {lab_pin.sym} 1060 1570 0 1 {name=l126 lab=vdd}
T {long, about 0.1 ns a stage} 1150 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1740 0 0 {name=M32 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1710 0 1 {name=l127 lab=late_d3}
C {lab_pin.sym} 1020 1740 0 0 {name=l128 lab=late_d2}
C {lab_pin.sym} 1060 1770 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1060 1740 0 1 {name=l130 lab=vss}
T {long, about 0.1 ns a stage} 1150 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1910 0 0 {name=M33 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1880 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1020 1910 0 0 {name=l132 lab=late_d3}
C {lab_pin.sym} 1060 1940 0 1 {name=l133 lab=late_d4}
C {lab_pin.sym} 1060 1910 0 1 {name=l134 lab=vdd}
T {long, about 0.1 ns a stage} 1150 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2080 0 0 {name=M34 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 1 {name=l135 lab=late_d4}
C {lab_pin.sym} 1020 2080 0 0 {name=l136 lab=late_d3}
C {lab_pin.sym} 1060 2110 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1060 2080 0 1 {name=l138 lab=vss}
T {long, about 0.1 ns a stage} 1150 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2250 0 0 {name=M35 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2220 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1020 2250 0 0 {name=l140 lab=late_d4}
C {lab_pin.sym} 1060 2280 0 1 {name=l141 lab=late_d5}
C {lab_pin.sym} 1060 2250 0 1 {name=l142 lab=vdd}
T {long, about 0.1 ns a stage} 1150 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2420 0 0 {name=M36 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2390 0 1 {name=l143 lab=late_d5}
C {lab_pin.sym} 1020 2420 0 0 {name=l144 lab=late_d4}
C {lab_pin.sym} 1060 2450 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1060 2420 0 1 {name=l146 lab=vss}
T {long, about 0.1 ns a stage} 1150 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2590 0 0 {name=M37 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2560 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1020 2590 0 0 {name=l148 lab=late_d5}
C {lab_pin.sym} 1060 2620 0 1 {name=l149 lab=late_d6}
C {lab_pin.sym} 1060 2590 0 1 {name=l150 lab=vdd}
T {long, about 0.1 ns a stage} 1150 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2760 0 0 {name=M38 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2730 0 1 {name=l151 lab=late_d6}
C {lab_pin.sym} 1020 2760 0 0 {name=l152 lab=late_d5}
C {lab_pin.sym} 1060 2790 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1060 2760 0 1 {name=l154 lab=vss}
T {long, about 0.1 ns a stage} 1150 2740 0 0 0.15 0.15 {}
T {Late copy of en} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1540 -300 0 0 {name=l156 lab=en_buf}
C {lab_pin.sym} 1580 -270 0 1 {name=l157 lab=late_e1}
C {lab_pin.sym} 1580 -300 0 1 {name=l158 lab=vdd}
T {minimum logic} 1670 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -130 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -160 0 1 {name=l159 lab=late_e1}
C {lab_pin.sym} 1540 -130 0 0 {name=l160 lab=en_buf}
C {lab_pin.sym} 1580 -100 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1580 -130 0 1 {name=l162 lab=vss}
T {half the PMOS width} 1670 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 40 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 10 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1540 40 0 0 {name=l164 lab=late_e1}
C {lab_pin.sym} 1580 70 0 1 {name=l165 lab=late_e2}
C {lab_pin.sym} 1580 40 0 1 {name=l166 lab=vdd}
T {minimum logic} 1670 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 210 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 180 0 1 {name=l167 lab=late_e2}
C {lab_pin.sym} 1540 210 0 0 {name=l168 lab=late_e1}
C {lab_pin.sym} 1580 240 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1580 210 0 1 {name=l170 lab=vss}
T {half the PMOS width} 1670 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 380 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1540 380 0 0 {name=l172 lab=late_e2}
C {lab_pin.sym} 1580 410 0 1 {name=l173 lab=late_e3}
C {lab_pin.sym} 1580 380 0 1 {name=l174 lab=vdd}
T {minimum logic} 1670 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 550 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 520 0 1 {name=l175 lab=late_e3}
C {lab_pin.sym} 1540 550 0 0 {name=l176 lab=late_e2}
C {lab_pin.sym} 1580 580 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1580 550 0 1 {name=l178 lab=vss}
T {half the PMOS width} 1670 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 720 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1540 720 0 0 {name=l180 lab=late_e3}
C {lab_pin.sym} 1580 750 0 1 {name=l181 lab=late_e4}
C {lab_pin.sym} 1580 720 0 1 {name=l182 lab=vdd}
T {minimum logic} 1670 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 890 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 860 0 1 {name=l183 lab=late_e4}
C {lab_pin.sym} 1540 890 0 0 {name=l184 lab=late_e3}
C {lab_pin.sym} 1580 920 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1580 890 0 1 {name=l186 lab=vss}
T {half the PMOS width} 1670 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1060 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1540 1060 0 0 {name=l188 lab=late_e4}
C {lab_pin.sym} 1580 1090 0 1 {name=l189 lab=late_e5}
C {lab_pin.sym} 1580 1060 0 1 {name=l190 lab=vdd}
T {minimum logic} 1670 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1230 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 1 {name=l191 lab=late_e5}
C {lab_pin.sym} 1540 1230 0 0 {name=l192 lab=late_e4}
C {lab_pin.sym} 1580 1260 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1580 1230 0 1 {name=l194 lab=vss}
T {half the PMOS width} 1670 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1540 1400 0 0 {name=l196 lab=late_e5}
C {lab_pin.sym} 1580 1430 0 1 {name=l197 lab=late_e6}
C {lab_pin.sym} 1580 1400 0 1 {name=l198 lab=vdd}
T {minimum logic} 1670 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1570 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1540 0 1 {name=l199 lab=late_e6}
C {lab_pin.sym} 1540 1570 0 0 {name=l200 lab=late_e5}
C {lab_pin.sym} 1580 1600 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1580 1570 0 1 {name=l202 lab=vss}
T {half the PMOS width} 1670 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1740 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1710 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1540 1740 0 0 {name=l204 lab=late_e6}
C {lab_pin.sym} 1580 1770 0 1 {name=l205 lab=late_e7}
C {lab_pin.sym} 1580 1740 0 1 {name=l206 lab=vdd}
T {minimum logic} 1670 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1910 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1880 0 1 {name=l207 lab=late_e7}
C {lab_pin.sym} 1540 1910 0 0 {name=l208 lab=late_e6}
C {lab_pin.sym} 1580 1940 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1580 1910 0 1 {name=l210 lab=vss}
T {half the PMOS width} 1670 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2080 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2050 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1540 2080 0 0 {name=l212 lab=late_e7}
C {lab_pin.sym} 1580 2110 0 1 {name=l213 lab=late_e8}
C {lab_pin.sym} 1580 2080 0 1 {name=l214 lab=vdd}
T {minimum logic} 1670 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2250 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2220 0 1 {name=l215 lab=late_e8}
C {lab_pin.sym} 1540 2250 0 0 {name=l216 lab=late_e7}
C {lab_pin.sym} 1580 2280 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1580 2250 0 1 {name=l218 lab=vss}
T {half the PMOS width} 1670 2230 0 0 0.15 0.15 {}
T {Bus controls} 2020 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -300 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2060 -300 0 0 {name=l220 lab=en_buf}
C {lab_pin.sym} 2100 -270 0 1 {name=l221 lab=bus_low_nor0}
C {lab_pin.sym} 2100 -300 0 1 {name=l222 lab=vdd}
T {stacked, wide} 2190 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -130 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -160 0 1 {name=l223 lab=bus_low_nor0}
C {lab_pin.sym} 2060 -130 0 0 {name=l224 lab=late_e8}
C {lab_pin.sym} 2100 -100 0 1 {name=l225 lab=bus_low_nor1}
C {lab_pin.sym} 2100 -130 0 1 {name=l226 lab=vdd}
T {stacked, wide} 2190 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 40 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 10 0 1 {name=l227 lab=bus_low_nor1}
C {lab_pin.sym} 2060 40 0 0 {name=l228 lab=en_d}
C {lab_pin.sym} 2100 70 0 1 {name=l229 lab=bus_low}
C {lab_pin.sym} 2100 40 0 1 {name=l230 lab=vdd}
T {stacked, wide} 2190 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 210 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 180 0 1 {name=l231 lab=bus_low}
C {lab_pin.sym} 2060 210 0 0 {name=l232 lab=en_buf}
C {lab_pin.sym} 2100 240 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 2100 210 0 1 {name=l234 lab=vss}
T {parallel pull-down} 2190 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 380 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 350 0 1 {name=l235 lab=bus_low}
C {lab_pin.sym} 2060 380 0 0 {name=l236 lab=late_e8}
C {lab_pin.sym} 2100 410 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 2100 380 0 1 {name=l238 lab=vss}
T {parallel pull-down} 2190 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 550 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 520 0 1 {name=l239 lab=bus_low}
C {lab_pin.sym} 2060 550 0 0 {name=l240 lab=en_d}
C {lab_pin.sym} 2100 580 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 2100 550 0 1 {name=l242 lab=vss}
T {parallel pull-down} 2190 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 720 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 690 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 2060 720 0 0 {name=l244 lab=late_e5}
C {lab_pin.sym} 2100 750 0 1 {name=l245 lab=bus_raw_nor0}
C {lab_pin.sym} 2100 720 0 1 {name=l246 lab=vdd}
T {stacked, wide} 2190 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 890 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 860 0 1 {name=l247 lab=bus_raw_nor0}
C {lab_pin.sym} 2060 890 0 0 {name=l248 lab=late_d6}
C {lab_pin.sym} 2100 920 0 1 {name=l249 lab=bus_raw_nor1}
C {lab_pin.sym} 2100 890 0 1 {name=l250 lab=vdd}
T {stacked, wide} 2190 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1060 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1030 0 1 {name=l251 lab=bus_raw_nor1}
C {lab_pin.sym} 2060 1060 0 0 {name=l252 lab=en_d}
C {lab_pin.sym} 2100 1090 0 1 {name=l253 lab=bus_raw}
C {lab_pin.sym} 2100 1060 0 1 {name=l254 lab=vdd}
T {stacked, wide} 2190 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1230 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1200 0 1 {name=l255 lab=bus_raw}
C {lab_pin.sym} 2060 1230 0 0 {name=l256 lab=late_e5}
C {lab_pin.sym} 2100 1260 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2100 1230 0 1 {name=l258 lab=vss}
T {parallel pull-down} 2190 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1400 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l259 lab=bus_raw}
C {lab_pin.sym} 2060 1400 0 0 {name=l260 lab=late_d6}
C {lab_pin.sym} 2100 1430 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 2100 1400 0 1 {name=l262 lab=vss}
T {parallel pull-down} 2190 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1570 0 0 {name=M66 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1540 0 1 {name=l263 lab=bus_raw}
C {lab_pin.sym} 2060 1570 0 0 {name=l264 lab=en_d}
C {lab_pin.sym} 2100 1600 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 2100 1570 0 1 {name=l266 lab=vss}
T {weak, slows the precharge switch opening} 2190 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1740 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1710 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 2060 1740 0 0 {name=l268 lab=en_buf}
C {lab_pin.sym} 2100 1770 0 1 {name=l269 lab=bus_vbn_b}
C {lab_pin.sym} 2100 1740 0 1 {name=l270 lab=vdd}
T {parallel pull-up} 2190 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1910 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1880 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 2060 1910 0 0 {name=l272 lab=en_d}
C {lab_pin.sym} 2100 1940 0 1 {name=l273 lab=bus_vbn_b}
C {lab_pin.sym} 2100 1910 0 1 {name=l274 lab=vdd}
T {parallel pull-up} 2190 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2080 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 2060 2080 0 0 {name=l276 lab=late_d6}
C {lab_pin.sym} 2100 2110 0 1 {name=l277 lab=bus_vbn_b}
C {lab_pin.sym} 2100 2080 0 1 {name=l278 lab=vdd}
T {parallel pull-up} 2190 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2250 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2220 0 1 {name=l279 lab=bus_vbn_b}
C {lab_pin.sym} 2060 2250 0 0 {name=l280 lab=en_buf}
C {lab_pin.sym} 2100 2280 0 1 {name=l281 lab=bus_vbn_b_nand0}
C {lab_pin.sym} 2100 2250 0 1 {name=l282 lab=vss}
T {stacked, twice the minimum} 2190 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2420 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2390 0 1 {name=l283 lab=bus_vbn_b_nand0}
C {lab_pin.sym} 2060 2420 0 0 {name=l284 lab=en_d}
C {lab_pin.sym} 2100 2450 0 1 {name=l285 lab=bus_vbn_b_nand1}
C {lab_pin.sym} 2100 2420 0 1 {name=l286 lab=vss}
T {stacked, twice the minimum} 2190 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2590 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2560 0 1 {name=l287 lab=bus_vbn_b_nand1}
C {lab_pin.sym} 2060 2590 0 0 {name=l288 lab=late_d6}
C {lab_pin.sym} 2100 2620 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 2100 2590 0 1 {name=l290 lab=vss}
T {stacked, twice the minimum} 2190 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2760 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2730 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 2060 2760 0 0 {name=l292 lab=bus_vbn_b}
C {lab_pin.sym} 2100 2790 0 1 {name=l293 lab=bus_vbn}
C {lab_pin.sym} 2100 2760 0 1 {name=l294 lab=vdd}
T {minimum logic} 2190 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2930 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2900 0 1 {name=l295 lab=bus_vbn}
C {lab_pin.sym} 2060 2930 0 0 {name=l296 lab=bus_vbn_b}
C {lab_pin.sym} 2100 2960 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 2100 2930 0 1 {name=l298 lab=vss}
T {half the PMOS width} 2190 2910 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=en}
C {ipin.sym} -500 -280 0 0 {name=p2 lab=code0}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=code1}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=code2}
C {opin.sym} -500 -220 0 0 {name=p5 lab=g1}
C {opin.sym} -500 -200 0 0 {name=p6 lab=g2}
C {opin.sym} -500 -180 0 0 {name=p7 lab=g4}
C {opin.sym} -500 -160 0 0 {name=p8 lab=g1b}
C {opin.sym} -500 -140 0 0 {name=p9 lab=g2b}
C {opin.sym} -500 -120 0 0 {name=p10 lab=g4b}
C {opin.sym} -500 -100 0 0 {name=p11 lab=hold}
C {opin.sym} -500 -80 0 0 {name=p12 lab=en_d}
C {opin.sym} -500 -60 0 0 {name=p13 lab=bus_low}
C {opin.sym} -500 -40 0 0 {name=p14 lab=bus_raw}
C {opin.sym} -500 -20 0 0 {name=p15 lab=bus_vbn}
C {opin.sym} -500 0 0 0 {name=p16 lab=bypass}
C {iopin.sym} -500 20 0 0 {name=p17 lab=vdd}
C {iopin.sym} -500 40 0 0 {name=p18 lab=vss}
