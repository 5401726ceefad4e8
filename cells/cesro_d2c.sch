v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_output.py; edit that script, not this file.} 0 -620 0 0 0.3 0.3 {}
T {Differential to CMOS converter} 0 -560 0 0 0.5 0.5 {}
G {}
K {}
V {}
S {}
E {}
T {Controls} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {minimum logic} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 -130 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {minimum logic} 110 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=off}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vdd}
T {minimum logic} 110 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 210 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 210 0 0 {name=l14 lab=en_d}
C {lab_pin.sym} 20 240 0 1 {name=l15 lab=off}
C {lab_pin.sym} 20 210 0 1 {name=l16 lab=vdd}
T {parallel pull-up} 110 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=off}
C {lab_pin.sym} -20 380 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 410 0 1 {name=l19 lab=off_nand0}
C {lab_pin.sym} 20 380 0 1 {name=l20 lab=vss}
T {stacked pull-down} 110 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=off_nand0}
C {lab_pin.sym} -20 550 0 0 {name=l22 lab=en_d}
C {lab_pin.sym} 20 580 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=vss}
T {stacked pull-down} 110 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 20 750 0 1 {name=l27 lab=settle_nor0}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=vdd}
T {stacked pull-up} 110 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 890 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 860 0 1 {name=l29 lab=settle_nor0}
C {lab_pin.sym} -20 890 0 0 {name=l30 lab=en_d}
C {lab_pin.sym} 20 920 0 1 {name=l31 lab=settle}
C {lab_pin.sym} 20 890 0 1 {name=l32 lab=vdd}
T {stacked pull-up} 110 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l33 lab=settle}
C {lab_pin.sym} -20 1060 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 20 1090 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=l36 lab=vss}
T {parallel pull-down} 110 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1230 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1200 0 1 {name=l37 lab=settle}
C {lab_pin.sym} -20 1230 0 0 {name=l38 lab=en_d}
C {lab_pin.sym} 20 1260 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l40 lab=vss}
T {parallel pull-down} 110 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l42 lab=settle}
C {lab_pin.sym} 20 1430 0 1 {name=l43 lab=settle_b}
C {lab_pin.sym} 20 1400 0 1 {name=l44 lab=vdd}
T {minimum logic} 110 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1570 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1540 0 1 {name=l45 lab=settle_b}
C {lab_pin.sym} -20 1570 0 0 {name=l46 lab=settle}
C {lab_pin.sym} 20 1600 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 1570 0 1 {name=l48 lab=vss}
T {minimum logic} 110 1550 0 0 0.15 0.15 {}
T {Chain to outp} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 520 -300 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l49 lab=inn}
C {lab_pin.sym} 520 -270 0 1 {name=l50 lab=g_p}
T {96 fF, passes about half the ring swing to the gate} 630 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 -130 0 0 {name=R1 w=0.5u l=60u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -160 0 1 {name=l51 lab=g_p}
C {lab_pin.sym} 520 -100 0 1 {name=l52 lab=r_p}
T {163 kohm self-bias, settles in about 40 ns after en_d} 630 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l53 lab=r_p}
C {lab_pin.sym} 500 40 0 0 {name=l54 lab=en}
C {lab_pin.sym} 540 70 0 1 {name=l55 lab=x_p}
C {lab_pin.sym} 540 40 0 1 {name=l56 lab=vss}
T {opens the self-bias path while en is low} 630 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 210 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 180 0 1 {name=l57 lab=x_p}
C {lab_pin.sym} 500 210 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 540 240 0 1 {name=l59 lab=r_p}
C {lab_pin.sym} 540 210 0 1 {name=l60 lab=vdd}
T {opens the self-bias path while en is low} 630 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 380 0 0 {name=M15 l=0.4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 500 380 0 0 {name=l62 lab=g_p}
C {lab_pin.sym} 540 410 0 1 {name=l63 lab=x_p}
C {lab_pin.sym} 540 380 0 1 {name=l64 lab=vdd}
T {self-biased at its trip point, which cancels its offset} 630 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 550 0 0 {name=M16 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 520 0 1 {name=l65 lab=x_p}
C {lab_pin.sym} 500 550 0 0 {name=l66 lab=g_p}
C {lab_pin.sym} 540 580 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 540 550 0 1 {name=l68 lab=vss}
T {self-biased at its trip point, which cancels its offset} 630 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l69 lab=g_p}
C {lab_pin.sym} 500 720 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 540 750 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 720 0 1 {name=l72 lab=vss}
T {holds the gate low while en is low} 630 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 890 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 860 0 1 {name=l73 lab=g_p}
C {lab_pin.sym} 500 890 0 0 {name=l74 lab=settle}
C {lab_pin.sym} 540 920 0 1 {name=l75 lab=x_p}
C {lab_pin.sym} 540 890 0 1 {name=l76 lab=vss}
T {shorts gate to output until en_d, a fast start} 630 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1060 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l77 lab=x_p}
C {lab_pin.sym} 500 1060 0 0 {name=l78 lab=settle_b}
C {lab_pin.sym} 540 1090 0 1 {name=l79 lab=g_p}
C {lab_pin.sym} 540 1060 0 1 {name=l80 lab=vdd}
T {shorts gate to output until en_d, a fast start} 630 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1230 0 0 {name=M20 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1200 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 500 1230 0 0 {name=l82 lab=x_p}
C {lab_pin.sym} 540 1260 0 1 {name=l83 lab=y_p}
C {lab_pin.sym} 540 1230 0 1 {name=l84 lab=vdd}
T {long, its offset is divided by the first gain} 630 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=M21 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l85 lab=y_p}
C {lab_pin.sym} 500 1400 0 0 {name=l86 lab=x_p}
C {lab_pin.sym} 540 1430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 540 1400 0 1 {name=l88 lab=vss}
T {1.8 um2, its threshold against the slow rise of x sets the edge} 630 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1570 0 0 {name=M22 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1540 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 500 1570 0 0 {name=l90 lab=off}
C {lab_pin.sym} 540 1600 0 1 {name=l91 lab=m_p}
C {lab_pin.sym} 540 1570 0 1 {name=l92 lab=vdd}
T {stacked pull-up of the output NOR} 630 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1740 0 0 {name=M23 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1710 0 1 {name=l93 lab=m_p}
C {lab_pin.sym} 500 1740 0 0 {name=l94 lab=y_p}
C {lab_pin.sym} 540 1770 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 540 1740 0 1 {name=l96 lab=vdd}
T {stacked pull-up, wide for a matched rising edge} 630 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1910 0 0 {name=M24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1880 0 1 {name=l97 lab=outp}
C {lab_pin.sym} 500 1910 0 0 {name=l98 lab=y_p}
C {lab_pin.sym} 540 1940 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 540 1910 0 1 {name=l100 lab=vss}
T {output NOR, drives the buffer} 630 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2080 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 500 2080 0 0 {name=l102 lab=off}
C {lab_pin.sym} 540 2110 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 540 2080 0 1 {name=l104 lab=vss}
T {holds the output low while disabled} 630 2060 0 0 0.15 0.15 {}
T {Chain to outn} 980 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -300 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -330 0 1 {name=l105 lab=inp}
C {lab_pin.sym} 1040 -270 0 1 {name=l106 lab=g_n}
T {96 fF, passes about half the ring swing to the gate} 1150 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1040 -130 0 0 {name=R2 w=0.5u l=60u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -160 0 1 {name=l107 lab=g_n}
C {lab_pin.sym} 1040 -100 0 1 {name=l108 lab=r_n}
T {163 kohm self-bias, settles in about 40 ns after en_d} 1150 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l109 lab=r_n}
C {lab_pin.sym} 1020 40 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1060 70 0 1 {name=l111 lab=x_n}
C {lab_pin.sym} 1060 40 0 1 {name=l112 lab=vss}
T {opens the self-bias path while en is low} 1150 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 210 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 180 0 1 {name=l113 lab=x_n}
C {lab_pin.sym} 1020 210 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 1060 240 0 1 {name=l115 lab=r_n}
C {lab_pin.sym} 1060 210 0 1 {name=l116 lab=vdd}
T {opens the self-bias path while en is low} 1150 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 380 0 0 {name=M28 l=0.4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1020 380 0 0 {name=l118 lab=g_n}
C {lab_pin.sym} 1060 410 0 1 {name=l119 lab=x_n}
C {lab_pin.sym} 1060 380 0 1 {name=l120 lab=vdd}
T {self-biased at its trip point, which cancels its offset} 1150 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 550 0 0 {name=M29 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 520 0 1 {name=l121 lab=x_n}
C {lab_pin.sym} 1020 550 0 0 {name=l122 lab=g_n}
C {lab_pin.sym} 1060 580 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1060 550 0 1 {name=l124 lab=vss}
T {self-biased at its trip point, which cancels its offset} 1150 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l125 lab=g_n}
C {lab_pin.sym} 1020 720 0 0 {name=l126 lab=enb}
C {lab_pin.sym} 1060 750 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1060 720 0 1 {name=l128 lab=vss}
T {holds the gate low while en is low} 1150 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 890 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 860 0 1 {name=l129 lab=g_n}
C {lab_pin.sym} 1020 890 0 0 {name=l130 lab=settle}
C {lab_pin.sym} 1060 920 0 1 {name=l131 lab=x_n}
C {lab_pin.sym} 1060 890 0 1 {name=l132 lab=vss}
T {shorts gate to output until en_d, a fast start} 1150 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1060 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l133 lab=x_n}
C {lab_pin.sym} 1020 1060 0 0 {name=l134 lab=settle_b}
C {lab_pin.sym} 1060 1090 0 1 {name=l135 lab=g_n}
C {lab_pin.sym} 1060 1060 0 1 {name=l136 lab=vdd}
T {shorts gate to output until en_d, a fast start} 1150 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1230 0 0 {name=M33 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1200 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1020 1230 0 0 {name=l138 lab=x_n}
C {lab_pin.sym} 1060 1260 0 1 {name=l139 lab=y_n}
C {lab_pin.sym} 1060 1230 0 1 {name=l140 lab=vdd}
T {long, its offset is divided by the first gain} 1150 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=M34 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l141 lab=y_n}
C {lab_pin.sym} 1020 1400 0 0 {name=l142 lab=x_n}
C {lab_pin.sym} 1060 1430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1060 1400 0 1 {name=l144 lab=vss}
T {1.8 um2, its threshold against the slow rise of x sets the edge} 1150 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1570 0 0 {name=M35 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1540 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1020 1570 0 0 {name=l146 lab=off}
C {lab_pin.sym} 1060 1600 0 1 {name=l147 lab=m_n}
C {lab_pin.sym} 1060 1570 0 1 {name=l148 lab=vdd}
T {stacked pull-up of the output NOR} 1150 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1740 0 0 {name=M36 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1710 0 1 {name=l149 lab=m_n}
C {lab_pin.sym} 1020 1740 0 0 {name=l150 lab=y_n}
C {lab_pin.sym} 1060 1770 0 1 {name=l151 lab=outn}
C {lab_pin.sym} 1060 1740 0 1 {name=l152 lab=vdd}
T {stacked pull-up, wide for a matched rising edge} 1150 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1910 0 0 {name=M37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1880 0 1 {name=l153 lab=outn}
C {lab_pin.sym} 1020 1910 0 0 {name=l154 lab=y_n}
C {lab_pin.sym} 1060 1940 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1060 1910 0 1 {name=l156 lab=vss}
T {output NOR, drives the buffer} 1150 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2080 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 1 {name=l157 lab=outn}
C {lab_pin.sym} 1020 2080 0 0 {name=l158 lab=off}
C {lab_pin.sym} 1060 2110 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1060 2080 0 1 {name=l160 lab=vss}
T {holds the output low while disabled} 1150 2060 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -500 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -500 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 -220 0 0 {name=p5 lab=en}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=en_d}
C {iopin.sym} -500 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 -160 0 0 {name=p8 lab=vss}
