v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_core.py; edit that script, not this file.} 0 -620 0 0 0.3 0.3 {}
T {Replica bias} 0 -560 0 0 0.5 0.5 {}
G {}
K {}
V {}
S {}
E {}
T {Replica half cell} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.25u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=low}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {wide for gm, area for matching} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=M3 l=0.2u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -130 0 0 {name=l6 lab=vbpr}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=low}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vdd}
T {2.4 times the area at L 0.2, longer loads lose swing at high code 7} 110 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=low}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=low}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vdd}
T {conductance near the low level, 19% of smallest tail at ss_hot} 110 20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 210 0 0 {name=R1 w=1u l=23.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 180 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 0 240 0 1 {name=l14 lab=low}
T {6.2 kohm, carries Vsw/R_L of about 100 uA at every corner} 110 190 0 0 0.15 0.15 {}
T {Tail legs} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -300 0 0 {name=MF0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 500 -300 0 0 {name=l16 lab=bus}
C {lab_pin.sym} 540 -270 0 1 {name=l17 lab=sf0}
C {lab_pin.sym} 540 -300 0 1 {name=l18 lab=vss}
T {unit leg} 630 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -130 0 0 {name=SF0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -160 0 1 {name=l19 lab=sf0}
C {lab_pin.sym} 500 -130 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 540 -100 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 540 -130 0 1 {name=l22 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=MF1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 500 40 0 0 {name=l24 lab=bus}
C {lab_pin.sym} 540 70 0 1 {name=l25 lab=sf1}
C {lab_pin.sym} 540 40 0 1 {name=l26 lab=vss}
T {unit leg} 630 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 210 0 0 {name=SF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 180 0 1 {name=l27 lab=sf1}
C {lab_pin.sym} 500 210 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 540 240 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 540 210 0 1 {name=l30 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 380 0 0 {name=MF2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 500 380 0 0 {name=l32 lab=bus}
C {lab_pin.sym} 540 410 0 1 {name=l33 lab=sf2}
C {lab_pin.sym} 540 380 0 1 {name=l34 lab=vss}
T {unit leg} 630 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 550 0 0 {name=SF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 520 0 1 {name=l35 lab=sf2}
C {lab_pin.sym} 500 550 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 540 580 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 540 550 0 1 {name=l38 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MF3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 500 720 0 0 {name=l40 lab=bus}
C {lab_pin.sym} 540 750 0 1 {name=l41 lab=sf3}
C {lab_pin.sym} 540 720 0 1 {name=l42 lab=vss}
T {unit leg} 630 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 890 0 0 {name=SF3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 860 0 1 {name=l43 lab=sf3}
C {lab_pin.sym} 500 890 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 540 920 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 540 890 0 1 {name=l46 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1060 0 0 {name=MF4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 500 1060 0 0 {name=l48 lab=bus}
C {lab_pin.sym} 540 1090 0 1 {name=l49 lab=sf4}
C {lab_pin.sym} 540 1060 0 1 {name=l50 lab=vss}
T {unit leg} 630 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1230 0 0 {name=SF4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1200 0 1 {name=l51 lab=sf4}
C {lab_pin.sym} 500 1230 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 540 1260 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 540 1230 0 1 {name=l54 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MF5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 500 1400 0 0 {name=l56 lab=bus}
C {lab_pin.sym} 540 1430 0 1 {name=l57 lab=sf5}
C {lab_pin.sym} 540 1400 0 1 {name=l58 lab=vss}
T {unit leg} 630 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1570 0 0 {name=SF5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1540 0 1 {name=l59 lab=sf5}
C {lab_pin.sym} 500 1570 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 540 1600 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 540 1570 0 1 {name=l62 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1740 0 0 {name=ML10 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1710 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 500 1740 0 0 {name=l64 lab=bus}
C {lab_pin.sym} 540 1770 0 1 {name=l65 lab=sl10}
C {lab_pin.sym} 540 1740 0 1 {name=l66 lab=vss}
T {unit leg} 630 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1910 0 0 {name=SL10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1880 0 1 {name=l67 lab=sl10}
C {lab_pin.sym} 500 1910 0 0 {name=l68 lab=g1}
C {lab_pin.sym} 540 1940 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 540 1910 0 1 {name=l70 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2080 0 0 {name=ML20 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 500 2080 0 0 {name=l72 lab=bus}
C {lab_pin.sym} 540 2110 0 1 {name=l73 lab=sl20}
C {lab_pin.sym} 540 2080 0 1 {name=l74 lab=vss}
T {unit leg} 630 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2250 0 0 {name=SL20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2220 0 1 {name=l75 lab=sl20}
C {lab_pin.sym} 500 2250 0 0 {name=l76 lab=g2}
C {lab_pin.sym} 540 2280 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 540 2250 0 1 {name=l78 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2420 0 0 {name=ML21 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2390 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 500 2420 0 0 {name=l80 lab=bus}
C {lab_pin.sym} 540 2450 0 1 {name=l81 lab=sl21}
C {lab_pin.sym} 540 2420 0 1 {name=l82 lab=vss}
T {unit leg} 630 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2590 0 0 {name=SL21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2560 0 1 {name=l83 lab=sl21}
C {lab_pin.sym} 500 2590 0 0 {name=l84 lab=g2}
C {lab_pin.sym} 540 2620 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 540 2590 0 1 {name=l86 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2760 0 0 {name=ML40 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2730 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 500 2760 0 0 {name=l88 lab=bus}
C {lab_pin.sym} 540 2790 0 1 {name=l89 lab=sl40}
C {lab_pin.sym} 540 2760 0 1 {name=l90 lab=vss}
T {unit leg} 630 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2930 0 0 {name=SL40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2900 0 1 {name=l91 lab=sl40}
C {lab_pin.sym} 500 2930 0 0 {name=l92 lab=g4}
C {lab_pin.sym} 540 2960 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 540 2930 0 1 {name=l94 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 2910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3100 0 0 {name=ML41 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3070 0 1 {name=l95 lab=tail}
C {lab_pin.sym} 500 3100 0 0 {name=l96 lab=bus}
C {lab_pin.sym} 540 3130 0 1 {name=l97 lab=sl41}
C {lab_pin.sym} 540 3100 0 1 {name=l98 lab=vss}
T {unit leg} 630 3080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3270 0 0 {name=SL41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3240 0 1 {name=l99 lab=sl41}
C {lab_pin.sym} 500 3270 0 0 {name=l100 lab=g4}
C {lab_pin.sym} 540 3300 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 540 3270 0 1 {name=l102 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 3250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3440 0 0 {name=ML42 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3410 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 500 3440 0 0 {name=l104 lab=bus}
C {lab_pin.sym} 540 3470 0 1 {name=l105 lab=sl42}
C {lab_pin.sym} 540 3440 0 1 {name=l106 lab=vss}
T {unit leg} 630 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3610 0 0 {name=SL42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3580 0 1 {name=l107 lab=sl42}
C {lab_pin.sym} 500 3610 0 0 {name=l108 lab=g4}
C {lab_pin.sym} 540 3640 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 540 3610 0 1 {name=l110 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 3590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3780 0 0 {name=ML43 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3750 0 1 {name=l111 lab=tail}
C {lab_pin.sym} 500 3780 0 0 {name=l112 lab=bus}
C {lab_pin.sym} 540 3810 0 1 {name=l113 lab=sl43}
C {lab_pin.sym} 540 3780 0 1 {name=l114 lab=vss}
T {unit leg} 630 3760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3950 0 0 {name=SL43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3920 0 1 {name=l115 lab=sl43}
C {lab_pin.sym} 500 3950 0 0 {name=l116 lab=g4}
C {lab_pin.sym} 540 3980 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 540 3950 0 1 {name=l118 lab=vss}
T {source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact} 630 3930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4120 0 0 {name=MT l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4090 0 1 {name=l119 lab=tail}
C {lab_pin.sym} 500 4120 0 0 {name=l120 lab=vbt}
C {lab_pin.sym} 540 4150 0 1 {name=l121 lab=st}
C {lab_pin.sym} 540 4120 0 1 {name=l122 lab=vss}
T {copy of vbt diode} 630 4100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4290 0 0 {name=ST l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4260 0 1 {name=l123 lab=st}
C {lab_pin.sym} 500 4290 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 540 4320 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 540 4290 0 1 {name=l126 lab=vss}
T {source switch of the tune leg, 5 mV at 46 uA} 630 4270 0 0 0.15 0.15 {}
T {Amplifier} 980 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -300 0 0 {name=A1 l=0.75u w=84u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l127 lab=mirror}
C {lab_pin.sym} 1020 -300 0 0 {name=l128 lab=low}
C {lab_pin.sym} 1060 -270 0 1 {name=l129 lab=common}
C {lab_pin.sym} 1060 -300 0 1 {name=l130 lab=vss}
T {gm 2 mS at 140 uA, long for Vgs, tail keeps 46 mV at ss_cold} 1150 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -130 0 0 {name=A2 l=0.75u w=84u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -160 0 1 {name=l131 lab=diode}
C {lab_pin.sym} 1020 -130 0 0 {name=l132 lab=vref}
C {lab_pin.sym} 1060 -100 0 1 {name=l133 lab=common}
C {lab_pin.sym} 1060 -130 0 1 {name=l134 lab=vss}
T {gm 2 mS at 140 uA, long for Vgs, tail keeps 46 mV at ss_cold} 1150 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 40 0 0 {name=A3 l=0.3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1020 40 0 0 {name=l136 lab=mirror}
C {lab_pin.sym} 1060 70 0 1 {name=l137 lab=mirror}
C {lab_pin.sym} 1060 40 0 1 {name=l138 lab=vdd}
T {wide for output range} 1150 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 210 0 0 {name=A4 l=0.3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 180 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1020 210 0 0 {name=l140 lab=diode}
C {lab_pin.sym} 1060 240 0 1 {name=l141 lab=diode}
C {lab_pin.sym} 1060 210 0 1 {name=l142 lab=vdd}
T {wide for output range} 1150 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 380 0 0 {name=A5 l=0.3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1020 380 0 0 {name=l144 lab=mirror}
C {lab_pin.sym} 1060 410 0 1 {name=l145 lab=amp}
C {lab_pin.sym} 1060 380 0 1 {name=l146 lab=vdd}
T {wide for output range} 1150 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 550 0 0 {name=A6 l=0.3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 520 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1020 550 0 0 {name=l148 lab=diode}
C {lab_pin.sym} 1060 580 0 1 {name=l149 lab=sink}
C {lab_pin.sym} 1060 550 0 1 {name=l150 lab=vdd}
T {wide for output range} 1150 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=A7 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l151 lab=sink}
C {lab_pin.sym} 1020 720 0 0 {name=l152 lab=sink}
C {lab_pin.sym} 1060 750 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1060 720 0 1 {name=l154 lab=vss}
T {wide, vbp reaches 0.14 V} 1150 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 890 0 0 {name=A8 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 860 0 1 {name=l155 lab=amp}
C {lab_pin.sym} 1020 890 0 0 {name=l156 lab=sink}
C {lab_pin.sym} 1060 920 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1060 890 0 1 {name=l158 lab=vss}
T {wide, vbp reaches 0.14 V} 1150 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1060 0 0 {name=A9 l=1u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l159 lab=common}
C {lab_pin.sym} 1020 1060 0 0 {name=l160 lab=vbtail}
C {lab_pin.sym} 1060 1090 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1060 1060 0 1 {name=l162 lab=vss}
T {28 copies of vbtail device} 1150 1040 0 0 0.15 0.15 {}
T {vbp filter} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1560 -300 0 0 {name=RF w=0.5u l=168.5u model=rhigh body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1560 -330 0 1 {name=l163 lab=amp}
C {lab_pin.sym} 1560 -270 0 1 {name=l164 lab=vbp}
T {10 Mohm, loop unity gain 5 to 120 kHz, 0.03 of the gain left at 1 MHz at typical} 1670 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -130 0 0 {name=BN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -160 0 1 {name=l165 lab=amp}
C {lab_pin.sym} 1540 -130 0 0 {name=l166 lab=fast}
C {lab_pin.sym} 1580 -100 0 1 {name=l167 lab=vbp}
C {lab_pin.sym} 1580 -130 0 1 {name=l168 lab=vss}
T {shorts the filter until en_d, fast loop for the start} 1670 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 40 0 0 {name=BP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 10 0 1 {name=l169 lab=vbp}
C {lab_pin.sym} 1540 40 0 0 {name=l170 lab=fast_b}
C {lab_pin.sym} 1580 70 0 1 {name=l171 lab=amp}
C {lab_pin.sym} 1580 40 0 1 {name=l172 lab=vdd}
T {shorts the filter until en_d, fast loop for the start} 1670 20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 210 0 0 {name=CF0 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 180 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1560 240 0 1 {name=l174 lab=vbp}
T {20 pF from four, no gate leakage on vbp} 1670 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 380 0 0 {name=CF1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 350 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1560 410 0 1 {name=l176 lab=vbp}
T {20 pF from four, no gate leakage on vbp} 1670 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 550 0 0 {name=CF2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 520 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1560 580 0 1 {name=l178 lab=vbp}
T {20 pF from four, no gate leakage on vbp} 1670 530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 720 0 0 {name=CF3 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 690 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1560 750 0 1 {name=l180 lab=vbp}
T {20 pF from four, no gate leakage on vbp} 1670 700 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=vref}
C {opin.sym} -500 -280 0 0 {name=p2 lab=vbp}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=vbpr}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=bus}
C {ipin.sym} -500 -220 0 0 {name=p5 lab=vbt}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=g1}
C {ipin.sym} -500 -180 0 0 {name=p7 lab=g2}
C {ipin.sym} -500 -160 0 0 {name=p8 lab=g4}
C {ipin.sym} -500 -140 0 0 {name=p9 lab=fast}
C {ipin.sym} -500 -120 0 0 {name=p10 lab=fast_b}
C {ipin.sym} -500 -100 0 0 {name=p11 lab=vbtail}
C {iopin.sym} -500 -80 0 0 {name=p12 lab=vdd}
C {iopin.sym} -500 -60 0 0 {name=p13 lab=vss}
