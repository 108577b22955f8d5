* xtc: crosstalk canceller of lane 2

.subckt xtc vp vn n1p n1n n3p n3n outp outn a2 a1 a0 b2 b1 b0 nbias pbias vcm pd vdd vss unit1=2 unit3=1

* victim path
xlpf vp vn lp ln vss lpf

* neighbour paths
* rshunt keeps r times shunt capacitance of each hpf equal to the lpf's (2.74k with 4.30f);
* the vga input adds 0.13f plus 0.90f per unit, so rshunt follows unit
xhpf1 n1p n1n h1p h1n vcm vss hpf rshunt={2.74k * 4.30f / (4.30f + 0.13f + 0.90f * unit1)}
xhpf3 n3p n3n h3p h3n vcm vss hpf rshunt={2.74k * 4.30f / (4.30f + 0.13f + 0.90f * unit3)}
xvga1 h1p h1n outp outn a2 a1 a0 nbias pd vdd vss vga unit={unit1}
xvga3 h3p h3n outp outn b2 b1 b0 nbias pd vdd vss vga unit={unit3}

* adder, summing nodes tied to its outputs
xadd lp ln outp outn outp outn nbias pbias pd vdd vss adder

.ends xtc
