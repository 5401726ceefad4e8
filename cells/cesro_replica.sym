v {xschem version=3.4.8RC file_version=1.3}
T {Replica bias} -80 -185 0 0 0.15 0.15 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vref dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=vbp dir=out}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vbpr dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=bus dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbt dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=g1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=g2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=g4 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=fast dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=fast_b dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=track dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=vbtail dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 -100 -90 -80 -90 {}
T {vref} -75 -96 0 0 0.15 0.15 {}
L 4 80 -90 100 -90 {}
T {vbp} 75 -96 0 1 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
T {vbpr} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
T {bus} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {vbt} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {g1} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {g2} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {g4} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
T {fast} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
T {fast_b} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
T {track} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
T {vbtail} -75 104 0 0 0.15 0.15 {}
L 4 0 -140 0 -120 {}
T {vdd} 5 -118 0 0 0.15 0.15 {}
L 4 0 120 0 140 {}
T {vss} 5 106 0 0 0.15 0.15 {}
T {@symname} -40 -160 0 0 0.2 0.2 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
