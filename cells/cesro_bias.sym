v {xschem version=3.4.8RC file_version=1.3}
T {Typed out by cells/draw_bias.py; edit that script, not this file.} -80 -140 0 0 0.1 0.1 {hide=instance}
T {Bias generator} -80 -125 0 0 0.15 0.15 {hide=instance}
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
B 5 -102.5 -32.5 -97.5 -27.5 {name=iref dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=range dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=bypass dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=plate dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=vbn_raw dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=bus dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vref dir=out}
B 5 97.5 27.5 102.5 32.5 {name=vbtail dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
T {iref} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {range} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {bypass} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {plate} -75 24 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {vbn_raw} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {bus} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
T {vref} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
T {vbtail} 75 24 0 1 0.15 0.15 {}
L 4 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
T {vss} 5 46 0 0 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
