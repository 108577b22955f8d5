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
B 5 -62.5 -32.5 -57.5 -27.5 {name=in dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=ref dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=outp dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=outn dir=out}
B 5 -62.5 7.5 -57.5 12.5 {name=nbias dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=pd dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -25 -5 0 0 0.25 0.25 {}
T {@name} -55 55 0 0 0.2 0.2 {}
T {in} -55 -37 0 0 0.15 0.15 {}
T {ref} -55 -17 0 0 0.15 0.15 {}
T {nbias} -55 3 0 0 0.15 0.15 {}
T {pd} -55 23 0 0 0.15 0.15 {}
T {outp} 25 -37 0 0 0.15 0.15 {}
T {outn} 25 -17 0 0 0.15 0.15 {}
