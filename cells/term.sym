v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=pad dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=tap dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=vref dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdac dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=refsel dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -25 -10 0 0 0.25 0.25 {}
T {@name} -55 55 0 0 0.2 0.2 {}
T {pad} -55 -37 0 0 0.15 0.15 {}
T {vdac} -55 -7 0 0 0.15 0.15 {}
T {refsel} -55 23 0 0 0.15 0.15 {}
T {tap} 35 -37 0 0 0.15 0.15 {}
T {vref} 30 -7 0 0 0.15 0.15 {}
