v {xschem version=3.4.8RC file_version=1.3}
T {Fine tune} -80 -135 0 0 0.15 0.15 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vtune_p dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vtune_n dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbtail dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=range dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vbt dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {vtune_p} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {vtune_n} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {vbtail} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {en} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {range} -75 34 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {vbt} 75 -46 0 1 0.15 0.15 {}
L 4 0 -90 0 -70 {}
T {vdd} 5 -68 0 0 0.15 0.15 {}
L 4 0 70 0 90 {}
T {vss} 5 56 0 0 0.15 0.15 {}
T {@symname} -40 -110 0 0 0.2 0.2 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
