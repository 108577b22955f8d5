term testbench: reference ripple and offset on PRBS7, then the held reference

.include $ROOT/spice/frontend.sp

* the PRBS runs (phase 1) and the hold run (phase 2) are separate circuits, so that the 1 us hold
* does not carry the PRBS breakpoints
.param phase = 1

* supplies and bias stand-in: 20 uA reference into a two-fin diode, 10 uA per fin
vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vlow low 0 0
iref vdd nbias 20u
nref nbias nbias vss vss nmos_slvt l=20n nfin=2 m=1

.if (phase == 1)

* PRBS7 at 16 Gb/s behind txres, from the mid level (scripts/prbs_pwl.py vtx16 tx16 0 16)
vtx16 tx16 0 pwl(
+ 0 {vdd - txswing}
+ {txedge / 2} {vdd}
+ 6.25e-11 {vdd}
+ {6.25e-11 + txedge} {vdd - 2 * txswing}
+ 1.25e-10 {vdd - 2 * txswing}
+ {1.25e-10 + txedge} {vdd - 2 * txswing}
+ 1.875e-10 {vdd - 2 * txswing}
+ {1.875e-10 + txedge} {vdd - 2 * txswing}
+ 2.5e-10 {vdd - 2 * txswing}
+ {2.5e-10 + txedge} {vdd - 2 * txswing}
+ 3.125e-10 {vdd - 2 * txswing}
+ {3.125e-10 + txedge} {vdd - 2 * txswing}
+ 3.75e-10 {vdd - 2 * txswing}
+ {3.75e-10 + txedge} {vdd - 2 * txswing}
+ 4.375e-10 {vdd - 2 * txswing}
+ {4.375e-10 + txedge} {vdd}
+ 5e-10 {vdd}
+ {5e-10 + txedge} {vdd - 2 * txswing}
+ 5.625e-10 {vdd - 2 * txswing}
+ {5.625e-10 + txedge} {vdd - 2 * txswing}
+ 6.25e-10 {vdd - 2 * txswing}
+ {6.25e-10 + txedge} {vdd - 2 * txswing}
+ 6.875e-10 {vdd - 2 * txswing}
+ {6.875e-10 + txedge} {vdd - 2 * txswing}
+ 7.5e-10 {vdd - 2 * txswing}
+ {7.5e-10 + txedge} {vdd - 2 * txswing}
+ 8.125e-10 {vdd - 2 * txswing}
+ {8.125e-10 + txedge} {vdd}
+ 8.75e-10 {vdd}
+ {8.75e-10 + txedge} {vdd}
+ 9.375e-10 {vdd}
+ {9.375e-10 + txedge} {vdd - 2 * txswing}
+ 1e-09 {vdd - 2 * txswing}
+ {1e-09 + txedge} {vdd - 2 * txswing}
+ 1.0625e-09 {vdd - 2 * txswing}
+ {1.0625e-09 + txedge} {vdd - 2 * txswing}
+ 1.125e-09 {vdd - 2 * txswing}
+ {1.125e-09 + txedge} {vdd - 2 * txswing}
+ 1.1875e-09 {vdd - 2 * txswing}
+ {1.1875e-09 + txedge} {vdd}
+ 1.25e-09 {vdd}
+ {1.25e-09 + txedge} {vdd - 2 * txswing}
+ 1.3125e-09 {vdd - 2 * txswing}
+ {1.3125e-09 + txedge} {vdd}
+ 1.375e-09 {vdd}
+ {1.375e-09 + txedge} {vdd - 2 * txswing}
+ 1.4375e-09 {vdd - 2 * txswing}
+ {1.4375e-09 + txedge} {vdd - 2 * txswing}
+ 1.5e-09 {vdd - 2 * txswing}
+ {1.5e-09 + txedge} {vdd - 2 * txswing}
+ 1.5625e-09 {vdd - 2 * txswing}
+ {1.5625e-09 + txedge} {vdd}
+ 1.625e-09 {vdd}
+ {1.625e-09 + txedge} {vdd}
+ 1.6875e-09 {vdd}
+ {1.6875e-09 + txedge} {vdd}
+ 1.75e-09 {vdd}
+ {1.75e-09 + txedge} {vdd}
+ 1.8125e-09 {vdd}
+ {1.8125e-09 + txedge} {vdd - 2 * txswing}
+ 1.875e-09 {vdd - 2 * txswing}
+ {1.875e-09 + txedge} {vdd - 2 * txswing}
+ 1.9375e-09 {vdd - 2 * txswing}
+ {1.9375e-09 + txedge} {vdd}
+ 2e-09 {vdd}
+ {2e-09 + txedge} {vdd - 2 * txswing}
+ 2.0625e-09 {vdd - 2 * txswing}
+ {2.0625e-09 + txedge} {vdd - 2 * txswing}
+ 2.125e-09 {vdd - 2 * txswing}
+ {2.125e-09 + txedge} {vdd - 2 * txswing}
+ 2.1875e-09 {vdd - 2 * txswing}
+ {2.1875e-09 + txedge} {vdd}
+ 2.25e-09 {vdd}
+ {2.25e-09 + txedge} {vdd - 2 * txswing}
+ 2.3125e-09 {vdd - 2 * txswing}
+ {2.3125e-09 + txedge} {vdd}
+ 2.375e-09 {vdd}
+ {2.375e-09 + txedge} {vdd}
+ 2.4375e-09 {vdd}
+ {2.4375e-09 + txedge} {vdd - 2 * txswing}
+ 2.5e-09 {vdd - 2 * txswing}
+ {2.5e-09 + txedge} {vdd - 2 * txswing}
+ 2.5625e-09 {vdd - 2 * txswing}
+ {2.5625e-09 + txedge} {vdd}
+ 2.625e-09 {vdd}
+ {2.625e-09 + txedge} {vdd}
+ 2.6875e-09 {vdd}
+ {2.6875e-09 + txedge} {vdd}
+ 2.75e-09 {vdd}
+ {2.75e-09 + txedge} {vdd - 2 * txswing}
+ 2.8125e-09 {vdd - 2 * txswing}
+ {2.8125e-09 + txedge} {vdd}
+ 2.875e-09 {vdd}
+ {2.875e-09 + txedge} {vdd - 2 * txswing}
+ 2.9375e-09 {vdd - 2 * txswing}
+ {2.9375e-09 + txedge} {vdd}
+ 3e-09 {vdd}
+ {3e-09 + txedge} {vdd - 2 * txswing}
+ 3.0625e-09 {vdd - 2 * txswing}
+ {3.0625e-09 + txedge} {vdd - 2 * txswing}
+ 3.125e-09 {vdd - 2 * txswing}
+ {3.125e-09 + txedge} {vdd}
+ 3.1875e-09 {vdd}
+ {3.1875e-09 + txedge} {vdd}
+ 3.25e-09 {vdd}
+ {3.25e-09 + txedge} {vdd}
+ 3.3125e-09 {vdd}
+ {3.3125e-09 + txedge} {vdd}
+ 3.375e-09 {vdd}
+ {3.375e-09 + txedge} {vdd}
+ 3.4375e-09 {vdd}
+ {3.4375e-09 + txedge} {vdd - 2 * txswing}
+ 3.5e-09 {vdd - 2 * txswing}
+ {3.5e-09 + txedge} {vdd}
+ 3.5625e-09 {vdd}
+ {3.5625e-09 + txedge} {vdd - 2 * txswing}
+ 3.625e-09 {vdd - 2 * txswing}
+ {3.625e-09 + txedge} {vdd - 2 * txswing}
+ 3.6875e-09 {vdd - 2 * txswing}
+ {3.6875e-09 + txedge} {vdd - 2 * txswing}
+ 3.75e-09 {vdd - 2 * txswing}
+ {3.75e-09 + txedge} {vdd - 2 * txswing}
+ 3.8125e-09 {vdd - 2 * txswing}
+ {3.8125e-09 + txedge} {vdd}
+ 3.875e-09 {vdd}
+ {3.875e-09 + txedge} {vdd}
+ 3.9375e-09 {vdd}
+ {3.9375e-09 + txedge} {vdd}
+ 4e-09 {vdd}
+ {4e-09 + txedge} {vdd - 2 * txswing}
+ 4.0625e-09 {vdd - 2 * txswing}
+ {4.0625e-09 + txedge} {vdd - 2 * txswing}
+ 4.125e-09 {vdd - 2 * txswing}
+ {4.125e-09 + txedge} {vdd - 2 * txswing}
+ 4.1875e-09 {vdd - 2 * txswing}
+ {4.1875e-09 + txedge} {vdd}
+ 4.25e-09 {vdd}
+ {4.25e-09 + txedge} {vdd - 2 * txswing}
+ 4.3125e-09 {vdd - 2 * txswing}
+ {4.3125e-09 + txedge} {vdd - 2 * txswing}
+ 4.375e-09 {vdd - 2 * txswing}
+ {4.375e-09 + txedge} {vdd}
+ 4.4375e-09 {vdd}
+ {4.4375e-09 + txedge} {vdd - 2 * txswing}
+ 4.5e-09 {vdd - 2 * txswing}
+ {4.5e-09 + txedge} {vdd - 2 * txswing}
+ 4.5625e-09 {vdd - 2 * txswing}
+ {4.5625e-09 + txedge} {vdd}
+ 4.625e-09 {vdd}
+ {4.625e-09 + txedge} {vdd}
+ 4.6875e-09 {vdd}
+ {4.6875e-09 + txedge} {vdd - 2 * txswing}
+ 4.75e-09 {vdd - 2 * txswing}
+ {4.75e-09 + txedge} {vdd}
+ 4.8125e-09 {vdd}
+ {4.8125e-09 + txedge} {vdd}
+ 4.875e-09 {vdd}
+ {4.875e-09 + txedge} {vdd - 2 * txswing}
+ 4.9375e-09 {vdd - 2 * txswing}
+ {4.9375e-09 + txedge} {vdd}
+ 5e-09 {vdd}
+ {5e-09 + txedge} {vdd - 2 * txswing}
+ 5.0625e-09 {vdd - 2 * txswing}
+ {5.0625e-09 + txedge} {vdd}
+ 5.125e-09 {vdd}
+ {5.125e-09 + txedge} {vdd}
+ 5.1875e-09 {vdd}
+ {5.1875e-09 + txedge} {vdd - 2 * txswing}
+ 5.25e-09 {vdd - 2 * txswing}
+ {5.25e-09 + txedge} {vdd}
+ 5.3125e-09 {vdd}
+ {5.3125e-09 + txedge} {vdd}
+ 5.375e-09 {vdd}
+ {5.375e-09 + txedge} {vdd}
+ 5.4375e-09 {vdd}
+ {5.4375e-09 + txedge} {vdd}
+ 5.5e-09 {vdd}
+ {5.5e-09 + txedge} {vdd - 2 * txswing}
+ 5.5625e-09 {vdd - 2 * txswing}
+ {5.5625e-09 + txedge} {vdd}
+ 5.625e-09 {vdd}
+ {5.625e-09 + txedge} {vdd}
+ 5.6875e-09 {vdd}
+ {5.6875e-09 + txedge} {vdd - 2 * txswing}
+ 5.75e-09 {vdd - 2 * txswing}
+ {5.75e-09 + txedge} {vdd - 2 * txswing}
+ 5.8125e-09 {vdd - 2 * txswing}
+ {5.8125e-09 + txedge} {vdd - 2 * txswing}
+ 5.875e-09 {vdd - 2 * txswing}
+ {5.875e-09 + txedge} {vdd}
+ 5.9375e-09 {vdd}
+ {5.9375e-09 + txedge} {vdd}
+ 6e-09 {vdd}
+ {6e-09 + txedge} {vdd - 2 * txswing}
+ 6.0625e-09 {vdd - 2 * txswing}
+ {6.0625e-09 + txedge} {vdd}
+ 6.125e-09 {vdd}
+ {6.125e-09 + txedge} {vdd - 2 * txswing}
+ 6.1875e-09 {vdd - 2 * txswing}
+ {6.1875e-09 + txedge} {vdd - 2 * txswing}
+ 6.25e-09 {vdd - 2 * txswing}
+ {6.25e-09 + txedge} {vdd}
+ 6.3125e-09 {vdd}
+ {6.3125e-09 + txedge} {vdd - 2 * txswing}
+ 6.375e-09 {vdd - 2 * txswing}
+ {6.375e-09 + txedge} {vdd}
+ 6.4375e-09 {vdd}
+ {6.4375e-09 + txedge} {vdd}
+ 6.5e-09 {vdd}
+ {6.5e-09 + txedge} {vdd}
+ 6.5625e-09 {vdd}
+ {6.5625e-09 + txedge} {vdd - 2 * txswing}
+ 6.625e-09 {vdd - 2 * txswing}
+ {6.625e-09 + txedge} {vdd}
+ 6.6875e-09 {vdd}
+ {6.6875e-09 + txedge} {vdd}
+ 6.75e-09 {vdd}
+ {6.75e-09 + txedge} {vdd}
+ 6.8125e-09 {vdd}
+ {6.8125e-09 + txedge} {vdd - 2 * txswing}
+ 6.875e-09 {vdd - 2 * txswing}
+ {6.875e-09 + txedge} {vdd - 2 * txswing}
+ 6.9375e-09 {vdd - 2 * txswing}
+ {6.9375e-09 + txedge} {vdd}
+ 7e-09 {vdd}
+ {7e-09 + txedge} {vdd}
+ 7.0625e-09 {vdd}
+ {7.0625e-09 + txedge} {vdd - 2 * txswing}
+ 7.125e-09 {vdd - 2 * txswing}
+ {7.125e-09 + txedge} {vdd - 2 * txswing}
+ 7.1875e-09 {vdd - 2 * txswing}
+ {7.1875e-09 + txedge} {vdd}
+ 7.25e-09 {vdd}
+ {7.25e-09 + txedge} {vdd - 2 * txswing}
+ 7.3125e-09 {vdd - 2 * txswing}
+ {7.3125e-09 + txedge} {vdd}
+ 7.375e-09 {vdd}
+ {7.375e-09 + txedge} {vdd - 2 * txswing}
+ 7.4375e-09 {vdd - 2 * txswing}
+ {7.4375e-09 + txedge} {vdd}
+ 7.5e-09 {vdd}
+ {7.5e-09 + txedge} {vdd - 2 * txswing}
+ 7.5625e-09 {vdd - 2 * txswing}
+ {7.5625e-09 + txedge} {vdd}
+ 7.625e-09 {vdd}
+ {7.625e-09 + txedge} {vdd}
+ 7.6875e-09 {vdd}
+ {7.6875e-09 + txedge} {vdd}
+ 7.75e-09 {vdd}
+ {7.75e-09 + txedge} {vdd}
+ 7.8125e-09 {vdd}
+ {7.8125e-09 + txedge} {vdd}
+ 7.875e-09 {vdd}
+ {7.875e-09 + txedge} {vdd}
+ 7.9375e-09 {vdd}
+ {7.9375e-09 + txedge} {vdd}
+ 8e-09 {vdd}
+ ) r=6.25e-11
rtx16 tx16 pad16 {txres}
cpad16 pad16 vss {padcap}
xfe16 pad16 outp16 outn16 low nbias pd vdd vss frontend

* 25 fF per sdc output stands in for its lpf and two hpf replicas
cl16p outp16 vss {25f * cscale}
cl16n outn16 vss {25f * cscale}

* the same at 8 Gb/s (scripts/prbs_pwl.py vtx8 tx8 0 8)
vtx8 tx8 0 pwl(
+ 0 {vdd - txswing}
+ {txedge / 2} {vdd}
+ 1.25e-10 {vdd}
+ {1.25e-10 + txedge} {vdd - 2 * txswing}
+ 2.5e-10 {vdd - 2 * txswing}
+ {2.5e-10 + txedge} {vdd - 2 * txswing}
+ 3.75e-10 {vdd - 2 * txswing}
+ {3.75e-10 + txedge} {vdd - 2 * txswing}
+ 5e-10 {vdd - 2 * txswing}
+ {5e-10 + txedge} {vdd - 2 * txswing}
+ 6.25e-10 {vdd - 2 * txswing}
+ {6.25e-10 + txedge} {vdd - 2 * txswing}
+ 7.5e-10 {vdd - 2 * txswing}
+ {7.5e-10 + txedge} {vdd - 2 * txswing}
+ 8.75e-10 {vdd - 2 * txswing}
+ {8.75e-10 + txedge} {vdd}
+ 1e-09 {vdd}
+ {1e-09 + txedge} {vdd - 2 * txswing}
+ 1.125e-09 {vdd - 2 * txswing}
+ {1.125e-09 + txedge} {vdd - 2 * txswing}
+ 1.25e-09 {vdd - 2 * txswing}
+ {1.25e-09 + txedge} {vdd - 2 * txswing}
+ 1.375e-09 {vdd - 2 * txswing}
+ {1.375e-09 + txedge} {vdd - 2 * txswing}
+ 1.5e-09 {vdd - 2 * txswing}
+ {1.5e-09 + txedge} {vdd - 2 * txswing}
+ 1.625e-09 {vdd - 2 * txswing}
+ {1.625e-09 + txedge} {vdd}
+ 1.75e-09 {vdd}
+ {1.75e-09 + txedge} {vdd}
+ 1.875e-09 {vdd}
+ {1.875e-09 + txedge} {vdd - 2 * txswing}
+ 2e-09 {vdd - 2 * txswing}
+ {2e-09 + txedge} {vdd - 2 * txswing}
+ 2.125e-09 {vdd - 2 * txswing}
+ {2.125e-09 + txedge} {vdd - 2 * txswing}
+ 2.25e-09 {vdd - 2 * txswing}
+ {2.25e-09 + txedge} {vdd - 2 * txswing}
+ 2.375e-09 {vdd - 2 * txswing}
+ {2.375e-09 + txedge} {vdd}
+ 2.5e-09 {vdd}
+ {2.5e-09 + txedge} {vdd - 2 * txswing}
+ 2.625e-09 {vdd - 2 * txswing}
+ {2.625e-09 + txedge} {vdd}
+ 2.75e-09 {vdd}
+ {2.75e-09 + txedge} {vdd - 2 * txswing}
+ 2.875e-09 {vdd - 2 * txswing}
+ {2.875e-09 + txedge} {vdd - 2 * txswing}
+ 3e-09 {vdd - 2 * txswing}
+ {3e-09 + txedge} {vdd - 2 * txswing}
+ 3.125e-09 {vdd - 2 * txswing}
+ {3.125e-09 + txedge} {vdd}
+ 3.25e-09 {vdd}
+ {3.25e-09 + txedge} {vdd}
+ 3.375e-09 {vdd}
+ {3.375e-09 + txedge} {vdd}
+ 3.5e-09 {vdd}
+ {3.5e-09 + txedge} {vdd}
+ 3.625e-09 {vdd}
+ {3.625e-09 + txedge} {vdd - 2 * txswing}
+ 3.75e-09 {vdd - 2 * txswing}
+ {3.75e-09 + txedge} {vdd - 2 * txswing}
+ 3.875e-09 {vdd - 2 * txswing}
+ {3.875e-09 + txedge} {vdd}
+ 4e-09 {vdd}
+ {4e-09 + txedge} {vdd - 2 * txswing}
+ 4.125e-09 {vdd - 2 * txswing}
+ {4.125e-09 + txedge} {vdd - 2 * txswing}
+ 4.25e-09 {vdd - 2 * txswing}
+ {4.25e-09 + txedge} {vdd - 2 * txswing}
+ 4.375e-09 {vdd - 2 * txswing}
+ {4.375e-09 + txedge} {vdd}
+ 4.5e-09 {vdd}
+ {4.5e-09 + txedge} {vdd - 2 * txswing}
+ 4.625e-09 {vdd - 2 * txswing}
+ {4.625e-09 + txedge} {vdd}
+ 4.75e-09 {vdd}
+ {4.75e-09 + txedge} {vdd}
+ 4.875e-09 {vdd}
+ {4.875e-09 + txedge} {vdd - 2 * txswing}
+ 5e-09 {vdd - 2 * txswing}
+ {5e-09 + txedge} {vdd - 2 * txswing}
+ 5.125e-09 {vdd - 2 * txswing}
+ {5.125e-09 + txedge} {vdd}
+ 5.25e-09 {vdd}
+ {5.25e-09 + txedge} {vdd}
+ 5.375e-09 {vdd}
+ {5.375e-09 + txedge} {vdd}
+ 5.5e-09 {vdd}
+ {5.5e-09 + txedge} {vdd - 2 * txswing}
+ 5.625e-09 {vdd - 2 * txswing}
+ {5.625e-09 + txedge} {vdd}
+ 5.75e-09 {vdd}
+ {5.75e-09 + txedge} {vdd - 2 * txswing}
+ 5.875e-09 {vdd - 2 * txswing}
+ {5.875e-09 + txedge} {vdd}
+ 6e-09 {vdd}
+ {6e-09 + txedge} {vdd - 2 * txswing}
+ 6.125e-09 {vdd - 2 * txswing}
+ {6.125e-09 + txedge} {vdd - 2 * txswing}
+ 6.25e-09 {vdd - 2 * txswing}
+ {6.25e-09 + txedge} {vdd}
+ 6.375e-09 {vdd}
+ {6.375e-09 + txedge} {vdd}
+ 6.5e-09 {vdd}
+ {6.5e-09 + txedge} {vdd}
+ 6.625e-09 {vdd}
+ {6.625e-09 + txedge} {vdd}
+ 6.75e-09 {vdd}
+ {6.75e-09 + txedge} {vdd}
+ 6.875e-09 {vdd}
+ {6.875e-09 + txedge} {vdd - 2 * txswing}
+ 7e-09 {vdd - 2 * txswing}
+ {7e-09 + txedge} {vdd}
+ 7.125e-09 {vdd}
+ {7.125e-09 + txedge} {vdd - 2 * txswing}
+ 7.25e-09 {vdd - 2 * txswing}
+ {7.25e-09 + txedge} {vdd - 2 * txswing}
+ 7.375e-09 {vdd - 2 * txswing}
+ {7.375e-09 + txedge} {vdd - 2 * txswing}
+ 7.5e-09 {vdd - 2 * txswing}
+ {7.5e-09 + txedge} {vdd - 2 * txswing}
+ 7.625e-09 {vdd - 2 * txswing}
+ {7.625e-09 + txedge} {vdd}
+ 7.75e-09 {vdd}
+ {7.75e-09 + txedge} {vdd}
+ 7.875e-09 {vdd}
+ {7.875e-09 + txedge} {vdd}
+ 8e-09 {vdd}
+ {8e-09 + txedge} {vdd - 2 * txswing}
+ 8.125e-09 {vdd - 2 * txswing}
+ {8.125e-09 + txedge} {vdd - 2 * txswing}
+ 8.25e-09 {vdd - 2 * txswing}
+ {8.25e-09 + txedge} {vdd - 2 * txswing}
+ 8.375e-09 {vdd - 2 * txswing}
+ {8.375e-09 + txedge} {vdd}
+ 8.5e-09 {vdd}
+ {8.5e-09 + txedge} {vdd - 2 * txswing}
+ 8.625e-09 {vdd - 2 * txswing}
+ {8.625e-09 + txedge} {vdd - 2 * txswing}
+ 8.75e-09 {vdd - 2 * txswing}
+ {8.75e-09 + txedge} {vdd}
+ 8.875e-09 {vdd}
+ {8.875e-09 + txedge} {vdd - 2 * txswing}
+ 9e-09 {vdd - 2 * txswing}
+ {9e-09 + txedge} {vdd - 2 * txswing}
+ 9.125e-09 {vdd - 2 * txswing}
+ {9.125e-09 + txedge} {vdd}
+ 9.25e-09 {vdd}
+ {9.25e-09 + txedge} {vdd}
+ 9.375e-09 {vdd}
+ {9.375e-09 + txedge} {vdd - 2 * txswing}
+ 9.5e-09 {vdd - 2 * txswing}
+ {9.5e-09 + txedge} {vdd}
+ 9.625e-09 {vdd}
+ {9.625e-09 + txedge} {vdd}
+ 9.75e-09 {vdd}
+ {9.75e-09 + txedge} {vdd - 2 * txswing}
+ 9.875e-09 {vdd - 2 * txswing}
+ {9.875e-09 + txedge} {vdd}
+ 1e-08 {vdd}
+ {1e-08 + txedge} {vdd - 2 * txswing}
+ 1.0125e-08 {vdd - 2 * txswing}
+ {1.0125e-08 + txedge} {vdd}
+ 1.025e-08 {vdd}
+ {1.025e-08 + txedge} {vdd}
+ 1.0375e-08 {vdd}
+ {1.0375e-08 + txedge} {vdd - 2 * txswing}
+ 1.05e-08 {vdd - 2 * txswing}
+ {1.05e-08 + txedge} {vdd}
+ 1.0625e-08 {vdd}
+ {1.0625e-08 + txedge} {vdd}
+ 1.075e-08 {vdd}
+ {1.075e-08 + txedge} {vdd}
+ 1.0875e-08 {vdd}
+ {1.0875e-08 + txedge} {vdd}
+ 1.1e-08 {vdd}
+ {1.1e-08 + txedge} {vdd - 2 * txswing}
+ 1.1125e-08 {vdd - 2 * txswing}
+ {1.1125e-08 + txedge} {vdd}
+ 1.125e-08 {vdd}
+ {1.125e-08 + txedge} {vdd}
+ 1.1375e-08 {vdd}
+ {1.1375e-08 + txedge} {vdd - 2 * txswing}
+ 1.15e-08 {vdd - 2 * txswing}
+ {1.15e-08 + txedge} {vdd - 2 * txswing}
+ 1.1625e-08 {vdd - 2 * txswing}
+ {1.1625e-08 + txedge} {vdd - 2 * txswing}
+ 1.175e-08 {vdd - 2 * txswing}
+ {1.175e-08 + txedge} {vdd}
+ 1.1875e-08 {vdd}
+ {1.1875e-08 + txedge} {vdd}
+ 1.2e-08 {vdd}
+ {1.2e-08 + txedge} {vdd - 2 * txswing}
+ 1.2125e-08 {vdd - 2 * txswing}
+ {1.2125e-08 + txedge} {vdd}
+ 1.225e-08 {vdd}
+ {1.225e-08 + txedge} {vdd - 2 * txswing}
+ 1.2375e-08 {vdd - 2 * txswing}
+ {1.2375e-08 + txedge} {vdd - 2 * txswing}
+ 1.25e-08 {vdd - 2 * txswing}
+ {1.25e-08 + txedge} {vdd}
+ 1.2625e-08 {vdd}
+ {1.2625e-08 + txedge} {vdd - 2 * txswing}
+ 1.275e-08 {vdd - 2 * txswing}
+ {1.275e-08 + txedge} {vdd}
+ 1.2875e-08 {vdd}
+ {1.2875e-08 + txedge} {vdd}
+ 1.3e-08 {vdd}
+ {1.3e-08 + txedge} {vdd}
+ 1.3125e-08 {vdd}
+ {1.3125e-08 + txedge} {vdd - 2 * txswing}
+ 1.325e-08 {vdd - 2 * txswing}
+ {1.325e-08 + txedge} {vdd}
+ 1.3375e-08 {vdd}
+ {1.3375e-08 + txedge} {vdd}
+ 1.35e-08 {vdd}
+ {1.35e-08 + txedge} {vdd}
+ 1.3625e-08 {vdd}
+ {1.3625e-08 + txedge} {vdd - 2 * txswing}
+ 1.375e-08 {vdd - 2 * txswing}
+ {1.375e-08 + txedge} {vdd - 2 * txswing}
+ 1.3875e-08 {vdd - 2 * txswing}
+ {1.3875e-08 + txedge} {vdd}
+ 1.4e-08 {vdd}
+ {1.4e-08 + txedge} {vdd}
+ 1.4125e-08 {vdd}
+ {1.4125e-08 + txedge} {vdd - 2 * txswing}
+ 1.425e-08 {vdd - 2 * txswing}
+ {1.425e-08 + txedge} {vdd - 2 * txswing}
+ 1.4375e-08 {vdd - 2 * txswing}
+ {1.4375e-08 + txedge} {vdd}
+ 1.45e-08 {vdd}
+ {1.45e-08 + txedge} {vdd - 2 * txswing}
+ 1.4625e-08 {vdd - 2 * txswing}
+ {1.4625e-08 + txedge} {vdd}
+ 1.475e-08 {vdd}
+ {1.475e-08 + txedge} {vdd - 2 * txswing}
+ 1.4875e-08 {vdd - 2 * txswing}
+ {1.4875e-08 + txedge} {vdd}
+ 1.5e-08 {vdd}
+ {1.5e-08 + txedge} {vdd - 2 * txswing}
+ 1.5125e-08 {vdd - 2 * txswing}
+ {1.5125e-08 + txedge} {vdd}
+ 1.525e-08 {vdd}
+ {1.525e-08 + txedge} {vdd}
+ 1.5375e-08 {vdd}
+ {1.5375e-08 + txedge} {vdd}
+ 1.55e-08 {vdd}
+ {1.55e-08 + txedge} {vdd}
+ 1.5625e-08 {vdd}
+ {1.5625e-08 + txedge} {vdd}
+ 1.575e-08 {vdd}
+ {1.575e-08 + txedge} {vdd}
+ 1.5875e-08 {vdd}
+ {1.5875e-08 + txedge} {vdd}
+ 1.6e-08 {vdd}
+ ) r=1.25e-10
rtx8 tx8 pad8 {txres}
cpad8 pad8 vss {padcap}
xfe8 pad8 outp8 outn8 low nbias pd vdd vss frontend
cl8p outp8 vss {25f * cscale}
cl8n outn8 vss {25f * cscale}

.else

* the line sits at its mean, hold rises at 2 ns and the line parks at vdd at 4 ns
vtxh txh 0 pwl(0 {vdd - txswing} 4n {vdd - txswing} {4n + txedge} {vdd})
vhold hold 0 pwl(0 0 2n 0 2.02n {vdd})
rtxh txh padh {txres}
cpadh padh vss {padcap}
xfeh padh outph outnh hold nbias pd vdd vss frontend
clhp outph vss {25f * cscale}
clhn outnh vss {25f * cscale}

.endif

.control
set noaskquit

* 34 periods at 16 Gb/s and 17 at 8 Gb/s both end at 269.875 ns, over four reference time
* constants at ss. The max step of 5 ps gives the same ripple and offset as 1 ps within 0.04 mV.
let stop = 269.875e-9
tran 1p 269.875n 0 5p
let ended = time[length(time) - 1]

let start16 = stop - 127 * 62.5e-12
let start8 = stop - 127 * 125e-12
let vmax16 = -1
let vmin16 = -1
let vref16 = -1
let tap16 = -1
let vmax8 = -1
let vmin8 = -1
meas tran vmax16 max v(xfe16.vref) from=$&start16 to=$&stop
meas tran vmin16 min v(xfe16.vref) from=$&start16 to=$&stop
meas tran vref16 avg v(xfe16.vref) from=$&start16 to=$&stop
meas tran tap16 avg v(xfe16.tap) from=$&start16 to=$&stop
meas tran vmax8 max v(xfe8.vref) from=$&start8 to=$&stop
meas tran vmin8 min v(xfe8.vref) from=$&start8 to=$&stop
let ok = (ended ge stop * 0.999999) and (vmin16 gt 0) and (tap16 gt 0) and (vmin8 gt 0)
let ripple = 1000 * (vmax16 - vmin16)
let offset = 1000 * (vref16 - tap16)
let ripple8 = 1000 * (vmax8 - vmin8)
if ok
  echo "vref_ripple_mv = $&ripple"
  echo "vref_offset_mv = $&offset"
  echo "vref_ripple_8g_mv = $&ripple8"
end

* held reference: step at hold and park, then drift over 1 us. Nothing switches after 4 ns,
* so the max step is 20 ps.
alterparam phase = 2
reset
tran 1p 1010n 0 20p
let ended = time[length(time) - 1]
let before = -1
let held = -1
let after = -1
meas tran before find v(xfeh.vref) at=1.9e-9
meas tran held find v(xfeh.vref) at=10e-9
meas tran after find v(xfeh.vref) at=1010e-9
let ok = (ended ge 1010e-9 * 0.999999) and (before gt 0) and (held gt 0) and (after gt 0)
let step = 1000 * (held - before)
let drift = 1000 * (after - held)
if ok
  echo "vref_hold_step_mv = $&step"
  echo "vref_drift_mv_per_us = $&drift"
end
.endc

.end
