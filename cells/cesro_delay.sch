v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Delay cell} -600 -460 0 0 0.5 0.5 {}
T {Loads of outn} -300 -380 0 0 0.3 0.3 {}
T {Loads of outp} 100 -380 0 0 0.3 0.3 {}
T {Hold and load capacitors} -600 -380 0 0 0.3 0.3 {}
T {Tail legs, 6 + code units and the tune leg} -380 500 0 0 0.3 0.3 {}
T {M1, M2: wide for gm, area for matching} 100 170 0 0 0.2 0.2 {}
T {Replica-biased loads, not symmetric loads.
The replica loop sets the low level at vref,
R1 and R2 carry the linear part, and the
clamp diodes stay small for ff_hot.
Every device is 1.5 times the cell of 48 um
pairs, for 1.8 dB less ring noise in 5.3 mW
M3, M4: bias devices on vbp, 29.25 um by 0.48 um,
three fingers of the replica's one, long for
2.3 dB less flicker noise than 1.5 times
13 um by 0.32 um, and vbp higher at ss_hot
M5, M6: clamp diodes, they conduct near
the low level, three of the replica's 2 um
R1, R2: 4.13 kohm, carry Vsw/R_L of about
150 uA at every corner} 620 -340 0 0 0.2 0.2 {}
T {M7, M8: weak, unbalance n0 while en is low
M9, M10: 260 fF, with the drawn wiring
they centre the bands over the corners} 620 20 0 0 0.2 0.2 {}
T {Unit legs on the bus, three fingers of the
bias diode's 2 um, each with its own source
switch, so the leg ratios stay exact
(9 mV across a switch at 54 uA)
MT: 1.5 times the vbt diode's copy
ST: source switch of the tune leg,
5 mV at 69 uA} 620 260 0 0 0.2 0.2 {}
N -600 -300 560 -300 {lab=vdd}
N -600 460 560 460 {lab=vss}
N -80 -230 -80 -300 {lab=vdd}
N -80 -200 -100 -200 {lab=vdd}
N -100 -200 -100 -300 {lab=vdd}
N -180 -230 -180 -300 {lab=vdd}
N -180 -200 -200 -200 {lab=vdd}
N -200 -200 -200 -300 {lab=vdd}
N -340 -230 -340 -300 {lab=vdd}
N 80 -230 80 -300 {lab=vdd}
N 80 -200 100 -200 {lab=vdd}
N 100 -200 100 -300 {lab=vdd}
N 180 -230 180 -300 {lab=vdd}
N 180 -200 200 -200 {lab=vdd}
N 200 -200 200 -300 {lab=vdd}
N 340 -230 340 -300 {lab=vdd}
N -40 -200 40 -200 {lab=vbp}
N 0 -200 0 -100 {lab=vbp}
N -580 -140 -80 -140 {lab=outn}
N -80 -170 -80 70 {lab=outn}
N -180 -170 -180 -140 {lab=outn}
N -140 -200 -140 -140 {lab=outn}
N -340 -170 -340 -140 {lab=outn}
N -380 100 -380 -140 {lab=outn}
N -460 70 -460 -140 {lab=outn}
N 580 -140 80 -140 {lab=outp}
N 80 -170 80 70 {lab=outp}
N 180 -170 180 -140 {lab=outp}
N 140 -200 140 -140 {lab=outp}
N 340 -170 340 -140 {lab=outp}
N 380 100 380 -140 {lab=outp}
N 460 70 460 -140 {lab=outp}
N -200 100 -120 100 {lab=inp}
N 200 100 120 100 {lab=inn}
N -80 130 -80 160 {lab=tail}
N 80 130 80 160 {lab=tail}
N -80 160 80 160 {lab=tail}
N 0 160 0 190 {lab=tail}
N 0 190 0 220 {lab=tail}
N -320 220 320 220 {lab=tail}
N -580 100 -500 100 {lab=hold_n}
N -460 130 -460 460 {lab=vss}
N -460 100 -440 100 {lab=vss}
N -440 100 -440 460 {lab=vss}
N -340 70 -320 70 {lab=vss}
N -320 70 -320 130 {lab=vss}
N -340 100 -320 100 {lab=vss}
N -340 130 -320 130 {lab=vss}
N -340 130 -340 160 {lab=vss}
N -340 160 -440 160 {lab=vss}
N 580 100 500 100 {lab=hold_p}
N 460 130 460 460 {lab=vss}
N 460 100 440 100 {lab=vss}
N 440 100 440 460 {lab=vss}
N 340 70 320 70 {lab=vss}
N 320 70 320 130 {lab=vss}
N 340 100 320 100 {lab=vss}
N 340 130 320 130 {lab=vss}
N 340 130 340 160 {lab=vss}
N 340 160 440 160 {lab=vss}
N -320 250 -320 220 {lab=tail}
N -320 310 -320 350 {}
N -320 410 -320 460 {lab=vss}
N -320 280 -300 280 {lab=vss}
N -320 380 -300 380 {lab=vss}
N -300 280 -300 460 {lab=vss}
N -360 280 -380 280 {lab=bus}
N -360 380 -380 380 {lab=on0}
N -160 250 -160 220 {lab=tail}
N -160 310 -160 350 {}
N -160 410 -160 460 {lab=vss}
N -160 280 -140 280 {lab=vss}
N -160 380 -140 380 {lab=vss}
N -140 280 -140 460 {lab=vss}
N -200 280 -220 280 {lab=bus}
N -200 380 -220 380 {lab=on1}
N 0 250 0 220 {lab=tail}
N 0 310 0 350 {}
N 0 410 0 460 {lab=vss}
N 0 280 20 280 {lab=vss}
N 0 380 20 380 {lab=vss}
N 20 280 20 460 {lab=vss}
N -40 280 -60 280 {lab=bus}
N -40 380 -60 380 {lab=on2}
N 160 250 160 220 {lab=tail}
N 160 310 160 350 {}
N 160 410 160 460 {lab=vss}
N 160 280 180 280 {lab=vss}
N 160 380 180 380 {lab=vss}
N 180 280 180 460 {lab=vss}
N 120 280 100 280 {lab=bus}
N 120 380 100 380 {lab=on4}
N 320 250 320 220 {lab=tail}
N 320 310 320 350 {}
N 320 410 320 460 {lab=vss}
N 320 280 340 280 {lab=vss}
N 320 380 340 380 {lab=vss}
N 340 280 340 460 {lab=vss}
N 280 280 260 280 {lab=vbt}
N 280 380 260 380 {lab=on0}
C {ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {ipin.sym} 200 100 2 0 {name=p2 lab=inn}
C {opin.sym} 580 -140 0 0 {name=p3 lab=outp}
C {opin.sym} -580 -140 2 0 {name=p4 lab=outn}
C {ipin.sym} 0 -100 3 0 {name=p5 lab=vbp}
C {ipin.sym} -380 280 0 0 {name=p6 lab=bus}
C {ipin.sym} 260 280 0 0 {name=p7 lab=vbt}
C {ipin.sym} -380 380 0 0 {name=p8 lab=on0}
C {ipin.sym} -220 380 0 0 {name=p9 lab=on1}
C {ipin.sym} -60 380 0 0 {name=p10 lab=on2}
C {ipin.sym} 100 380 0 0 {name=p11 lab=on4}
C {ipin.sym} 580 100 2 0 {name=p12 lab=hold_p}
C {ipin.sym} -580 100 0 0 {name=p13 lab=hold_n}
C {iopin.sym} -600 -300 0 1 {name=p14 lab=vdd}
C {iopin.sym} -600 460 0 1 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=M1 l=0.25u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 100 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 1 {name=M2 l=0.25u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -200 0 1 {name=M4 l=0.48u w=29.25u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=M3 l=0.48u w=29.25u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -200 0 1 {name=M6 l=0.3u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M5 l=0.3u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -340 -200 0 0 {name=R2 value=4.13k w=1u l=15.87u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 340 -200 0 0 {name=R1 value=4.13k w=1u l=15.87u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 100 0 0 {name=M8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 1 {name=M7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 100 0 0 {name=M10 l=2u w=10.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 1 {name=M9 l=2u w=10.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 280 0 0 {name=MF[5:0] l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 380 0 0 {name=SF[5:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 280 0 0 {name=ML10 l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 280 0 0 {name=l3 lab=bus}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 380 0 0 {name=SL10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 280 0 0 {name=ML2[1:0] l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 280 0 0 {name=l4 lab=bus}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 380 0 0 {name=SL2[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 280 0 0 {name=ML4[3:0] l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 280 0 0 {name=l5 lab=bus}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 380 0 0 {name=SL4[3:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=MT l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=ST l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 380 0 0 {name=l6 lab=on0}
C {lab_wire.sym} 0 190 0 0 {name=l7 lab=tail}
