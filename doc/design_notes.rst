Design notes
============

Each entry is a failure met during design, its cause and the fix. Entries are
grouped by block.

Channel
-------

Ladder too slow for the lane run
   A coupled ladder of 38 sections with Debye branches on every capacitance
   took 27 s for 2 ns of transient. The per-point cost scales with the element
   count (about 5 ms per time point for 8,600 elements). Fix: the bulk delay
   moves to T lines at the lines' own high-frequency impedance, and the
   ladder keeps only about 90 ps with 23 sections and 3,600 elements.

Shortened ladder lost the far-end coupling
   Taking 692 ps out of the lines at a constant impedance left the ladder 25%
   off the exact pulse, because the wideband Debye dielectric (tan delta about
   0.056) spreads the permittivity by 18% across the band and the short
   ladder cannot hold that dispersion. Fix: the branches are fitted to the
   exactly shortened series and shunt terms, Z' = Z - jw tb Zc(w) and
   Y' = Y - jw tb Yc(w), including their frequency dependence, and the mutual
   part of the series term is carried by couplings between the branch
   inductors of each pole.

Mutual resistance of the ground return
   Leaving Wheeler's off-diagonal resistance out of the ladder moved the pulses
   by 4% of the through peak against the full model. The ladder has no element
   for a mutual resistance, so the model keeps only the diagonal, in the
   reference as well.

Hammerstad roughness is not causal
   The internal impedance fit missed the resistance by 25% at 6.5 GHz, because
   the Hammerstad factor multiplies the real and imaginary parts alike. Fix:
   a causal roughness factor, 1 + s/(s + wr), rising to 2 where the skin depth
   reaches the rms height, times sqrt(j w mu0 rho).

Direct through loss near 8 GHz
   With the specified 1W spacing the lines' even and odd modes differ by
   70 ps, so lane 2's own through path shows a 20 dB notch between 6 and
   8 GHz and its direct loss at 8 GHz is 27 dB. The loss of one matched line is
   therefore taken as the share of its launched power that reaches the far
   ends of all four lines, which is the copper and dielectric loss.

Front end
---------

SDC pair in triode when parked
   lvt and slvt input pairs left triode at ss with the gates at vdd, so the
   gain moved by 27% to 73% between the parked and data levels. Fix: an rvt
   pair, whose larger vgs at the same gm/Id keeps its drain-source voltage.

SDC compression over +-150 mV
   Every resistor-loaded pair with a gain of 2 or more compressed by 58% to 82%
   over +-150 mV, because the swing per output equals the load drop of about
   0.2 V and the input sits near vdd. Not fixed; the review table lists it.

Term bench stalled
   A deck with two repeating PRBS sources and a 1 us hold in one run stopped
   with a time step too small at 242 ns. Fix: separate PRBS and hold circuits
   selected by a parameter, with the step capped at 5 ps and 20 ps.

Probe names of port nets
   Probes such as x.xterm.vref returned no vector, because a port net takes the
   parent's name. Fix: probe x.vref.

Canceller
---------

VGA optima near code 0.6 after the pole moved
   With the common pole at 2.5 GHz at tt (lpf 2.74 kohm with 22.2 fF, hpf
   2.5 fF series with 18.5 fF shunt), the VGA gain that cancels each
   neighbour falls about four times, and with the adder's main-path gain of
   0.33 the continuous optimum of both neighbours fell to code 0.6 at every
   corner (scripts/vga_optimum.py on the xtc_residual transfers). Fix: the
   hpf is a capacitive divider, 2.5 fF in series against 23 fF in all, so its
   passband is near 0.11. The optima are then 5.0 and 4.8 at tt, 5.4 and 5.4
   at ss, and 5.3 and 5.2 at ff (lane 1, lane 3), with rounding costs of 0.03
   or less. The shunt capacitor scales with cscale, which keeps the hpf
   within 1.2% of the lpf at every corner. If the adder gain is raised, the
   series capacitor must rise with it.

Adder main-path gain of 1.5 not reached with a linear output
   The adder's gain from the lpf output is 0.33 to 0.36 against 1.5, because
   the PMOS bleed that supplies the VGA current sets the output resistance.
   Three designs were simulated in a working deck with the bias leaf, both
   VGAs at code 7 and the inputs at vdd - 0.15 V, and none is committed.
   Compression is the drop of the incremental gain at +-0.125 V differential
   input against its value at zero.

   1. Degenerated pair on nbias tails, 6 kohm loads, an lvt bleed of 80
      two-fin stacks a side whose gate was set by a search for a 0.47 V
      output common mode in place of a CMFB. Gain 1.13 to 1.28 at tt with
      26% to 28% compression. The tails sat 0.13 to 0.2 V above vss and left
      saturation with the signal, and the bleed entered triode on the rising
      output.
   2. Resistive tails (no tail saturation), 1.5 kohm loads carrying most of
      the current, a 128-fin lvt pair and stacked VGA tails (about half the
      current). Gain 1.43, 1.18 and 1.73 at tt, ss and ff with 1.7%, 4.8%
      and 22% compression. With 1.6 kohm loads and 160 fins it reached 1.68,
      1.34 and 2.09 with 14%, 5.5% and 41%.
   3. The same with an rvt pair and a transistor CMFB (20 kohm sense
      resistors, an NMOS pair steering the current of the bleed's diode, the
      reference taken from vcm). Gain 2.91, 1.56 and 3.13 at tt, ss and ff,
      so the gain row was met, but with 64%, 25% and 70% compression.

   In every run the incremental gain at +-0.125 V stayed between 0.7 and
   1.4 whatever the gain at zero. The rising output leaves the bleed less than
   0.15 V, and the falling output brings the main pair's drain within a
   threshold of its gate, which sits at vdd - 0.15 V plus the signal. A bleed
   that carries the VGA current also sets the output resistance, and its
   output resistance moves by about 2 between ss and ff. Not fixed. The
   adder is unchanged (gain 0.33 at tt), and a lower input common mode from
   the SDC is the most direct way to open the window.

Integrated noise taken as a power
   The first output noise figure of xtc_ac read 52 mV rms because the bench
   took the square root of onoise_total, which ngspice already gives in volts
   rms. Fix: the figure is onoise_total itself, 2.6 mV rms at tt from 10 MHz
   to 20 GHz with both VGAs at code 7.

CTLE
----

slvt pair in triode on low-frequency swings
   An slvt pair at 0.75 uA per fin compressed 37% at 150 mV of output, because
   its sources sat only 0.19 V below the output common mode. Fix: an lvt pair.

Peak at 16.5 GHz
   The first sizing (32 fins at 4.7 uA) peaked too high, because parasitics
   scale with fins and only the current per fin moves the output pole. Fix: the
   second stage runs at 0.75 uA per fin so its gate load sets the first stage's
   peak near 10 GHz.

Adder loaded by the first stage
   A 160-fin first stage put 5.9 fF per side on the adder, a 3.4 GHz pole
   against its 8 kohm load. Fix: a fins parameter and 96 fins on stage 1.

DC gain rising at ss
   The split tails' output resistance (about 5 kohm at ss) sits in parallel
   with Rs/2. Fix: Rs is set at tt and the corner spread is reported.

Slicer
------

Hysteresis of 40 mV
   The NAND latch loaded the StrongARM's latch nodes by the state it held. Fix:
   two inverters between the latch nodes and the SR latch.

Trim span moving 1.9 times over corners
   A trim pair driven by a ladder whose gate common mode did not follow the
   input common mode gave 180 to 343 mV of span and 5.3 mV steps at ff. Fix:
   the input-pair gates are driven through a 12 kohm and 45 kohm ratio.

Step reversal at the 63/64 carry
   2-fin ladder switches of about 3 kohm, with unequal pull-up and pull-down,
   against 60 kohm legs reversed the step by 2.5 mV. Fix: matched 6 and 8-fin
   switches, a copy switch in each end leg, and half a switch's resistance
   added to each arm.

Clock buffer and bias
---------------------

Duty cycle of 61% at 8 GHz
   A 1-fin NAND pull-up made the gated node rise slowly. Fix: a 2-fin pull-up
   with a 3-fin stack.

Out and outb skew of 4.1 ps at ss
   The 5 fF and 1 fF loads at 8 GHz were too much for size 4. Fix: size 8 with
   6-fin predrivers and a 2-fin PMOS in the pass gate.

pbias sink cascode in triode at ss
   An R-biased PMOS cascode left the sink cascode in triode where pbias is
   0.17 V. Fix: the cascode gate comes from a pmos_rvt diode.

Bias settling of 55 ns at ss
   0.5 pF decoupling on nbias and pbias settled too slowly after pd fell. Fix:
   0.2 pF and a 40 uA PMOS reference branch, 16.6 ns.

nbias 13.7 mV above vss in idle
   A 1-fin pd pull-down was too weak at ss. Fix: 4 fins, 3.4 mV.

Benches
-------

Values lost between analyses
   In ngspice control code a vector made after an analysis lives only in that
   analysis's plot. Fix: make vectors before the first analysis, or keep values
   in control variables.

Measure lines read as figures
   .meas statements print their own "name = value" lines, which the sign-off
   reads as figures. Fix: vector arithmetic and explicit echo lines.

Lane
----

Receiver inverted the data
   The adder's main path is an inverting pair, so the first lane run sent every
   bit inverted to the slicers and no alignment was found. Fix: lane2 takes the
   adder outputs crossed into the equaliser, and the lane bench fails when the
   receiver's low-frequency transfer from pad to slicer is negative.

Model eye 57% above the transistor eye
   The linear model gave 41 mV at tt where the transistors gave 23 mV, because
   the SDC compresses data-sized swings by a third (review item R1). Fix: the
   model passes each SDC output through the SDC's large-signal curve and the
   slicer input through the equaliser's, both simulated at the corner; the
   same run then agrees within 6%.

Model offset of 20 mV
   Holding the last level to pad the replay's FFT wrapped a step onto the start
   of the window, which the 50 ns reference filter turned into an offset. Fix:
   zero padding of 500 ns, the quiet time before the transmitters start.

Sampling instant outside the search
   The delay search ran from 80 ps before to 20 ps after the bench edge, and at
   ss the clock buffer alone takes 29 ps, so the decision never flipped. Fix:
   50 ps before to 90 ps after.

Equaliser peaking too high
   The first two-stage CTLE (4.8 kohm, 14 fF, 15 dB of peaking) left a 28 mV,
   0.22 UI eye at tt in the model and 23 mV in transistors, because the
   canceller's high-pass paths add the neighbours' share of the victim's own
   energy at high frequency. Fix: 2.4 kohm and 17 fF, 8.8 dB, chosen with the
   model at all three corners.

Time step too small at ff
   With a 2 ps largest step the ff lane run stopped at 100 ps on lane 1's pad.
   Fix: 1 ps, as the first runs used.
