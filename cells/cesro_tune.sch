v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_bias.py; edit that script, not this file.} 0 -620 0 0 0.3 0.3 {}
T {Fine tune} 0 -560 0 0 0.5 0.5 {}
G {}
K {}
V {}
S {}
E {}
T {Split-tail pair} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=4u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=load_p}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vtune_p}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=source_p}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {long, low Vt leaves headroom for the tails at ss_cold} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=M2 l=4u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=load_n}
C {lab_pin.sym} -20 -130 0 0 {name=l6 lab=vtune_n}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=source_n}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {matches the other input} 110 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M3 l=1u w=6.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=source_p}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=vbtail}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vss}
T {3.4 vbtail devices, 34 uA, about twice the peak in the resistor} 110 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=M4 l=1u w=6.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=source_n}
C {lab_pin.sym} -20 210 0 0 {name=l14 lab=vbtail}
C {lab_pin.sym} 20 240 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l16 lab=vss}
T {matches the other tail} 110 190 0 0 0.15 0.15 {}
T {Degeneration} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 -300 0 0 {name=R1 w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -330 0 1 {name=l17 lab=source_p}
C {lab_pin.sym} 520 -270 0 1 {name=l18 lab=middle_p}
T {3.9 kohm, half the rppd part} 630 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 -130 0 0 {name=R2 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -160 0 1 {name=l19 lab=middle_p}
C {lab_pin.sym} 520 -100 0 1 {name=l20 lab=middle_n}
T {14 kohm, its -2300 ppm/K narrows the gain spread over corners} 630 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 40 0 0 {name=R3 w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 10 0 1 {name=l21 lab=middle_n}
C {lab_pin.sym} 520 70 0 1 {name=l22 lab=source_n}
T {3.9 kohm, keeps the two sides alike} 630 20 0 0 0.15 0.15 {}
T {Loads} 980 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=M5 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l24 lab=load_p}
C {lab_pin.sym} 1060 -270 0 1 {name=l25 lab=load_p}
C {lab_pin.sym} 1060 -300 0 1 {name=l26 lab=vdd}
T {long for low gm and flicker, Vsg still clears the pair at ss_hot} 1150 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -130 0 0 {name=M6 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -160 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 -130 0 0 {name=l28 lab=load_n}
C {lab_pin.sym} 1060 -100 0 1 {name=l29 lab=load_n}
C {lab_pin.sym} 1060 -130 0 1 {name=l30 lab=vdd}
T {matches the other load} 1150 -150 0 0 0.15 0.15 {}
T {Output to vbt} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=M7 l=2u w=112u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1540 -300 0 0 {name=l32 lab=load_p}
C {lab_pin.sym} 1580 -270 0 1 {name=l33 lab=vbt}
C {lab_pin.sym} 1580 -300 0 1 {name=l34 lab=vdd}
T {3.5 times the p side, three legs' worth cuts the mirror noise} 1670 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -130 0 0 {name=M8 l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -160 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1540 -130 0 0 {name=l36 lab=load_n}
C {lab_pin.sym} 1580 -100 0 1 {name=l37 lab=sink}
C {lab_pin.sym} 1580 -130 0 1 {name=l38 lab=vdd}
T {1.25 times the n side} 1670 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 40 0 0 {name=M9 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 10 0 1 {name=l39 lab=sink}
C {lab_pin.sym} 1540 40 0 0 {name=l40 lab=sink}
C {lab_pin.sym} 1580 70 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1580 40 0 1 {name=l42 lab=vss}
T {diode for the subtracted part, 1:1 with its copy} 1670 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 210 0 0 {name=M10 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 180 0 1 {name=l43 lab=vbt}
C {lab_pin.sym} 1540 210 0 0 {name=l44 lab=sink}
C {lab_pin.sym} 1580 240 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1580 210 0 1 {name=l46 lab=vss}
T {takes 1.875 In from vbt in the high band, 1.25 In in the low} 1670 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 380 0 0 {name=M11 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l47 lab=vbt}
C {lab_pin.sym} 1540 380 0 0 {name=l48 lab=vbt}
C {lab_pin.sym} 1580 410 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1580 380 0 1 {name=l50 lab=vss}
T {three tune legs, a third of its flicker reaches each leg} 1670 360 0 0 0.15 0.15 {}
T {High band sections} 2020 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -300 0 0 {name=M12 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2060 -300 0 0 {name=l52 lab=load_p}
C {lab_pin.sym} 2100 -270 0 1 {name=l53 lab=vbt_high}
C {lab_pin.sym} 2100 -300 0 1 {name=l54 lab=vdd}
T {0.625 times the p side, high band only} 2190 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -130 0 0 {name=M13 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -160 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2060 -130 0 0 {name=l56 lab=load_n}
C {lab_pin.sym} 2100 -100 0 1 {name=l57 lab=sink_high}
C {lab_pin.sym} 2100 -130 0 1 {name=l58 lab=vdd}
T {0.625 times the n side, matches the p section} 2190 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 40 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 10 0 1 {name=l59 lab=vbt_high}
C {lab_pin.sym} 2060 40 0 0 {name=l60 lab=range_b}
C {lab_pin.sym} 2100 70 0 1 {name=l61 lab=vbt}
C {lab_pin.sym} 2100 40 0 1 {name=l62 lab=vdd}
T {drain switch, its drop only costs headroom} 2190 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 210 0 0 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 180 0 1 {name=l63 lab=sink_high}
C {lab_pin.sym} 2060 210 0 0 {name=l64 lab=range_b}
C {lab_pin.sym} 2100 240 0 1 {name=l65 lab=sink}
C {lab_pin.sym} 2100 210 0 1 {name=l66 lab=vdd}
T {matches the other drain switch} 2190 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 380 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 350 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2060 380 0 0 {name=l68 lab=range}
C {lab_pin.sym} 2100 410 0 1 {name=l69 lab=range_b}
C {lab_pin.sym} 2100 380 0 1 {name=l70 lab=vdd}
T {minimum logic} 2190 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 550 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 520 0 1 {name=l71 lab=range_b}
C {lab_pin.sym} 2060 550 0 0 {name=l72 lab=range}
C {lab_pin.sym} 2100 580 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2100 550 0 1 {name=l74 lab=vss}
T {half the PMOS width} 2190 530 0 0 0.15 0.15 {}
T {Enable} 2540 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2580 -300 0 0 {name=l76 lab=en}
C {lab_pin.sym} 2620 -270 0 1 {name=l77 lab=en_b}
C {lab_pin.sym} 2620 -300 0 1 {name=l78 lab=vdd}
T {minimum logic} 2710 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -130 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -160 0 1 {name=l79 lab=en_b}
C {lab_pin.sym} 2580 -130 0 0 {name=l80 lab=en}
C {lab_pin.sym} 2620 -100 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2620 -130 0 1 {name=l82 lab=vss}
T {half the PMOS width} 2710 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 40 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 10 0 1 {name=l83 lab=vbt}
C {lab_pin.sym} 2580 40 0 0 {name=l84 lab=en_b}
C {lab_pin.sym} 2620 70 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2620 40 0 1 {name=l86 lab=vss}
T {pulls vbt down while the mirror is off} 2710 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 210 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 180 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2580 210 0 0 {name=l88 lab=en}
C {lab_pin.sym} 2620 240 0 1 {name=l89 lab=load_p}
C {lab_pin.sym} 2620 210 0 1 {name=l90 lab=vdd}
T {turns the output mirrors off while en is low} 2710 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 380 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 350 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2580 380 0 0 {name=l92 lab=en}
C {lab_pin.sym} 2620 410 0 1 {name=l93 lab=load_n}
C {lab_pin.sym} 2620 380 0 1 {name=l94 lab=vdd}
T {turns the output mirrors off while en is low} 2710 360 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=vtune_p}
C {ipin.sym} -500 -280 0 0 {name=p2 lab=vtune_n}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=vbtail}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=en}
C {ipin.sym} -500 -220 0 0 {name=p5 lab=range}
C {opin.sym} -500 -200 0 0 {name=p6 lab=vbt}
C {iopin.sym} -500 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 -160 0 0 {name=p8 lab=vss}
