v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_bias.py; edit that script, not this file.} 0 -620 0 0 0.3 0.3 {}
T {Control logic} 0 -560 0 0 0.5 0.5 {}
G {}
K {}
V {}
S {}
E {}
T {Enable buffers} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=en_n}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {minimum logic} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} -20 -130 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {half the PMOS width} 110 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=en_n}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=en_buf}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vdd}
T {minimum logic} 110 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=en_buf}
C {lab_pin.sym} -20 210 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 20 240 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l16 lab=vss}
T {half the PMOS width} 110 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 380 0 0 {name=l18 lab=en_buf}
C {lab_pin.sym} 20 410 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 20 380 0 1 {name=l20 lab=vdd}
T {one hold gate, minimum} 110 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=hold}
C {lab_pin.sym} -20 550 0 0 {name=l22 lab=en_buf}
C {lab_pin.sym} 20 580 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=vss}
T {half the PMOS width} 110 530 0 0 0.15 0.15 {}
T {Enable delay} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 -300 0 0 {name=R1 w=0.5u l=62u model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 520 -330 0 1 {name=l25 lab=en_buf}
C {lab_pin.sym} 520 -270 0 1 {name=l26 lab=delay_rc}
T {125 kohm, about 34 ns with the MOS capacitors} 630 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -130 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -160 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 500 -130 0 0 {name=l28 lab=delay_rc}
C {lab_pin.sym} 540 -100 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 540 -130 0 1 {name=l30 lab=vss}
T {about 0.18 pF, full above 0.3 V} 630 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 40 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 500 40 0 0 {name=l32 lab=delay_rc}
C {lab_pin.sym} 540 70 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 540 40 0 1 {name=l34 lab=vdd}
T {about 0.17 pF, full below vdd - 0.4 V} 630 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 210 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 180 0 1 {name=l35 lab=delay_rc}
C {lab_pin.sym} 500 210 0 0 {name=l36 lab=en_n}
C {lab_pin.sym} 540 240 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 540 210 0 1 {name=l38 lab=vss}
T {empties the delay node within 1 ns} 630 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 380 0 0 {name=M10 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 500 380 0 0 {name=l40 lab=delay_rc}
C {lab_pin.sym} 540 410 0 1 {name=l41 lab=delay_y}
C {lab_pin.sym} 540 380 0 1 {name=l42 lab=vdd}
T {wide PMOS puts the threshold near vdd/2} 630 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 550 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 520 0 1 {name=l43 lab=delay_y}
C {lab_pin.sym} 500 550 0 0 {name=l44 lab=delay_rc}
C {lab_pin.sym} 540 580 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 540 550 0 1 {name=l46 lab=vss}
T {long, limits current on the slow edge} 630 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 500 720 0 0 {name=l48 lab=delay_y}
C {lab_pin.sym} 540 750 0 1 {name=l49 lab=en_d}
C {lab_pin.sym} 540 720 0 1 {name=l50 lab=vdd}
T {minimum logic} 630 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 890 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 860 0 1 {name=l51 lab=en_d}
C {lab_pin.sym} 500 890 0 0 {name=l52 lab=delay_y}
C {lab_pin.sym} 540 920 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 540 890 0 1 {name=l54 lab=vss}
T {half the PMOS width} 630 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1060 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 500 1060 0 0 {name=l56 lab=en_d}
C {lab_pin.sym} 540 1090 0 1 {name=l57 lab=en_d_b}
C {lab_pin.sym} 540 1060 0 1 {name=l58 lab=vdd}
T {minimum logic} 630 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1230 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1200 0 1 {name=l59 lab=en_d_b}
C {lab_pin.sym} 500 1230 0 0 {name=l60 lab=en_d}
C {lab_pin.sym} 540 1260 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 540 1230 0 1 {name=l62 lab=vss}
T {half the PMOS width} 630 1210 0 0 0.15 0.15 {}
T {Plate and bypass} 980 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l64 lab=en_buf}
C {lab_pin.sym} 1060 -270 0 1 {name=l65 lab=plate_n1}
C {lab_pin.sym} 1060 -300 0 1 {name=l66 lab=vdd}
T {parallel pull-up} 1150 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -130 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -160 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 -130 0 0 {name=l68 lab=en_d_b}
C {lab_pin.sym} 1060 -100 0 1 {name=l69 lab=plate_n1}
C {lab_pin.sym} 1060 -130 0 1 {name=l70 lab=vdd}
T {parallel pull-up} 1150 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l71 lab=plate_n1}
C {lab_pin.sym} 1020 40 0 0 {name=l72 lab=en_buf}
C {lab_pin.sym} 1060 70 0 1 {name=l73 lab=plate_n1_nand0}
C {lab_pin.sym} 1060 40 0 1 {name=l74 lab=vss}
T {stacked, twice the minimum} 1150 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 210 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 180 0 1 {name=l75 lab=plate_n1_nand0}
C {lab_pin.sym} 1020 210 0 0 {name=l76 lab=en_d_b}
C {lab_pin.sym} 1060 240 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1060 210 0 1 {name=l78 lab=vss}
T {stacked, twice the minimum} 1150 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 380 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 380 0 0 {name=l80 lab=plate_n1}
C {lab_pin.sym} 1060 410 0 1 {name=l81 lab=plate_n2}
C {lab_pin.sym} 1060 380 0 1 {name=l82 lab=vdd}
T {drives the plate driver} 1150 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 550 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 520 0 1 {name=l83 lab=plate_n2}
C {lab_pin.sym} 1020 550 0 0 {name=l84 lab=plate_n1}
C {lab_pin.sym} 1060 580 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1060 550 0 1 {name=l86 lab=vss}
T {half the PMOS width} 1150 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1020 720 0 0 {name=l88 lab=plate_n2}
C {lab_pin.sym} 1060 750 0 1 {name=l89 lab=plate}
C {lab_pin.sym} 1060 720 0 1 {name=l90 lab=vdd}
T {closes the plate at once} 1150 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 890 0 0 {name=M23 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 860 0 1 {name=l91 lab=plate}
C {lab_pin.sym} 1020 890 0 0 {name=l92 lab=plate_n2}
C {lab_pin.sym} 1060 920 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1060 890 0 1 {name=l94 lab=vss}
T {weak, opens the plate over about 1.5 ns} 1150 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1060 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1020 1060 0 0 {name=l96 lab=en_d_b}
C {lab_pin.sym} 1060 1090 0 1 {name=l97 lab=bypass_d1}
C {lab_pin.sym} 1060 1060 0 1 {name=l98 lab=vdd}
T {minimum logic} 1150 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1230 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1200 0 1 {name=l99 lab=bypass_d1}
C {lab_pin.sym} 1020 1230 0 0 {name=l100 lab=en_d_b}
C {lab_pin.sym} 1060 1260 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1060 1230 0 1 {name=l102 lab=vss}
T {half the PMOS width} 1150 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1020 1400 0 0 {name=l104 lab=bypass_d1}
C {lab_pin.sym} 1060 1430 0 1 {name=l105 lab=bypass_d2}
C {lab_pin.sym} 1060 1400 0 1 {name=l106 lab=vdd}
T {minimum logic} 1150 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1570 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1540 0 1 {name=l107 lab=bypass_d2}
C {lab_pin.sym} 1020 1570 0 0 {name=l108 lab=bypass_d1}
C {lab_pin.sym} 1060 1600 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1060 1570 0 1 {name=l110 lab=vss}
T {half the PMOS width} 1150 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1740 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1710 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1020 1740 0 0 {name=l112 lab=bypass_d2}
C {lab_pin.sym} 1060 1770 0 1 {name=l113 lab=bypass_d3}
C {lab_pin.sym} 1060 1740 0 1 {name=l114 lab=vdd}
T {minimum logic} 1150 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1910 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1880 0 1 {name=l115 lab=bypass_d3}
C {lab_pin.sym} 1020 1910 0 0 {name=l116 lab=bypass_d2}
C {lab_pin.sym} 1060 1940 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1060 1910 0 1 {name=l118 lab=vss}
T {half the PMOS width} 1150 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2080 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1020 2080 0 0 {name=l120 lab=bypass_d3}
C {lab_pin.sym} 1060 2110 0 1 {name=l121 lab=bypass}
C {lab_pin.sym} 1060 2080 0 1 {name=l122 lab=vdd}
T {minimum logic, opens after the plate closes} 1150 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2250 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2220 0 1 {name=l123 lab=bypass}
C {lab_pin.sym} 1020 2250 0 0 {name=l124 lab=bypass_d3}
C {lab_pin.sym} 1060 2280 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1060 2250 0 1 {name=l126 lab=vss}
T {half the PMOS width} 1150 2230 0 0 0.15 0.15 {}
T {Tail switches} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1540 -300 0 0 {name=l128 lab=en_buf}
C {lab_pin.sym} 1580 -270 0 1 {name=l129 lab=switch_d1}
C {lab_pin.sym} 1580 -300 0 1 {name=l130 lab=vdd}
T {minimum logic} 1670 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -130 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -160 0 1 {name=l131 lab=switch_d1}
C {lab_pin.sym} 1540 -130 0 0 {name=l132 lab=en_buf}
C {lab_pin.sym} 1580 -100 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1580 -130 0 1 {name=l134 lab=vss}
T {half the PMOS width} 1670 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 40 0 0 {name=R2 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 10 0 1 {name=l135 lab=switch_d1}
C {lab_pin.sym} 1560 70 0 1 {name=l136 lab=switch_rc}
T {52 kohm, about 3 ns behind the plate} 1670 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 210 0 0 {name=M34 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 180 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1540 210 0 0 {name=l138 lab=switch_rc}
C {lab_pin.sym} 1580 240 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1580 210 0 1 {name=l140 lab=vss}
T {about 50 fF} 1670 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 380 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1540 380 0 0 {name=l142 lab=switch_rc}
C {lab_pin.sym} 1580 410 0 1 {name=l143 lab=switch_d2}
C {lab_pin.sym} 1580 380 0 1 {name=l144 lab=vdd}
T {minimum logic} 1670 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 550 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 520 0 1 {name=l145 lab=switch_d2}
C {lab_pin.sym} 1540 550 0 0 {name=l146 lab=switch_rc}
C {lab_pin.sym} 1580 580 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1580 550 0 1 {name=l148 lab=vss}
T {half the PMOS width} 1670 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 720 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1540 720 0 0 {name=l150 lab=switch_d2}
C {lab_pin.sym} 1580 750 0 1 {name=l151 lab=switch_d3}
C {lab_pin.sym} 1580 720 0 1 {name=l152 lab=vdd}
T {minimum logic} 1670 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 890 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 860 0 1 {name=l153 lab=switch_d3}
C {lab_pin.sym} 1540 890 0 0 {name=l154 lab=switch_d2}
C {lab_pin.sym} 1580 920 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1580 890 0 1 {name=l156 lab=vss}
T {half the PMOS width} 1670 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1060 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1540 1060 0 0 {name=l158 lab=switch_d3}
C {lab_pin.sym} 1580 1090 0 1 {name=l159 lab=switch_d4}
C {lab_pin.sym} 1580 1060 0 1 {name=l160 lab=vdd}
T {minimum logic} 1670 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1230 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 1 {name=l161 lab=switch_d4}
C {lab_pin.sym} 1540 1230 0 0 {name=l162 lab=switch_d3}
C {lab_pin.sym} 1580 1260 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1580 1230 0 1 {name=l164 lab=vss}
T {half the PMOS width} 1670 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1540 1400 0 0 {name=l166 lab=switch_d4}
C {lab_pin.sym} 1580 1430 0 1 {name=l167 lab=switch_d5}
C {lab_pin.sym} 1580 1400 0 1 {name=l168 lab=vdd}
T {minimum logic} 1670 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1570 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1540 0 1 {name=l169 lab=switch_d5}
C {lab_pin.sym} 1540 1570 0 0 {name=l170 lab=switch_d4}
C {lab_pin.sym} 1580 1600 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1580 1570 0 1 {name=l172 lab=vss}
T {half the PMOS width} 1670 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1740 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1710 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1540 1740 0 0 {name=l174 lab=switch_d5}
C {lab_pin.sym} 1580 1770 0 1 {name=l175 lab=switch_d6}
C {lab_pin.sym} 1580 1740 0 1 {name=l176 lab=vdd}
T {minimum logic} 1670 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1910 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1880 0 1 {name=l177 lab=switch_d6}
C {lab_pin.sym} 1540 1910 0 0 {name=l178 lab=switch_d5}
C {lab_pin.sym} 1580 1940 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1580 1910 0 1 {name=l180 lab=vss}
T {half the PMOS width} 1670 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2080 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2050 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1540 2080 0 0 {name=l182 lab=switch_d6}
C {lab_pin.sym} 1580 2110 0 1 {name=l183 lab=on0_b}
C {lab_pin.sym} 1580 2080 0 1 {name=l184 lab=vdd}
T {drives four cells} 1670 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2250 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2220 0 1 {name=l185 lab=on0_b}
C {lab_pin.sym} 1540 2250 0 0 {name=l186 lab=switch_d6}
C {lab_pin.sym} 1580 2280 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1580 2250 0 1 {name=l188 lab=vss}
T {half the PMOS width} 1670 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2420 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2390 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1540 2420 0 0 {name=l190 lab=on0_b}
C {lab_pin.sym} 1580 2450 0 1 {name=l191 lab=on0}
C {lab_pin.sym} 1580 2420 0 1 {name=l192 lab=vdd}
T {drives 28 switch gates} 1670 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2590 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2560 0 1 {name=l193 lab=on0}
C {lab_pin.sym} 1540 2590 0 0 {name=l194 lab=on0_b}
C {lab_pin.sym} 1580 2620 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1580 2590 0 1 {name=l196 lab=vss}
T {half the PMOS width} 1670 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2760 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2730 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1540 2760 0 0 {name=l198 lab=switch_d6}
C {lab_pin.sym} 1580 2790 0 1 {name=l199 lab=refill}
C {lab_pin.sym} 1580 2760 0 1 {name=l200 lab=vdd}
T {one switch gate, high while en is low} 1670 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2930 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2900 0 1 {name=l201 lab=refill}
C {lab_pin.sym} 1540 2930 0 0 {name=l202 lab=switch_d6}
C {lab_pin.sym} 1580 2960 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1580 2930 0 1 {name=l204 lab=vss}
T {half the PMOS width} 1670 2910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3100 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3070 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1540 3100 0 0 {name=l206 lab=switch_d6}
C {lab_pin.sym} 1580 3130 0 1 {name=l207 lab=on1_b}
C {lab_pin.sym} 1580 3100 0 1 {name=l208 lab=vdd}
T {parallel pull-up} 1670 3080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3270 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3240 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1540 3270 0 0 {name=l210 lab=code0}
C {lab_pin.sym} 1580 3300 0 1 {name=l211 lab=on1_b}
C {lab_pin.sym} 1580 3270 0 1 {name=l212 lab=vdd}
T {parallel pull-up} 1670 3250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3440 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3410 0 1 {name=l213 lab=on1_b}
C {lab_pin.sym} 1540 3440 0 0 {name=l214 lab=switch_d6}
C {lab_pin.sym} 1580 3470 0 1 {name=l215 lab=on1_b_nand0}
C {lab_pin.sym} 1580 3440 0 1 {name=l216 lab=vss}
T {stacked, twice the minimum} 1670 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3610 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3580 0 1 {name=l217 lab=on1_b_nand0}
C {lab_pin.sym} 1540 3610 0 0 {name=l218 lab=code0}
C {lab_pin.sym} 1580 3640 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1580 3610 0 1 {name=l220 lab=vss}
T {stacked, twice the minimum} 1670 3590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3780 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3750 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1540 3780 0 0 {name=l222 lab=on1_b}
C {lab_pin.sym} 1580 3810 0 1 {name=l223 lab=on1}
C {lab_pin.sym} 1580 3780 0 1 {name=l224 lab=vdd}
T {drives the leg switches of four cells} 1670 3760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3950 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3920 0 1 {name=l225 lab=on1}
C {lab_pin.sym} 1540 3950 0 0 {name=l226 lab=on1_b}
C {lab_pin.sym} 1580 3980 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1580 3950 0 1 {name=l228 lab=vss}
T {half the PMOS width} 1670 3930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4120 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4090 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1540 4120 0 0 {name=l230 lab=switch_d6}
C {lab_pin.sym} 1580 4150 0 1 {name=l231 lab=on2_b}
C {lab_pin.sym} 1580 4120 0 1 {name=l232 lab=vdd}
T {parallel pull-up} 1670 4100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4290 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4260 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1540 4290 0 0 {name=l234 lab=code1}
C {lab_pin.sym} 1580 4320 0 1 {name=l235 lab=on2_b}
C {lab_pin.sym} 1580 4290 0 1 {name=l236 lab=vdd}
T {parallel pull-up} 1670 4270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4460 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4430 0 1 {name=l237 lab=on2_b}
C {lab_pin.sym} 1540 4460 0 0 {name=l238 lab=switch_d6}
C {lab_pin.sym} 1580 4490 0 1 {name=l239 lab=on2_b_nand0}
C {lab_pin.sym} 1580 4460 0 1 {name=l240 lab=vss}
T {stacked, twice the minimum} 1670 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4630 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4600 0 1 {name=l241 lab=on2_b_nand0}
C {lab_pin.sym} 1540 4630 0 0 {name=l242 lab=code1}
C {lab_pin.sym} 1580 4660 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1580 4630 0 1 {name=l244 lab=vss}
T {stacked, twice the minimum} 1670 4610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4800 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4770 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1540 4800 0 0 {name=l246 lab=on2_b}
C {lab_pin.sym} 1580 4830 0 1 {name=l247 lab=on2}
C {lab_pin.sym} 1580 4800 0 1 {name=l248 lab=vdd}
T {drives the leg switches of four cells} 1670 4780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4970 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4940 0 1 {name=l249 lab=on2}
C {lab_pin.sym} 1540 4970 0 0 {name=l250 lab=on2_b}
C {lab_pin.sym} 1580 5000 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1580 4970 0 1 {name=l252 lab=vss}
T {half the PMOS width} 1670 4950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5140 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5110 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1540 5140 0 0 {name=l254 lab=switch_d6}
C {lab_pin.sym} 1580 5170 0 1 {name=l255 lab=on4_b}
C {lab_pin.sym} 1580 5140 0 1 {name=l256 lab=vdd}
T {parallel pull-up} 1670 5120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5310 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5280 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1540 5310 0 0 {name=l258 lab=code2}
C {lab_pin.sym} 1580 5340 0 1 {name=l259 lab=on4_b}
C {lab_pin.sym} 1580 5310 0 1 {name=l260 lab=vdd}
T {parallel pull-up} 1670 5290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5480 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5450 0 1 {name=l261 lab=on4_b}
C {lab_pin.sym} 1540 5480 0 0 {name=l262 lab=switch_d6}
C {lab_pin.sym} 1580 5510 0 1 {name=l263 lab=on4_b_nand0}
C {lab_pin.sym} 1580 5480 0 1 {name=l264 lab=vss}
T {stacked, twice the minimum} 1670 5460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5650 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5620 0 1 {name=l265 lab=on4_b_nand0}
C {lab_pin.sym} 1540 5650 0 0 {name=l266 lab=code2}
C {lab_pin.sym} 1580 5680 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1580 5650 0 1 {name=l268 lab=vss}
T {stacked, twice the minimum} 1670 5630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5820 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5790 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 1540 5820 0 0 {name=l270 lab=on4_b}
C {lab_pin.sym} 1580 5850 0 1 {name=l271 lab=on4}
C {lab_pin.sym} 1580 5820 0 1 {name=l272 lab=vdd}
T {drives the leg switches of four cells} 1670 5800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5990 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5960 0 1 {name=l273 lab=on4}
C {lab_pin.sym} 1540 5990 0 0 {name=l274 lab=on4_b}
C {lab_pin.sym} 1580 6020 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1580 5990 0 1 {name=l276 lab=vss}
T {half the PMOS width} 1670 5970 0 0 0.15 0.15 {}
T {Replica legs} 2020 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -300 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 2060 -300 0 0 {name=l278 lab=code0}
C {lab_pin.sym} 2100 -270 0 1 {name=l279 lab=g1_b}
C {lab_pin.sym} 2100 -300 0 1 {name=l280 lab=vdd}
T {minimum logic} 2190 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -130 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -160 0 1 {name=l281 lab=g1_b}
C {lab_pin.sym} 2060 -130 0 0 {name=l282 lab=code0}
C {lab_pin.sym} 2100 -100 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 2100 -130 0 1 {name=l284 lab=vss}
T {half the PMOS width} 2190 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 40 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 10 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 2060 40 0 0 {name=l286 lab=g1_b}
C {lab_pin.sym} 2100 70 0 1 {name=l287 lab=g1}
C {lab_pin.sym} 2100 40 0 1 {name=l288 lab=vdd}
T {drives the replica's leg switches} 2190 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 210 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 180 0 1 {name=l289 lab=g1}
C {lab_pin.sym} 2060 210 0 0 {name=l290 lab=g1_b}
C {lab_pin.sym} 2100 240 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 2100 210 0 1 {name=l292 lab=vss}
T {half the PMOS width} 2190 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 380 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 350 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 2060 380 0 0 {name=l294 lab=code1}
C {lab_pin.sym} 2100 410 0 1 {name=l295 lab=g2_b}
C {lab_pin.sym} 2100 380 0 1 {name=l296 lab=vdd}
T {minimum logic} 2190 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 550 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 520 0 1 {name=l297 lab=g2_b}
C {lab_pin.sym} 2060 550 0 0 {name=l298 lab=code1}
C {lab_pin.sym} 2100 580 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2100 550 0 1 {name=l300 lab=vss}
T {half the PMOS width} 2190 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 720 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 690 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 2060 720 0 0 {name=l302 lab=g2_b}
C {lab_pin.sym} 2100 750 0 1 {name=l303 lab=g2}
C {lab_pin.sym} 2100 720 0 1 {name=l304 lab=vdd}
T {drives the replica's leg switches} 2190 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 890 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 860 0 1 {name=l305 lab=g2}
C {lab_pin.sym} 2060 890 0 0 {name=l306 lab=g2_b}
C {lab_pin.sym} 2100 920 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 2100 890 0 1 {name=l308 lab=vss}
T {half the PMOS width} 2190 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1060 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1030 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 2060 1060 0 0 {name=l310 lab=code2}
C {lab_pin.sym} 2100 1090 0 1 {name=l311 lab=g4_b}
C {lab_pin.sym} 2100 1060 0 1 {name=l312 lab=vdd}
T {minimum logic} 2190 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1230 0 0 {name=M78 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1200 0 1 {name=l313 lab=g4_b}
C {lab_pin.sym} 2060 1230 0 0 {name=l314 lab=code2}
C {lab_pin.sym} 2100 1260 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 2100 1230 0 1 {name=l316 lab=vss}
T {half the PMOS width} 2190 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1400 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 2060 1400 0 0 {name=l318 lab=g4_b}
C {lab_pin.sym} 2100 1430 0 1 {name=l319 lab=g4}
C {lab_pin.sym} 2100 1400 0 1 {name=l320 lab=vdd}
T {drives the replica's leg switches} 2190 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1570 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1540 0 1 {name=l321 lab=g4}
C {lab_pin.sym} 2060 1570 0 0 {name=l322 lab=g4_b}
C {lab_pin.sym} 2100 1600 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 2100 1570 0 1 {name=l324 lab=vss}
T {half the PMOS width} 2190 1550 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=en}
C {ipin.sym} -500 -280 0 0 {name=p2 lab=code0}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=code1}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=code2}
C {opin.sym} -500 -220 0 0 {name=p5 lab=on0}
C {opin.sym} -500 -200 0 0 {name=p6 lab=on1}
C {opin.sym} -500 -180 0 0 {name=p7 lab=on2}
C {opin.sym} -500 -160 0 0 {name=p8 lab=on4}
C {opin.sym} -500 -140 0 0 {name=p9 lab=g1}
C {opin.sym} -500 -120 0 0 {name=p10 lab=g2}
C {opin.sym} -500 -100 0 0 {name=p11 lab=g4}
C {opin.sym} -500 -80 0 0 {name=p12 lab=hold}
C {opin.sym} -500 -60 0 0 {name=p13 lab=en_d}
C {opin.sym} -500 -40 0 0 {name=p14 lab=bypass}
C {opin.sym} -500 -20 0 0 {name=p15 lab=refill}
C {opin.sym} -500 0 0 0 {name=p16 lab=plate}
C {iopin.sym} -500 20 0 0 {name=p17 lab=vdd}
C {iopin.sym} -500 40 0 0 {name=p18 lab=vss}
