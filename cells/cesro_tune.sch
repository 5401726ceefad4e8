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
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R1 w=1u l=118u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 10 0 1 {name=l9 lab=source_p}
C {lab_pin.sym} 0 70 0 1 {name=l10 lab=source_n}
T {30.7 kohm sets the slope, 58 uA/V at typical} 110 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=M3 l=1u w=6.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=source_p}
C {lab_pin.sym} -20 210 0 0 {name=l12 lab=vbtail}
C {lab_pin.sym} 20 240 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l14 lab=vss}
T {3.4 vbtail devices, 34 uA, about twice the peak in the resistor} 110 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M4 l=1u w=6.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l15 lab=source_n}
C {lab_pin.sym} -20 380 0 0 {name=l16 lab=vbtail}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 380 0 1 {name=l18 lab=vss}
T {matches the other tail} 110 360 0 0 0.15 0.15 {}
T {Loads} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=M5 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 500 -300 0 0 {name=l20 lab=load_p}
C {lab_pin.sym} 540 -270 0 1 {name=l21 lab=load_p}
C {lab_pin.sym} 540 -300 0 1 {name=l22 lab=vdd}
T {wide, low Vsg leaves the pair out of triode at ss_hot} 630 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -130 0 0 {name=M6 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -160 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 500 -130 0 0 {name=l24 lab=load_n}
C {lab_pin.sym} 540 -100 0 1 {name=l25 lab=load_n}
C {lab_pin.sym} 540 -130 0 1 {name=l26 lab=vdd}
T {matches the other load} 630 -150 0 0 0.15 0.15 {}
T {Output to vbt} 980 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=M7 l=0.5u w=44u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l28 lab=load_p}
C {lab_pin.sym} 1060 -270 0 1 {name=l29 lab=vbt}
C {lab_pin.sym} 1060 -300 0 1 {name=l30 lab=vdd}
T {1.375 times the p side, centre current 25 uA as before} 1150 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -130 0 0 {name=M8 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -160 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 -130 0 0 {name=l32 lab=load_n}
C {lab_pin.sym} 1060 -100 0 1 {name=l33 lab=sink}
C {lab_pin.sym} 1060 -130 0 1 {name=l34 lab=vdd}
T {0.625 times the n side} 1150 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=M9 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l35 lab=sink}
C {lab_pin.sym} 1020 40 0 0 {name=l36 lab=sink}
C {lab_pin.sym} 1060 70 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1060 40 0 1 {name=l38 lab=vss}
T {diode for the subtracted part} 1150 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 210 0 0 {name=M10 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 180 0 1 {name=l39 lab=vbt}
C {lab_pin.sym} 1020 210 0 0 {name=l40 lab=sink}
C {lab_pin.sym} 1060 240 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1060 210 0 1 {name=l42 lab=vss}
T {takes 0.625 In from vbt} 1150 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 380 0 0 {name=M11 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l43 lab=vbt}
C {lab_pin.sym} 1020 380 0 0 {name=l44 lab=vbt}
C {lab_pin.sym} 1060 410 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1060 380 0 1 {name=l46 lab=vss}
T {same as a tune leg} 1150 360 0 0 0.15 0.15 {}
T {Enable} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1540 -300 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1580 -270 0 1 {name=l49 lab=en_b}
C {lab_pin.sym} 1580 -300 0 1 {name=l50 lab=vdd}
T {minimum logic} 1670 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -130 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -160 0 1 {name=l51 lab=en_b}
C {lab_pin.sym} 1540 -130 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1580 -100 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1580 -130 0 1 {name=l54 lab=vss}
T {half the PMOS width} 1670 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 40 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 10 0 1 {name=l55 lab=vbt}
C {lab_pin.sym} 1540 40 0 0 {name=l56 lab=en_b}
C {lab_pin.sym} 1580 70 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1580 40 0 1 {name=l58 lab=vss}
T {pulls vbt down while the mirror is off} 1670 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 210 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 180 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1540 210 0 0 {name=l60 lab=en}
C {lab_pin.sym} 1580 240 0 1 {name=l61 lab=load_p}
C {lab_pin.sym} 1580 210 0 1 {name=l62 lab=vdd}
T {turns the output mirrors off while en is low} 1670 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 380 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1540 380 0 0 {name=l64 lab=en}
C {lab_pin.sym} 1580 410 0 1 {name=l65 lab=load_n}
C {lab_pin.sym} 1580 380 0 1 {name=l66 lab=vdd}
T {turns the output mirrors off while en is low} 1670 360 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=vtune_p}
C {ipin.sym} -500 -280 0 0 {name=p2 lab=vtune_n}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=vbtail}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=en}
C {opin.sym} -500 -220 0 0 {name=p5 lab=vbt}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -180 0 0 {name=p7 lab=vss}
