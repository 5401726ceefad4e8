v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_bias.py; edit that script, not this file.} 0 -620 0 0 0.3 0.3 {}
T {Fine tune} 0 -560 0 0 0.5 0.5 {}
G {}
K {}
V {}
S {}
E {}
T {Split-tail pair} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=1u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=load_p}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vtune_p}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=source_p}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {wide, so the resistor sets the slope at every corner} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=M2 l=1u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=load_n}
C {lab_pin.sym} -20 -130 0 0 {name=l6 lab=vtune_n}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=source_n}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {matches the other input} 110 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R1 w=1u l=44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 10 0 1 {name=l9 lab=source_p}
C {lab_pin.sym} 0 70 0 1 {name=l10 lab=source_n}
T {11.4 kohm, Kvco 68 MHz/V at typical, 43 to 96 over corners} 110 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=M3 l=1u w=4.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=source_p}
C {lab_pin.sym} -20 210 0 0 {name=l12 lab=vbtail}
C {lab_pin.sym} 20 240 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l14 lab=vss}
T {2.45 vbtail devices, 23 uA at the lower Vds} 110 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M4 l=1u w=4.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l15 lab=source_n}
C {lab_pin.sym} -20 380 0 0 {name=l16 lab=vbtail}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 380 0 1 {name=l18 lab=vss}
T {matches the other tail} 110 360 0 0 0.15 0.15 {}
T {Mirror to vbt} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=M5 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 500 -300 0 0 {name=l20 lab=load_p}
C {lab_pin.sym} 540 -270 0 1 {name=l21 lab=load_p}
C {lab_pin.sym} 540 -300 0 1 {name=l22 lab=vdd}
T {diode, Vsg near 0.5 V at 46 uA} 630 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -130 0 0 {name=M6 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -160 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 500 -130 0 0 {name=l24 lab=load_n}
C {lab_pin.sym} 540 -100 0 1 {name=l25 lab=load_n}
C {lab_pin.sym} 540 -130 0 1 {name=l26 lab=vdd}
T {equal drain voltage on the unused side} 630 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 40 0 0 {name=M7 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 500 40 0 0 {name=l28 lab=load_p}
C {lab_pin.sym} 540 70 0 1 {name=l29 lab=vbt}
C {lab_pin.sym} 540 40 0 1 {name=l30 lab=vdd}
T {1:1 copy} 630 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 210 0 0 {name=M8 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 180 0 1 {name=l31 lab=vbt}
C {lab_pin.sym} 500 210 0 0 {name=l32 lab=vbt}
C {lab_pin.sym} 540 240 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 540 210 0 1 {name=l34 lab=vss}
T {same as a tune leg} 630 190 0 0 0.15 0.15 {}
T {Enable} 980 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l36 lab=en}
C {lab_pin.sym} 1060 -270 0 1 {name=l37 lab=en_b}
C {lab_pin.sym} 1060 -300 0 1 {name=l38 lab=vdd}
T {minimum logic} 1150 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -130 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -160 0 1 {name=l39 lab=en_b}
C {lab_pin.sym} 1020 -130 0 0 {name=l40 lab=en}
C {lab_pin.sym} 1060 -100 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1060 -130 0 1 {name=l42 lab=vss}
T {half the PMOS width} 1150 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l43 lab=vbt}
C {lab_pin.sym} 1020 40 0 0 {name=l44 lab=en_b}
C {lab_pin.sym} 1060 70 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1060 40 0 1 {name=l46 lab=vss}
T {pulls vbt down while the mirror is off} 1150 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 210 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 180 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 210 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1060 240 0 1 {name=l49 lab=load_p}
C {lab_pin.sym} 1060 210 0 1 {name=l50 lab=vdd}
T {turns the mirror off while en is low} 1150 190 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=vtune_p}
C {ipin.sym} -500 -280 0 0 {name=p2 lab=vtune_n}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=vbtail}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=en}
C {opin.sym} -500 -220 0 0 {name=p5 lab=vbt}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -180 0 0 {name=p7 lab=vss}
