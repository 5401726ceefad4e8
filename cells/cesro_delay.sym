v {xschem version=3.4.8RC file_version=1.3}
T {Delay cell} -80 -195 0 0 0.15 0.15 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inn dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=outp dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=outn dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=bus dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbt dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=on0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=on1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=on2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=on4 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=hold_p dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=hold_n dir=in}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
L 4 -100 -100 -80 -100 {}
T {inp} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
T {inn} -75 -86 0 0 0.15 0.15 {}
L 4 80 -100 100 -100 {}
T {outp} 75 -106 0 1 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {outn} 75 -86 0 1 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
T {vbp} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {bus} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {vbt} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {on0} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {on1} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {on2} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {on4} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {hold_p} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {hold_n} -75 94 0 0 0.15 0.15 {}
L 4 0 -150 0 -130 {}
T {vdd} 5 -128 0 0 0.15 0.15 {}
L 4 0 130 0 150 {}
T {vss} 5 116 0 0 0.15 0.15 {}
T {@symname} -40 -170 0 0 0.2 0.2 {}
T {@name} 85 -150 0 0 0.2 0.2 {}
