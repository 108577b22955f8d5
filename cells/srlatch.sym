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
B 5 -62.5 -12.5 -57.5 -7.5 {name=s dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=r dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=q dir=out}
B 5 57.5 7.5 62.5 12.5 {name=qb dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -30 -42 0 0 0.25 0.25 {}
T {@name} -55 55 0 0 0.2 0.2 {}
T {s} -55 -15 0 0 0.15 0.15 {}
T {r} -55 5 0 0 0.15 0.15 {}
T {q} 49 -15 0 0 0.15 0.15 {}
T {qb} 43 5 0 0 0.15 0.15 {}
