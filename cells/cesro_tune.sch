v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Fine tune} -900 -420 0 0 0.5 0.5 {}
T {Range and enable} -860 -340 0 0 0.3 0.3 {}
T {Split-tail pair} -160 -340 0 0 0.3 0.3 {}
T {Output to vbt} 520 -340 0 0 0.3 0.3 {}
T {M16 to M19: minimum logic} -860 440 0 0 0.2 0.2 {}
T {M1, M2: long, the low Vt leaves headroom for the tails at ss_cold
M3, M4: 3.4 vbtail devices, 34 uA, about twice the peak in the resistor
R1, R3: 3.9 kohm rppd halves, alike on both sides
R2: 14 kohm rhigh, its -2300 ppm/K narrows the gain spread over corners
M5, M6: long for low gm and flicker, Vsg still clears the pair at ss_hot
M21, M22: turn the output mirrors off while en is low} -320 440 0 0 0.2 0.2 {}
T {M7: 3.5 times the p side, three legs' worth cuts the mirror noise
M8: 1.25 times the n side
M12, M13: 0.625 times each side, high band only
M14, M15: drain switches, their drop only costs headroom
M9: diode for the subtracted part, 1:1 with M10
M10: takes 1.875 In from vbt in the high band, 1.25 In in the low
M11: three tune legs, a third of its flicker reaches each leg
M20: pulls vbt down while the mirror is off} 380 440 0 0 0.2 0.2 {}
T {The rhigh part falls when hot, where the ring gains least.} -220 230 0 0 0.15 0.15 {}
T {In the low band 0.625 of each side is dropped. The centre current stays and
the steered part falls to 0.79, because the low band's smaller unit gains
more frequency per current.} 380 290 0 0 0.15 0.15 {}
N -900 -260 980 -260 {lab=vdd}
N -900 400 1100 400 {lab=vss}
N -900 0 -820 0 {lab=range}
N -820 -100 -820 100 {lab=range}
N -780 -130 -780 -260 {lab=vdd}
N -780 -100 -760 -100 {lab=vdd}
N -760 -100 -760 -260 {lab=vdd}
N -780 130 -780 400 {lab=vss}
N -780 100 -760 100 {lab=vss}
N -760 100 -760 400 {lab=vss}
N -780 -70 -780 70 {lab=range_b}
N -780 0 -740 0 {lab=range_b}
N -540 0 -460 0 {lab=en}
N -460 -100 -460 100 {lab=en}
N -420 -130 -420 -260 {lab=vdd}
N -420 -100 -400 -100 {lab=vdd}
N -400 -100 -400 -260 {lab=vdd}
N -420 130 -420 400 {lab=vss}
N -420 100 -400 100 {lab=vss}
N -400 100 -400 400 {lab=vss}
N -420 -70 -420 70 {lab=en_b}
N -420 0 -380 0 {lab=en_b}
N -280 -130 -280 -260 {lab=vdd}
N -280 -100 -260 -100 {lab=vdd}
N -260 -100 -260 -260 {lab=vdd}
N -280 -70 -280 -40 {lab=load_p}
N -280 -40 -140 -40 {lab=load_p}
N -140 -130 -140 -260 {lab=vdd}
N -140 -100 -160 -100 {lab=vdd}
N -160 -100 -160 -260 {lab=vdd}
N -100 -100 -100 -40 {lab=load_p}
N -100 -40 -140 -40 {lab=load_p}
N -140 -70 -140 70 {lab=load_p}
N 140 -130 140 -260 {lab=vdd}
N 140 -100 160 -100 {lab=vdd}
N 160 -100 160 -260 {lab=vdd}
N 100 -100 100 -40 {lab=load_n}
N 100 -40 140 -40 {lab=load_n}
N 140 -70 140 70 {lab=load_n}
N 280 -130 280 -260 {lab=vdd}
N 280 -100 260 -100 {lab=vdd}
N 260 -100 260 -260 {lab=vdd}
N 280 -70 280 -40 {lab=load_n}
N 140 -40 440 -40 {lab=load_n}
N -260 100 -180 100 {lab=vtune_p}
N 260 100 180 100 {lab=vtune_n}
N -140 130 -140 270 {lab=source_p}
N 140 130 140 270 {lab=source_n}
N -140 200 -120 200 {lab=source_p}
N -60 200 -30 200 {lab=middle_p}
N 30 200 60 200 {lab=middle_n}
N 120 200 140 200 {lab=source_n}
N -100 300 100 300 {lab=vbtail}
N 0 300 0 350 {lab=vbtail}
N -140 330 -140 400 {lab=vss}
N -140 300 -160 300 {lab=vss}
N -160 300 -160 400 {lab=vss}
N 140 330 140 400 {lab=vss}
N 140 300 160 300 {lab=vss}
N 160 300 160 400 {lab=vss}
N 540 -210 540 -260 {lab=vdd}
N 540 -180 560 -180 {lab=vdd}
N 560 -180 560 -260 {lab=vdd}
N 680 -210 680 -260 {lab=vdd}
N 680 -180 700 -180 {lab=vdd}
N 700 -180 700 -260 {lab=vdd}
N 680 -150 680 -110 {lab=sink_high}
N 540 -150 540 170 {lab=sink}
N 680 -50 680 0 {lab=sink}
N 540 0 680 0 {lab=sink}
N 500 200 500 140 {lab=sink}
N 500 140 540 140 {lab=sink}
N 540 140 780 140 {lab=sink}
N 780 140 780 200 {lab=sink}
N 540 230 540 400 {lab=vss}
N 540 200 560 200 {lab=vss}
N 560 200 560 400 {lab=vss}
N 820 -210 820 -260 {lab=vdd}
N 820 -180 840 -180 {lab=vdd}
N 840 -180 840 -260 {lab=vdd}
N 960 -210 960 -260 {lab=vdd}
N 960 -180 980 -180 {lab=vdd}
N 980 -180 980 -260 {lab=vdd}
N 960 -150 960 -110 {lab=vbt_high}
N 820 -150 820 170 {lab=vbt}
N 960 -50 960 170 {lab=vbt}
N 820 0 960 0 {lab=vbt}
N 920 200 920 140 {lab=vbt}
N 920 140 960 140 {lab=vbt}
N 960 100 1160 100 {lab=vbt}
N 1080 100 1080 170 {lab=vbt}
N 820 230 820 400 {lab=vss}
N 820 200 840 200 {lab=vss}
N 840 200 840 400 {lab=vss}
N 960 230 960 400 {lab=vss}
N 960 200 980 200 {lab=vss}
N 980 200 980 400 {lab=vss}
N 1080 230 1080 400 {lab=vss}
N 1080 200 1100 200 {lab=vss}
N 1100 200 1100 400 {lab=vss}
C {iopin.sym} -900 -260 0 1 {name=p7 lab=vdd}
C {iopin.sym} -900 400 0 1 {name=p8 lab=vss}
C {ipin.sym} -900 0 0 0 {name=p5 lab=range}
C {ipin.sym} -540 0 0 0 {name=p4 lab=en}
C {ipin.sym} -260 100 0 0 {name=p1 lab=vtune_p}
C {ipin.sym} 260 100 2 0 {name=p2 lab=vtune_n}
C {ipin.sym} 0 350 3 0 {name=p3 lab=vbtail}
C {opin.sym} 1160 100 0 0 {name=p6 lab=vbt}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 0 0 1 {name=l1 lab=range_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 100 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 0 0 1 {name=l2 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=l3 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -100 0 1 {name=M5 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -100 0 0 {name=M6 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 1 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=en}
C {lab_pin.sym} 440 -40 0 1 {name=l5 lab=load_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 100 0 0 {name=M1 l=4u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 100 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 100 0 1 {name=M2 l=4u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 100 0 0 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} -90 200 3 0 {name=R1 value=3.95k w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 200 3 0 {name=R2 value=14.3k w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 90 200 3 0 {name=R3 value=3.95k w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 300 0 1 {name=M3 l=1u w=6.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 300 0 0 {name=M4 l=1u w=6.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -180 0 0 {name=M8 l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=l8 lab=load_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -180 0 0 {name=M13 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -180 0 0 {name=l9 lab=load_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -80 0 0 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -80 0 0 {name=l10 lab=range_b}
C {lab_pin.sym} 680 -80 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M9 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=M7 l=2u w=112u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -180 0 0 {name=l12 lab=load_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -180 0 0 {name=M12 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l13 lab=load_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -80 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -80 0 0 {name=l14 lab=range_b}
C {lab_pin.sym} 960 -80 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M10 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 200 0 0 {name=M11 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 200 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} -100 -40 0 1 {name=l17 lab=load_p}
