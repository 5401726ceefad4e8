v {xschem version=3.4.8RC file_version=1.3}
T {Output buffer} -80 -95 0 0 0.15 0.15 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=a dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {a} -75 -6 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {y} 75 -6 0 1 0.15 0.15 {}
L 4 0 -50 0 -30 {}
T {vdd} 5 -28 0 0 0.15 0.15 {}
L 4 0 30 0 50 {}
T {vss} 5 16 0 0 0.15 0.15 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} 85 -50 0 0 0.2 0.2 {}
