v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=inp dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=inn dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=clk dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=trim6 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=trim5 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=trim4 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=trim3 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=trim2 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=trim1 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=trim0 dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=outp dir=out}
B 5 77.5 7.5 82.5 12.5 {name=outn dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -30 -112 0 0 0.25 0.25 {}
T {@name} -75 125 0 0 0.2 0.2 {}
T {inp} -75 -95 0 0 0.15 0.15 {}
T {inn} -75 -75 0 0 0.15 0.15 {}
T {clk} -75 -55 0 0 0.15 0.15 {}
T {trim6} -75 -35 0 0 0.15 0.15 {}
T {trim5} -75 -15 0 0 0.15 0.15 {}
T {trim4} -75 5 0 0 0.15 0.15 {}
T {trim3} -75 25 0 0 0.15 0.15 {}
T {trim2} -75 45 0 0 0.15 0.15 {}
T {trim1} -75 65 0 0 0.15 0.15 {}
T {trim0} -75 85 0 0 0.15 0.15 {}
T {outp} 51 -15 0 0 0.15 0.15 {}
T {outn} 51 5 0 0 0.15 0.15 {}
