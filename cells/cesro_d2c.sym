v {xschem version=3.4.8RC file_version=1.3}
T {Differential to CMOS converter} -80 -125 0 0 0.15 0.15 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=outp dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=outn dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=en dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=en_d dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
T {inp} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {inn} -75 -16 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {outp} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {outn} 75 -16 0 1 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {en} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {en_d} -75 24 0 0 0.15 0.15 {}
L 4 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
T {vss} 5 46 0 0 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
