v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -160 -240 0 0 0.5 0.5 {}
T {First stage} -40 -180 0 0 0.3 0.3 {}
T {Last stage} 160 -180 0 0 0.3 0.3 {}
T {M1: fanout of about 3 into the last stage
M2: long for matching, it times
the rising edge of y} -160 150 0 0 0.2 0.2 {}
T {M3, M4: about 100 ps edges
into 50 fF at ss_cold} 160 150 0 0 0.2 0.2 {}
N -160 -120 250 -120 {lab=vdd}
N -160 120 250 120 {lab=vss}
N -100 0 -20 0 {lab=a}
N -20 -60 -20 60 {lab=a}
N 20 -90 20 -120 {lab=vdd}
N 20 -60 50 -60 {lab=vdd}
N 50 -60 50 -120 {lab=vdd}
N 20 90 20 120 {lab=vss}
N 20 60 50 60 {lab=vss}
N 50 60 50 120 {lab=vss}
N 20 -30 20 30 {lab=mid}
N 20 0 180 0 {lab=mid}
N 180 -60 180 60 {lab=mid}
N 220 -90 220 -120 {lab=vdd}
N 220 -60 250 -60 {lab=vdd}
N 250 -60 250 -120 {lab=vdd}
N 220 90 220 120 {lab=vss}
N 220 60 250 60 {lab=vss}
N 250 60 250 120 {lab=vss}
N 220 -30 220 30 {lab=y}
N 220 0 320 0 {lab=y}
C {iopin.sym} -160 -120 0 1 {name=p3 lab=vdd}
C {iopin.sym} -160 120 0 1 {name=p4 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p1 lab=a}
C {opin.sym} 320 0 0 0 {name=p2 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
