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
L 4 -60 10 -45 20 {}
L 4 -45 20 -60 30 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=clk dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=q dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -25 -10 0 0 0.25 0.25 {}
T {@name} -55 55 0 0 0.2 0.2 {}
T {d} -55 -27 0 0 0.15 0.15 {}
T {clk} -40 13 0 0 0.15 0.15 {}
T {q} 45 -27 0 0 0.15 0.15 {}
