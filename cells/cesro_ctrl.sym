v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_bias.py; edit that script, not this file.} -80 -210 0 0 0.1 0.1 {hide=instance}
T {Control logic} -80 -195 0 0 0.15 0.15 {hide=instance}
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
B 5 -102.5 -102.5 -97.5 -97.5 {name=en dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=code0 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=code1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=code2 dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=on0 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=on1 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=on2 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=on4 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=g1 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=g2 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=g4 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=hold dir=out}
B 5 97.5 57.5 102.5 62.5 {name=en_d dir=out}
B 5 97.5 77.5 102.5 82.5 {name=bypass dir=out}
B 5 97.5 97.5 102.5 102.5 {name=plate dir=out}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
L 4 -100 -100 -80 -100 {}
T {en} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
T {code0} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
T {code1} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {code2} -75 -46 0 0 0.15 0.15 {}
L 4 80 -100 100 -100 {}
T {on0} 75 -106 0 1 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {on1} 75 -86 0 1 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {on2} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {on4} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {g1} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {g2} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {g4} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {hold} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {en_d} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {bypass} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
T {plate} 75 94 0 1 0.15 0.15 {}
L 4 0 -150 0 -130 {}
T {vdd} 5 -128 0 0 0.15 0.15 {}
L 4 0 130 0 150 {}
T {vss} 5 116 0 0 0.15 0.15 {}
T {@symname} -40 -170 0 0 0.2 0.2 {}
T {@name} 85 -150 0 0 0.2 0.2 {}
