XTC receiver lane datasheet
===========================

The lane receives one 16 Gb/s single-ended line of a four-line board bundle and
cancels the far-end crosstalk of its two neighbours with analog IIR paths. It is
designed on the ASAP7 predictive FinFET models at 0.7 V, from 0 to 100 C and
0.665 to 0.735 V. Lane 2, the lane with two aggressors, is built in transistors
from its pad to its demux outputs; lanes 1 and 3 contribute their front ends in
transistors and lane 4 is a bench source with a bench termination.

Every figure below names the run that made it. "lane bench" is
``signoff sim signoff/lane.toml lane --corner C``, which runs the block
simulations, the lane model and the transistor lane at that corner; a block
bench is ``signoff sim signoff/lane.toml BENCH --corner C``. Figures marked
*model* come from the lane model, all others from transistors in ngspice.
Schematics are simulated with estimated wire loads (0.15 fF on every net a leaf
drives); nothing is drawn, so no figure comes from an extracted layout.

Operation
---------

The termination holds the line at vdd through two 25 ohm resistors, and its tap
carries half the line swing, 100 mV either side of vdd - 0.1 V. The reference
vref is the tap through a 50 ns low-pass that can be held. The SDC converts the
tap against vref to a differential signal. Lane 2's own signal passes an RC
low-pass, and the SDC outputs of lanes 1 and 3 pass RC high-passes with the
same pole and 3-bit VGAs. The adder sums the three currents, so the crosstalk
that each neighbour puts on lane 2, close to -j w beta times its received
signal, cancels at the codes where the VGA gain is beta wp. A two-stage CTLE,
two StrongARM slicers clocked at 8 GHz on opposite phases and a two-level 1:2
demux per phase deliver eight bits every 500 ps.

Ports of the lane level
-----------------------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - pad
     - inout
     - line, terminated to vdd
   * - n1p, n1n, n3p, n3n
     - in
     - SDC outputs of lanes 1 and 3
   * - ck8a, ck8b
     - in
     - 8 GHz clocks, 0 and 180 degrees, 0 to vdd behind 50 ohm
   * - ck4, ck2
     - in
     - 4 GHz and 2 GHz demux clocks
   * - iref
     - in
     - 20 uA reference current
   * - hold
     - in
     - high holds vref
   * - pd
     - in
     - high turns every bias off
   * - en
     - in
     - high runs the clock buffers
   * - a2 a1 a0, b2 b1 b0
     - in
     - VGA codes of lanes 1 and 3, 0 is off
   * - ta6 to ta0, tb6 to tb0
     - in
     - offset trim of the 0 and 180 degree slicers, offset binary, 64 is no trim
   * - d0 to d7
     - out
     - bits in arrival order, d0 first; even bits from the 0 degree slicer
   * - vdd, vss
     - inout
     - supply

The demux takes its clocks at fixed phases from the instant t0 at which the
0 degree slicer's output takes the first bit of a word: ck4 rises at
t0 + 97 ps and ck2 at t0 + 312.5 ps. A bit leaves on d0 to d7 13 UI after it
reached the 0 degree slicer's output, less its position in the word.

Lane results
------------

PRBS7 on lane 2 at 16 Gb/s, with PRBS9, PRBS11 and PRBS15 on lanes 1, 3 and
4, goes from the bench transmitters through the pads and the coupled channel
into the transistor receiver. The lane bench compares the demux words, taken
on the rising edge of the buffered 2 GHz clock, with the bits sent, after the
first 24 bits. The VGA codes are those of smallest residual at the adder output
in the lane model, and the 8 GHz clock phase is the model's best sampling
instant less the simulated clock-to-sampling delay of the clock buffer and
slicer (review item R7). Trim is at code 64; mismatch is not simulated in this
run. A run of 280 bits proves no error rate: it shows that the eye is open and
the decisions are right over the bits simulated.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - bit errors, transistors
     - 0
     - 0
     - 0
     - 0
   * - bits compared, transistors
     - 254 or more
     - 280
     - 280
     - 280
   * - eye height at the slicer input, differential, transistors
     - 40 mV or more at ss
     - 115.6 mV
     - 90.4 mV
     - 74.4 mV
   * - eye width at the slicer input, transistors
     - 0.35 UI or more at ss
     - 0.359 UI
     - 0.359 UI
     - 0.359 UI
   * - energy per bit of lane 2, transistors
     - 1.0 pJ/bit or less at tt
     - 0.306 pJ/bit
     - 0.267 pJ/bit
     - 0.349 pJ/bit
   * - model eye height on the same stimulus, window and phase, *model*
     -
     - 125.6 mV
     - 100.0 mV
     - 85.0 mV
   * - relative difference of model and transistor eye heights
     - 0.20 or less
     - 0.087
     - 0.106
     - 0.143
   * - VGA codes, lane 1 and lane 3, *model*
     - between 3 and 6
     - 5, 4
     - 5, 5
     - 5, 4
   * - residual at the adder output at those codes against VGA off, lane 1 and lane 3, *model*
     -
     - 0.40, 0.43
     - 0.36, 0.41
     - 0.43, 0.46
   * - bench edge to the slicer's sampling instant (R7)
     -
     - 21.9 ps
     - 26.9 ps
     - 19.0 ps
   * - bench edge to the SR-latch output
     -
     - 45.7 ps
     - 56.9 ps
     - 38.9 ps
   * - vref less the line's data mean at the first counted bit (R4)
     - within 2 mV
     - -1.19 mV
     - -0.91 mV
     - -1.55 mV

The tt and ss figures are from the lane bench runs build/lane3_tt and
build/lane3_ss, the ff figures from build/lane4_ff; the vref figures at tt and
ss are read from the first two runs' waveforms with the line mean at the
operating point, as the bench now takes it. The eye width is found on a grid of
1/64 UI, so 0.359 UI is 23 steps.

Without the canceller (both VGA codes at 0) the model's eye at tt is closed by
177 mV, and at the calibrated codes it is open by 126 mV (lane bench tt,
build/lane3_tt, replayed in the model at both codes). The residual through
the real channel is larger than the 0.30 of the specification's row, which is
judged on a transistor bench not yet built: at 1W the neighbours' modes differ
by 70 ps, so the crosstalk is no longer a pure derivative that the first-order
high-pass matches at every frequency.

.. image:: eye_tt.png

The eye is lane bench tt (build/lane3_tt), drawn by ``scripts/plots.py eye``.


Channel
-------

The channel is the project's own model of four 50 ohm microstrips, 15 cm long,
on 50 um of er 4.2 dielectric with 15 um copper, spaced 1W, 2W and 1W. A
finite-volume solution of the cross-section gives the capacitance matrices,
the inductance follows from the air-filled capacitance, and the skin
resistance from Wheeler's incremental-inductance rule. The copper has a causal
roughness factor rising to 2 above about 3 GHz (1 um rms) and the dielectric is
a wideband Debye model whose loss tangent is fitted so that one matched line
loses 14.1 dB at 8 GHz. The loss of one line is the share of its launched power
that reaches the far-end loads of all four lines: at this spacing the even and
odd modes of the bundle differ by 70 ps, and lane 2's direct through path has a
notch near 7 GHz.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - strip width for 50 ohm
     - 86.7 um
     - scripts/make_channel.py
   * - fitted loss tangent at 1 GHz
     - 0.0556
     - scripts/make_channel.py
   * - loss of one matched line at 8 GHz, exact response
     - 14.10 dB
     - scripts/make_channel.py
   * - loss of one matched line at 8 GHz, SPICE ladder
     - 14.10 dB
     - channel bench, tt
   * - direct through loss of lane 2 at 8 GHz
     - 26.8 dB
     - scripts/make_channel.py
   * - far-end coupling beta, 1W neighbour
     - 33.4 ps
     - scripts/make_channel.py
   * - far-end coupling beta, 2W neighbour
     - 16.8 ps
     - scripts/make_channel.py
   * - modal delays
     - 732, 740, 780, 803 ps
     - scripts/make_channel.py
   * - largest ladder pulse error, share of the through peak
     - 6.0% (lane 2), 2.9% (lane 1), 1.3% (lanes 3 and 4)
     - tests/test_channel.py

The SPICE model takes 692 ps of delay out of every line in lossless T lines at
the lines' own high-frequency impedance, and keeps the rest in a coupled ladder
of 23 sections whose series and shunt branches are fitted to the shortened
line's impedances. The ladder's largest deviation from the exact response is on
the through pulse's rising edge, which it reaches about 1.5 ps early. The mutual
resistance of the ground return is left out of both the ladder and the exact
reference; keeping it moves the pulses by 4% of the through peak.

.. image:: channel.png

Blocks
------

Each block bench loads its block with its next stage or with the stand-in
its deck states. The review items R1, R3, R5, R7 and R9 are read here.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - tt
     - ss
     - ff
     - target
     - bench
   * - term
     - vref ripple on PRBS7, 16 Gb/s (R5)
     - 2.28 mV
     - 1.70 mV
     - 2.90 mV
     - under 3 mV
     - term
   * - term
     - vref ripple on PRBS7, 8 Gb/s (R5)
     - 3.79 mV
     - 2.85 mV
     - 4.87 mV
     - under 3 mV
     - term
   * - term
     - held vref drift with the tap at vdd
     - 0.004 mV/us
     - 0.219 mV/us
     - -0.006 mV/us
     -
     - term
   * - term
     - vref shift after 800 equal bits
     - 56.0 mV
     -
     -
     -
     - term_longrun
   * - sdc
     - gain
     - 2.42
     - 2.11
     - 2.45
     - 2 to 3
     - sdc
   * - sdc
     - bandwidth, 25 fF load
     - 25.8 GHz
     - 19.9 GHz
     - 35.0 GHz
     - 15 GHz or more
     - sdc
   * - sdc
     - compression over +-150 mV (R1)
     - 72%
     - 63%
     - 82%
     - under 10% at ss
     - sdc
   * - sdc
     - gain shift, parked to data level (R3)
     - 2.4%
     - 4.5%
     - 1.4%
     - under 3%
     - sdc
   * - sdc
     - supply current
     - 1277 uA
     - 1188 uA
     - 1329 uA
     -
     - sdc
   * - lpf, hpf
     - pole, low-pass and high-pass
     - 10.3, 10.4 GHz
     - 8.1, 8.3 GHz
     - 13.3, 13.7 GHz
     - 10 to 16 GHz at tt
     - xtc_ac
   * - lpf, hpf
     - pole tracking
     - -0.4%
     - 1.6%
     - -1.8%
     - within 2%
     - xtc_ac
   * - adder
     - gain from the low-pass output
     - 0.33
     - 0.36
     - 0.34
     - 1.5 or more
     - xtc_ac
   * - adder
     - output common mode, and its shift over all codes
     - 0.473 V, 0 mV
     - 0.421 V, 0 mV
     - 0.491 V, 0 mV
     - under 20 mV shift
     - xtc_ac
   * - vga
     - gain at code 7, lane 1 and lane 3 units
     - 1.23, 0.72
     - 0.98, 0.56
     - 1.51, 0.91
     -
     - xtc_ac
   * - xtc
     - best code and residual, lane 1, synthetic derivative aggressor
     - 4, 0.061
     - 5, 0.094
     - 5, 0.087
     - between codes 3 and 6 (R9)
     - xtc_residual
   * - xtc
     - best code and residual, lane 3, synthetic derivative aggressor
     - 4, 0.103
     - 4, 0.018
     - 4, 0.039
     - between codes 3 and 6 (R9)
     - xtc_residual
   * - xtc
     - supply current
     - 671 uA
     - 602 uA
     - 722 uA
     -
     - xtc_ac
   * - ctle2
     - gain at low frequency and at 8 GHz
     - 1.48, 4.08
     - 1.62, 4.48
     - 1.38, 2.95
     - set with the model
     - ctle
   * - ctle2
     - output common mode, supply current
     - 0.492 V, 455 uA
     - 0.435 V, 422 uA
     - 0.552 V, 477 uA
     -
     - ctle
   * - slicer
     - trim span at the end codes, smaller polarity
     - 181.9 mV
     - 172.5 mV
     - 191.2 mV
     - 80 mV or more
     - slicer
   * - slicer
     - largest trim step
     - 2.96 mV
     - 2.78 mV
     - 3.17 mV
     - under 4 mV
     - slicer
   * - slicer
     - sampling instant after the clk pin's crossing (R7)
     - 0.1 ps
     - 0.0 ps
     - 0.1 ps
     -
     - slicer
   * - slicer
     - clock to SR-latch output, 5 mV input
     - 28.6 ps
     - 36.3 ps
     - 24.3 ps
     -
     - slicer
   * - clkbuf
     - delay, and worst duty cycle at 8 GHz
     - 22.8 ps, 49.6%
     - 28.6 ps, 50.2%
     - 19.6 ps, 49.4%
     - 50 +- 3%
     - clkbuf
   * - clkbuf
     - power of all four buffers
     - 226 uW
     - 200 uW
     - 274 uW
     -
     - clkbuf
   * - bias
     - vcm, and settling after pd falls
     - 0.500 V, 13.2 ns
     - 0.476 V, 16.6 ns
     - 0.525 V, 9.8 ns
     - within 30 ns
     - bias
   * - dff
     - setup, hold, clock to q
     - 6.5, 0.0, 19.8 ps
     - 8.8, 0.0, 25.9 ps
     - 4.9, 0.0, 16.1 ps
     - 15 ps of slack at ss
     - dff
   * - demux
     - errors in 136 bits, power
     - 0, 51.6 uW
     - 0, 45.1 uW
     - 0, 61.3 uW
     -
     - demux

The synthetic aggressor of xtc_residual is an ideal derivative of the
neighbour's edge. Through the real channel the residual at the adder output is
larger (lane bench, model), because at 1W the coupling is strong enough that the
crosstalk is no longer a pure derivative of the received neighbour signal.

Power
-----

Lane 2 draws 4.9 mW at tt (lane bench, 0.306 pJ/bit at 16 Gb/s), against a
budget of 14 mW. The termination carries most of it: its two 25 ohm resistors
pass the line's mean current of 4 mA from vdd, 2.8 mW. The block figures at tt
are:

.. list-table::
   :header-rows: 1

   * - block
     - power at tt
     - budget
     - bench
   * - termination
     - about 2.8 mW
     - 2.8 mW
     - lane (line mean)
   * - sdc
     - 0.89 mW
     - 1.2 mW
     - sdc
   * - two VGAs and adder
     - 0.47 mW
     - 3.5 mW
     - xtc_ac
   * - two CTLE stages
     - 0.32 mW
     - 2.5 mW
     - ctle
   * - two slicers and SR latches
     - 0.04 mW
     - 0.8 mW
     - slicer
   * - demux
     - 0.05 mW
     - 1.0 mW
     - demux
   * - clock buffers
     - 0.23 mW
     - 2.0 mW
     - clkbuf
   * - bias and reference
     - 0.10 mW
     - 0.2 mW
     - bias

Continuous integration
----------------------

The whole of ``bash .ci/run`` on a clean clone (build from source, tests,
``signoff run signoff/lane.toml`` with the lane bench at tt, ss and ff side by
side) took 1718 s on 8 cores for the first transistor lane.

