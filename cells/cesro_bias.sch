v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_bias.py; edit that script, not this file.} 0 -620 0 0 0.3 0.3 {}
T {Bias generator} 0 -560 0 0 0.5 0.5 {}
G {}
K {}
V {}
S {}
E {}
T {Reference mirror} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=iref_gate}
T {4 kohm, about 0.2 V across the cascodes} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=M1 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l3 lab=iref_gate}
C {lab_pin.sym} -20 -130 0 0 {name=l4 lab=iref}
C {lab_pin.sym} 20 -100 0 1 {name=l5 lab=iref_mid}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=vss}
T {wide cascode, low Vgs} 110 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l7 lab=iref_mid}
C {lab_pin.sym} -20 40 0 0 {name=l8 lab=iref_gate}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l10 lab=vss}
T {iref diode, twelve 1u fingers} 110 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=M3 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=pgate}
C {lab_pin.sym} -20 210 0 0 {name=l12 lab=iref}
C {lab_pin.sym} 20 240 0 1 {name=l13 lab=pgate_mid}
C {lab_pin.sym} 20 210 0 1 {name=l14 lab=vss}
T {same as the input cascode} 110 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M4 l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l15 lab=pgate_mid}
C {lab_pin.sym} -20 380 0 0 {name=l16 lab=iref_gate}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 380 0 1 {name=l18 lab=vss}
T {1:1 copy of iref} 110 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l19 lab=vref}
C {lab_pin.sym} -20 550 0 0 {name=l20 lab=iref}
C {lab_pin.sym} 20 580 0 1 {name=l21 lab=vref_mid}
C {lab_pin.sym} 20 550 0 1 {name=l22 lab=vss}
T {cascode, one twelfth} 110 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l23 lab=vref_mid}
C {lab_pin.sym} -20 720 0 0 {name=l24 lab=iref_gate}
C {lab_pin.sym} 20 750 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l26 lab=vss}
T {one finger, Isw about 4.2 uA} 110 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 890 0 0 {name=M7 l=2u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 860 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 890 0 0 {name=l28 lab=pgate}
C {lab_pin.sym} 20 920 0 1 {name=l29 lab=pgate}
C {lab_pin.sym} 20 890 0 1 {name=l30 lab=vdd}
T {25 fingers at 2 uA, long for output resistance} 110 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=M8 l=2u w=144u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -20 1060 0 0 {name=l32 lab=pgate}
C {lab_pin.sym} 20 1090 0 1 {name=l33 lab=vbn_raw}
C {lab_pin.sym} 20 1060 0 1 {name=l34 lab=vdd}
T {72 fingers, 144 uA, stiff enough to refill the bus} 110 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1230 0 0 {name=M9 l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 1230 0 0 {name=l36 lab=pgate}
C {lab_pin.sym} 20 1260 0 1 {name=l37 lab=vbtail_raw}
C {lab_pin.sym} 20 1230 0 1 {name=l38 lab=vdd}
T {5 fingers, 10 uA} 110 1210 0 0 0.15 0.15 {}
T {Unit diode and range} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -300 0 0 {name=M10 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l39 lab=vbn_raw}
C {lab_pin.sym} 500 -300 0 0 {name=l40 lab=vbn_raw}
C {lab_pin.sym} 540 -270 0 1 {name=l41 lab=diode_s0}
C {lab_pin.sym} 540 -300 0 1 {name=l42 lab=vss}
T {unit device} 630 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -130 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -160 0 1 {name=l43 lab=diode_s0}
C {lab_pin.sym} 500 -130 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 540 -100 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 540 -130 0 1 {name=l46 lab=vss}
T {same source switch as a tail unit} 630 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=M12 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l47 lab=vbn_raw}
C {lab_pin.sym} 500 40 0 0 {name=l48 lab=vbn_raw}
C {lab_pin.sym} 540 70 0 1 {name=l49 lab=diode_s1}
C {lab_pin.sym} 540 40 0 1 {name=l50 lab=vss}
T {unit device} 630 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 210 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 180 0 1 {name=l51 lab=diode_s1}
C {lab_pin.sym} 500 210 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 540 240 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 540 210 0 1 {name=l54 lab=vss}
T {same source switch as a tail unit} 630 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 380 0 0 {name=M14 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l55 lab=vbn_raw}
C {lab_pin.sym} 500 380 0 0 {name=l56 lab=vbn_raw}
C {lab_pin.sym} 540 410 0 1 {name=l57 lab=diode_s2}
C {lab_pin.sym} 540 380 0 1 {name=l58 lab=vss}
T {unit device} 630 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 550 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 520 0 1 {name=l59 lab=diode_s2}
C {lab_pin.sym} 500 550 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 540 580 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 540 550 0 1 {name=l62 lab=vss}
T {same source switch as a tail unit} 630 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=M16 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l63 lab=vbn_raw}
C {lab_pin.sym} 500 720 0 0 {name=l64 lab=vbn_raw}
C {lab_pin.sym} 540 750 0 1 {name=l65 lab=diode_s3}
C {lab_pin.sym} 540 720 0 1 {name=l66 lab=vss}
T {unit device} 630 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 890 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 860 0 1 {name=l67 lab=diode_s3}
C {lab_pin.sym} 500 890 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 540 920 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 540 890 0 1 {name=l70 lab=vss}
T {same source switch as a tail unit} 630 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1060 0 0 {name=M18 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l71 lab=vbn_raw}
C {lab_pin.sym} 500 1060 0 0 {name=l72 lab=vbn_raw}
C {lab_pin.sym} 540 1090 0 1 {name=l73 lab=diode_s4}
C {lab_pin.sym} 540 1060 0 1 {name=l74 lab=vss}
T {unit device, low band only} 630 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1230 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1200 0 1 {name=l75 lab=diode_s4}
C {lab_pin.sym} 500 1230 0 0 {name=l76 lab=range_b}
C {lab_pin.sym} 540 1260 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 540 1230 0 1 {name=l78 lab=vss}
T {same source switch as a tail unit} 630 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=M20 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l79 lab=vbn_raw}
C {lab_pin.sym} 500 1400 0 0 {name=l80 lab=vbn_raw}
C {lab_pin.sym} 540 1430 0 1 {name=l81 lab=diode_s5}
C {lab_pin.sym} 540 1400 0 1 {name=l82 lab=vss}
T {unit device, low band only} 630 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1570 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1540 0 1 {name=l83 lab=diode_s5}
C {lab_pin.sym} 500 1570 0 0 {name=l84 lab=range_b}
C {lab_pin.sym} 540 1600 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 540 1570 0 1 {name=l86 lab=vss}
T {same source switch as a tail unit} 630 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1740 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1710 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 500 1740 0 0 {name=l88 lab=range}
C {lab_pin.sym} 540 1770 0 1 {name=l89 lab=range_b}
C {lab_pin.sym} 540 1740 0 1 {name=l90 lab=vdd}
T {minimum logic} 630 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1910 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1880 0 1 {name=l91 lab=range_b}
C {lab_pin.sym} 500 1910 0 0 {name=l92 lab=range}
C {lab_pin.sym} 540 1940 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 540 1910 0 1 {name=l94 lab=vss}
T {half the PMOS width} 630 1890 0 0 0.15 0.15 {}
T {Bus filter} 980 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1040 -300 0 0 {name=RBUS w=0.5u l=96.6u model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1040 -330 0 1 {name=l95 lab=vbn_raw}
C {lab_pin.sym} 1040 -270 0 1 {name=l96 lab=bus}
T {0.5 Mohm, leakage sag 0.3 mV at ff_hot} 1150 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -130 0 0 {name=CBUS0 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -160 0 1 {name=l97 lab=bus}
C {lab_pin.sym} 1040 -100 0 1 {name=l98 lab=plate_node}
T {7.5 pF each, R C^2 of 4.5e-16 with 0.5 Mohm} 1150 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 40 0 0 {name=CBUS1 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 10 0 1 {name=l99 lab=bus}
C {lab_pin.sym} 1040 70 0 1 {name=l100 lab=plate_node}
T {7.5 pF each, R C^2 of 4.5e-16 with 0.5 Mohm} 1150 20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 210 0 0 {name=CBUS2 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 180 0 1 {name=l101 lab=bus}
C {lab_pin.sym} 1040 240 0 1 {name=l102 lab=plate_node}
T {7.5 pF each, R C^2 of 4.5e-16 with 0.5 Mohm} 1150 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 380 0 0 {name=CBUS3 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 350 0 1 {name=l103 lab=bus}
C {lab_pin.sym} 1040 410 0 1 {name=l104 lab=plate_node}
T {7.5 pF each, R C^2 of 4.5e-16 with 0.5 Mohm} 1150 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 550 0 0 {name=MPLATE l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 520 0 1 {name=l105 lab=plate_node}
C {lab_pin.sym} 1020 550 0 0 {name=l106 lab=plate}
C {lab_pin.sym} 1060 580 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 550 0 1 {name=l108 lab=vss}
T {about 100 ohm, narrow for its overlap charge} 1150 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1020 720 0 0 {name=l110 lab=plate}
C {lab_pin.sym} 1060 750 0 1 {name=l111 lab=plate_b}
C {lab_pin.sym} 1060 720 0 1 {name=l112 lab=vdd}
T {turns the dummy on after the plate switch is off} 1150 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 890 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 860 0 1 {name=l113 lab=plate_b}
C {lab_pin.sym} 1020 890 0 0 {name=l114 lab=plate}
C {lab_pin.sym} 1060 920 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1060 890 0 1 {name=l116 lab=vss}
T {half the PMOS width} 1150 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1060 0 0 {name=MDUMMY l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l117 lab=plate_node}
C {lab_pin.sym} 1020 1060 0 0 {name=l118 lab=plate_b}
C {lab_pin.sym} 1060 1090 0 1 {name=l119 lab=plate_node}
C {lab_pin.sym} 1060 1060 0 1 {name=l120 lab=vss}
T {an eighth of the switch, cancels its charge} 1150 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1230 0 0 {name=MBYPASS l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1200 0 1 {name=l121 lab=vbn_raw}
C {lab_pin.sym} 1020 1230 0 0 {name=l122 lab=bypass}
C {lab_pin.sym} 1060 1260 0 1 {name=l123 lab=bus}
C {lab_pin.sym} 1060 1230 0 1 {name=l124 lab=vss}
T {refills the gates at ss_cold, 2 fC to the bus} 1150 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MREFILL l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l125 lab=vbn_raw}
C {lab_pin.sym} 1020 1400 0 0 {name=l126 lab=refill}
C {lab_pin.sym} 1060 1430 0 1 {name=l127 lab=bus}
C {lab_pin.sym} 1060 1400 0 1 {name=l128 lab=vss}
T {while en is low only, the bus follows a range change} 1150 1380 0 0 0.15 0.15 {}
T {Fixed mirror and its filter} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -300 0 0 {name=MTAIL l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l129 lab=vbtail_raw}
C {lab_pin.sym} 1540 -300 0 0 {name=l130 lab=vbtail_raw}
C {lab_pin.sym} 1580 -270 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1580 -300 0 1 {name=l132 lab=vss}
T {tune tail device, 10 uA} 1670 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1560 -130 0 0 {name=RTAIL w=0.5u l=168.5u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1560 -160 0 1 {name=l133 lab=vbtail_raw}
C {lab_pin.sym} 1560 -100 0 1 {name=l134 lab=vbtail}
T {2 Mohm, keeps the mirror noise off the tune tails} 1670 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 40 0 0 {name=CTAIL0 model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 10 0 1 {name=l135 lab=vbtail}
C {lab_pin.sym} 1560 70 0 1 {name=l136 lab=vss}
T {2.5 pF each, corner about 14 kHz} 1670 20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 210 0 0 {name=CTAIL1 model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 180 0 1 {name=l137 lab=vbtail}
C {lab_pin.sym} 1560 240 0 1 {name=l138 lab=vss}
T {2.5 pF each, corner about 14 kHz} 1670 190 0 0 0.15 0.15 {}
T {Swing reference} 2020 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2080 -300 0 0 {name=R2 w=1u l=143u model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2080 -330 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2080 -270 0 1 {name=l140 lab=vref}
T {149 kohm, 0.62 V at 4.2 uA, as wide as the load resistors} 2190 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -130 0 0 {name=M26 l=10u w=170u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -160 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2060 -130 0 0 {name=l142 lab=vref}
C {lab_pin.sym} 2100 -100 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2100 -130 0 1 {name=l144 lab=vdd}
T {17 pF to vdd, inverted at 0.62 V} 2190 -150 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=iref}
C {ipin.sym} -500 -280 0 0 {name=p2 lab=range}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=bypass}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=refill}
C {ipin.sym} -500 -220 0 0 {name=p5 lab=plate}
C {opin.sym} -500 -200 0 0 {name=p6 lab=vbn_raw}
C {opin.sym} -500 -180 0 0 {name=p7 lab=bus}
C {opin.sym} -500 -160 0 0 {name=p8 lab=vref}
C {opin.sym} -500 -140 0 0 {name=p9 lab=vbtail}
C {iopin.sym} -500 -120 0 0 {name=p10 lab=vdd}
C {iopin.sym} -500 -100 0 0 {name=p11 lab=vss}
