v {xschem version=3.4.8RC file_version=1.3}
T {Control logic} -80 -205 0 0 0.15 0.15 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=en dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=code0 dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=code1 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=code2 dir=in}
B 5 97.5 -112.5 102.5 -107.5 {name=on0 dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=on1 dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=on2 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=on4 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=g1 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=g2 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=g4 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=hold dir=out}
B 5 97.5 47.5 102.5 52.5 {name=en_d dir=out}
B 5 97.5 67.5 102.5 72.5 {name=bypass dir=out}
B 5 97.5 87.5 102.5 92.5 {name=refill dir=out}
B 5 97.5 107.5 102.5 112.5 {name=plate dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 -100 -110 -80 -110 {}
T {en} -75 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
T {code0} -75 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
T {code1} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
T {code2} -75 -56 0 0 0.15 0.15 {}
L 4 80 -110 100 -110 {}
T {on0} 75 -116 0 1 0.15 0.15 {}
L 4 80 -90 100 -90 {}
T {on1} 75 -96 0 1 0.15 0.15 {}
L 4 80 -70 100 -70 {}
T {on2} 75 -76 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
T {on4} 75 -56 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {g1} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {g2} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
T {g4} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
T {hold} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
T {en_d} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
T {bypass} 75 64 0 1 0.15 0.15 {}
L 4 80 90 100 90 {}
T {refill} 75 84 0 1 0.15 0.15 {}
L 4 80 110 100 110 {}
T {plate} 75 104 0 1 0.15 0.15 {}
L 4 0 -160 0 -140 {}
T {vdd} 5 -138 0 0 0.15 0.15 {}
L 4 0 140 0 160 {}
T {vss} 5 126 0 0 0.15 0.15 {}
T {@symname} -40 -180 0 0 0.2 0.2 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
