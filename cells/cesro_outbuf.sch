v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_output.py; edit that script, not this file.} 0 -620 0 0 0.3 0.3 {}
T {Output buffer} 0 -560 0 0 0.5 0.5 {}
G {}
K {}
V {}
S {}
E {}
T {First stage} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {fanout of about 3 into the last stage} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=M2 l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 -130 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {long for matching, it times the rising edge of y} 110 -150 0 0 0.15 0.15 {}
T {Last stage} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 -300 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 540 -270 0 1 {name=l11 lab=y}
C {lab_pin.sym} 540 -300 0 1 {name=l12 lab=vdd}
T {about 100 ps edges into 50 fF at ss_cold} 630 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -130 0 0 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -160 0 1 {name=l13 lab=y}
C {lab_pin.sym} 500 -130 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 540 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 -130 0 1 {name=l16 lab=vss}
T {about 100 ps edges into 50 fF at ss_cold} 630 -150 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=a}
C {opin.sym} -500 -280 0 0 {name=p2 lab=y}
C {iopin.sym} -500 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=vss}
