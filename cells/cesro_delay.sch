v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_core.py; edit that script, not this file.} 0 -620 0 0 0.3 0.3 {}
T {Delay cell} 0 -560 0 0 0.5 0.5 {}
G {}
K {}
V {}
S {}
E {}
T {Pair and loads} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.25u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {wide for gm, area for matching} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=M2 l=0.25u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=outp}
C {lab_pin.sym} -20 -130 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {wide for gm, area for matching} 110 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M3 l=0.2u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vdd}
T {2.4 times the area at L 0.2, longer loads lose swing at high code 7} 110 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 210 0 0 {name=M4 l=0.2u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 210 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 240 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 20 210 0 1 {name=l16 lab=vdd}
T {2.4 times the area at L 0.2, longer loads lose swing at high code 7} 110 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 380 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 20 410 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 20 380 0 1 {name=l20 lab=vdd}
T {conductance near the low level, 19% of smallest tail at ss_hot} 110 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=M6 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 20 580 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=vdd}
T {conductance near the low level, 19% of smallest tail at ss_hot} 110 530 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R1 w=1u l=23.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 0 750 0 1 {name=l26 lab=outp}
T {6.2 kohm, carries Vsw/R_L of about 100 uA at every corner} 110 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 890 0 0 {name=R2 w=1u l=23.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 860 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 0 920 0 1 {name=l28 lab=outn}
T {6.2 kohm, carries Vsw/R_L of about 100 uA at every corner} 110 870 0 0 0.15 0.15 {}
T {Hold and load capacitors} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -300 0 0 {name=M7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 500 -300 0 0 {name=l30 lab=hold_p}
C {lab_pin.sym} 540 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 -300 0 1 {name=l32 lab=vss}
T {weak, unbalances n0 while en is low} 630 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -130 0 0 {name=M8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -160 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 500 -130 0 0 {name=l34 lab=hold_n}
C {lab_pin.sym} 540 -100 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 -130 0 1 {name=l36 lab=vss}
T {weak, unbalances n0 while en is low} 630 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=M9 l=2u w=6.7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 500 40 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 540 70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 40 0 1 {name=l40 lab=vss}
T {168 fF, with 31 fF of drawn wiring centres the bands over the corners} 630 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 210 0 0 {name=M10 l=2u w=6.7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 180 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 500 210 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 540 240 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 210 0 1 {name=l44 lab=vss}
T {168 fF, with 31 fF of drawn wiring centres the bands over the corners} 630 190 0 0 0.15 0.15 {}
T {Tail legs} 980 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -300 0 0 {name=MF0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 1020 -300 0 0 {name=l46 lab=bus}
C {lab_pin.sym} 1060 -270 0 1 {name=l47 lab=sf0}
C {lab_pin.sym} 1060 -300 0 1 {name=l48 lab=vss}
T {unit leg} 1150 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -130 0 0 {name=SF0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -160 0 1 {name=l49 lab=sf0}
C {lab_pin.sym} 1020 -130 0 0 {name=l50 lab=on0}
C {lab_pin.sym} 1060 -100 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1060 -130 0 1 {name=l52 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=MF1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 1020 40 0 0 {name=l54 lab=bus}
C {lab_pin.sym} 1060 70 0 1 {name=l55 lab=sf1}
C {lab_pin.sym} 1060 40 0 1 {name=l56 lab=vss}
T {unit leg} 1150 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 210 0 0 {name=SF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 180 0 1 {name=l57 lab=sf1}
C {lab_pin.sym} 1020 210 0 0 {name=l58 lab=on0}
C {lab_pin.sym} 1060 240 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1060 210 0 1 {name=l60 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 380 0 0 {name=MF2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 1020 380 0 0 {name=l62 lab=bus}
C {lab_pin.sym} 1060 410 0 1 {name=l63 lab=sf2}
C {lab_pin.sym} 1060 380 0 1 {name=l64 lab=vss}
T {unit leg} 1150 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 550 0 0 {name=SF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 520 0 1 {name=l65 lab=sf2}
C {lab_pin.sym} 1020 550 0 0 {name=l66 lab=on0}
C {lab_pin.sym} 1060 580 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 550 0 1 {name=l68 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=MF3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 1020 720 0 0 {name=l70 lab=bus}
C {lab_pin.sym} 1060 750 0 1 {name=l71 lab=sf3}
C {lab_pin.sym} 1060 720 0 1 {name=l72 lab=vss}
T {unit leg} 1150 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 890 0 0 {name=SF3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 860 0 1 {name=l73 lab=sf3}
C {lab_pin.sym} 1020 890 0 0 {name=l74 lab=on0}
C {lab_pin.sym} 1060 920 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1060 890 0 1 {name=l76 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1060 0 0 {name=MF4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 1020 1060 0 0 {name=l78 lab=bus}
C {lab_pin.sym} 1060 1090 0 1 {name=l79 lab=sf4}
C {lab_pin.sym} 1060 1060 0 1 {name=l80 lab=vss}
T {unit leg} 1150 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1230 0 0 {name=SF4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1200 0 1 {name=l81 lab=sf4}
C {lab_pin.sym} 1020 1230 0 0 {name=l82 lab=on0}
C {lab_pin.sym} 1060 1260 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1060 1230 0 1 {name=l84 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MF5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l85 lab=tail}
C {lab_pin.sym} 1020 1400 0 0 {name=l86 lab=bus}
C {lab_pin.sym} 1060 1430 0 1 {name=l87 lab=sf5}
C {lab_pin.sym} 1060 1400 0 1 {name=l88 lab=vss}
T {unit leg} 1150 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1570 0 0 {name=SF5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1540 0 1 {name=l89 lab=sf5}
C {lab_pin.sym} 1020 1570 0 0 {name=l90 lab=on0}
C {lab_pin.sym} 1060 1600 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1060 1570 0 1 {name=l92 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1740 0 0 {name=ML10 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1710 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 1020 1740 0 0 {name=l94 lab=bus}
C {lab_pin.sym} 1060 1770 0 1 {name=l95 lab=sl10}
C {lab_pin.sym} 1060 1740 0 1 {name=l96 lab=vss}
T {unit leg} 1150 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1910 0 0 {name=SL10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1880 0 1 {name=l97 lab=sl10}
C {lab_pin.sym} 1020 1910 0 0 {name=l98 lab=on1}
C {lab_pin.sym} 1060 1940 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1060 1910 0 1 {name=l100 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2080 0 0 {name=ML20 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 1020 2080 0 0 {name=l102 lab=bus}
C {lab_pin.sym} 1060 2110 0 1 {name=l103 lab=sl20}
C {lab_pin.sym} 1060 2080 0 1 {name=l104 lab=vss}
T {unit leg} 1150 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2250 0 0 {name=SL20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2220 0 1 {name=l105 lab=sl20}
C {lab_pin.sym} 1020 2250 0 0 {name=l106 lab=on2}
C {lab_pin.sym} 1060 2280 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 2250 0 1 {name=l108 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2420 0 0 {name=ML21 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2390 0 1 {name=l109 lab=tail}
C {lab_pin.sym} 1020 2420 0 0 {name=l110 lab=bus}
C {lab_pin.sym} 1060 2450 0 1 {name=l111 lab=sl21}
C {lab_pin.sym} 1060 2420 0 1 {name=l112 lab=vss}
T {unit leg} 1150 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2590 0 0 {name=SL21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2560 0 1 {name=l113 lab=sl21}
C {lab_pin.sym} 1020 2590 0 0 {name=l114 lab=on2}
C {lab_pin.sym} 1060 2620 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1060 2590 0 1 {name=l116 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2760 0 0 {name=ML40 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2730 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 1020 2760 0 0 {name=l118 lab=bus}
C {lab_pin.sym} 1060 2790 0 1 {name=l119 lab=sl40}
C {lab_pin.sym} 1060 2760 0 1 {name=l120 lab=vss}
T {unit leg} 1150 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2930 0 0 {name=SL40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2900 0 1 {name=l121 lab=sl40}
C {lab_pin.sym} 1020 2930 0 0 {name=l122 lab=on4}
C {lab_pin.sym} 1060 2960 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1060 2930 0 1 {name=l124 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 2910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3100 0 0 {name=ML41 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3070 0 1 {name=l125 lab=tail}
C {lab_pin.sym} 1020 3100 0 0 {name=l126 lab=bus}
C {lab_pin.sym} 1060 3130 0 1 {name=l127 lab=sl41}
C {lab_pin.sym} 1060 3100 0 1 {name=l128 lab=vss}
T {unit leg} 1150 3080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3270 0 0 {name=SL41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3240 0 1 {name=l129 lab=sl41}
C {lab_pin.sym} 1020 3270 0 0 {name=l130 lab=on4}
C {lab_pin.sym} 1060 3300 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1060 3270 0 1 {name=l132 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 3250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3440 0 0 {name=ML42 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3410 0 1 {name=l133 lab=tail}
C {lab_pin.sym} 1020 3440 0 0 {name=l134 lab=bus}
C {lab_pin.sym} 1060 3470 0 1 {name=l135 lab=sl42}
C {lab_pin.sym} 1060 3440 0 1 {name=l136 lab=vss}
T {unit leg} 1150 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3610 0 0 {name=SL42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3580 0 1 {name=l137 lab=sl42}
C {lab_pin.sym} 1020 3610 0 0 {name=l138 lab=on4}
C {lab_pin.sym} 1060 3640 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1060 3610 0 1 {name=l140 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 3590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3780 0 0 {name=ML43 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3750 0 1 {name=l141 lab=tail}
C {lab_pin.sym} 1020 3780 0 0 {name=l142 lab=bus}
C {lab_pin.sym} 1060 3810 0 1 {name=l143 lab=sl43}
C {lab_pin.sym} 1060 3780 0 1 {name=l144 lab=vss}
T {unit leg} 1150 3760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3950 0 0 {name=SL43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3920 0 1 {name=l145 lab=sl43}
C {lab_pin.sym} 1020 3950 0 0 {name=l146 lab=on4}
C {lab_pin.sym} 1060 3980 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1060 3950 0 1 {name=l148 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 1150 3930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4120 0 0 {name=MT l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4090 0 1 {name=l149 lab=tail}
C {lab_pin.sym} 1020 4120 0 0 {name=l150 lab=vbt}
C {lab_pin.sym} 1060 4150 0 1 {name=l151 lab=st}
C {lab_pin.sym} 1060 4120 0 1 {name=l152 lab=vss}
T {copy of vbt diode} 1150 4100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4290 0 0 {name=ST l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4260 0 1 {name=l153 lab=st}
C {lab_pin.sym} 1020 4290 0 0 {name=l154 lab=on0}
C {lab_pin.sym} 1060 4320 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1060 4290 0 1 {name=l156 lab=vss}
T {source switch of the tune leg, 5 mV at 46 uA} 1150 4270 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -500 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -500 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 -220 0 0 {name=p5 lab=vbp}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=bus}
C {ipin.sym} -500 -180 0 0 {name=p7 lab=vbt}
C {ipin.sym} -500 -160 0 0 {name=p8 lab=on0}
C {ipin.sym} -500 -140 0 0 {name=p9 lab=on1}
C {ipin.sym} -500 -120 0 0 {name=p10 lab=on2}
C {ipin.sym} -500 -100 0 0 {name=p11 lab=on4}
C {ipin.sym} -500 -80 0 0 {name=p12 lab=hold_p}
C {ipin.sym} -500 -60 0 0 {name=p13 lab=hold_n}
C {iopin.sym} -500 -40 0 0 {name=p14 lab=vdd}
C {iopin.sym} -500 -20 0 0 {name=p15 lab=vss}
