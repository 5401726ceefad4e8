v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_core.py; edit that script, not this file.} -80 -230 0 0 0.1 0.1 {hide=instance}
T {Delay cell} -80 -215 0 0 0.15 0.15 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 80 -150 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -150 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inp dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inn dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=outp dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=outn dir=out}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vbp dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bus dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vbt dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=g1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=g2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=g4 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=g1b dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=g2b dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=g4b dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=hold_p dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=hold_n dir=in}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
L 4 -100 -120 -80 -120 {}
T {inp} -75 -126 0 0 0.15 0.15 {}
L 4 -100 -100 -80 -100 {}
T {inn} -75 -106 0 0 0.15 0.15 {}
L 4 80 -120 100 -120 {}
T {outp} 75 -126 0 1 0.15 0.15 {}
L 4 80 -100 100 -100 {}
T {outn} 75 -106 0 1 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
T {vbp} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
T {bus} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {vbt} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {g1} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {g2} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {g4} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {g1b} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {g2b} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {g4b} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {hold_p} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {hold_n} -75 114 0 0 0.15 0.15 {}
L 4 0 -170 0 -150 {}
T {vdd} 5 -148 0 0 0.15 0.15 {}
L 4 0 150 0 170 {}
T {vss} 5 136 0 0 0.15 0.15 {}
T {@symname} -40 -190 0 0 0.2 0.2 {}
T {@name} 85 -170 0 0 0.2 0.2 {}
