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
simulations, trains the logic on the lane model and runs the transistor lane
with the trained codes at that corner; "model bench" and "xtalk bench" are the
same command with model and xtalk, and a block bench is
``signoff sim signoff/lane.toml BENCH --corner C``. Figures marked
*model* come from the lane model, all others from transistors in ngspice.
Schematics are simulated with estimated wire loads (0.15 fF on every net a leaf
drives); nothing is drawn, so no figure comes from an extracted layout.

Operation
---------

The termination holds the line at vdd through two 25 ohm resistors, and its tap
carries half the line swing, 100 mV either side of vdd - 0.1 V. In data the
reference vref comes from a 6-bit DAC referred to vdd (vrefdac), at the code
that the logic's reference training puts at the vertical centre of the eye. In
parked calibration refsel selects instead a two-pole low-pass of the tap (25
and 20 ns), which follows the parked line. Nothing is held on a capacitor, so
neither the payload nor the length of an idle moves vref. The SDC converts the
tap against vref to a differential signal. Lane 2's own signal passes an RC
low-pass, and the SDC outputs of lanes 1 and 3 pass RC high-passes with the
same pole and 3-bit VGAs. The adder sums the three currents, so the crosstalk
that each neighbour puts on lane 2, close to -j w beta times its received
signal, cancels at the codes where the VGA gain is beta wp. A two-stage CTLE,
two StrongARM slicers clocked at 8 GHz on opposite phases and a two-level 1:2
demux per phase deliver eight bits every 500 ps. The CTLE's cal input opens a
switch in series with each stage's degeneration capacitor, so the logic
calibrates the VGAs with the equaliser flat. The logic rx_ctrl (doc/logic.rst)
trains the slicer trims, the VGA codes and the reference code and handles idle
and wake.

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
   * - refsel
     - in
     - high takes vref from the DAC, low from the tap's low-pass
   * - cal
     - in
     - high switches out the CTLE's degeneration capacitors (flat)
   * - r5 to r0
     - in
     - reference DAC code, 0 is vdd, each step about 3 mV lower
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
into the transistor receiver. The lane bench first simulates the blocks at the
corner, builds the lane model from them and runs rx_ctrl in Icarus around that
model until it is trained. The transistor run then uses the logic's codes: the
VGA codes, both slicer trims and the reference DAC code, with refsel high and
cal low. The 8 GHz clock phase is the model's best sampling instant less the
simulated clock-to-sampling delay of the clock buffer and slicer (R7). The
bench compares the demux words with the bits sent after the first 24 bits. At
tt and ff the transmitters send 330 bits, and at ss, where the eye rows are
judged, 900. A short run proves no error rate; it shows the eye and the
decisions over the bits simulated. The logic trains on the model without noise (see the model
results below).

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
     - 848
     - 280
   * - bits of the eye, transistors
     - 832 or more at ss
     - 262
     - 832
     - 262
   * - eye height at the slicer input, differential, transistors
     - 40 mV or more at ss
     - 127.5 mV
     - 105.5 mV
     - 95.0 mV
   * - eye width at the slicer input, transistors
     - 0.35 UI or more at ss
     - 0.364 UI
     - 0.309 UI, missed
     - 0.358 UI
   * - eye height and width over 1,048,576 bits, noise-free, *model*
     - not a row
     - 119 mV, 0.243 UI
     - 101 mV, 0.226 UI
     - 104 mV, 0.269 UI
   * - energy per bit of lane 2, transistors
     - 1.0 pJ/bit or less at tt
     - 0.311 pJ/bit
     - 0.271 pJ/bit
     - 0.355 pJ/bit
   * - model eye height on the same stimulus, window and phase, *model*
     -
     - 137.3 mV
     - 113.7 mV
     - 103.0 mV
   * - relative difference of model and transistor eye heights
     - 0.20 or less
     - 0.076
     - 0.078
     - 0.085
   * - codes from the logic: VGA lane 1 and lane 3, trims, reference DAC, *model*
     -
     - 5, 3; 63, 63; 30
     - 5, 4; 63, 63; 35
     - 5, 3; 64, 64; 27
   * - model's adder-output optimum, lane 1 and lane 3, *model*
     -
     - 5, 4
     - 5, 5
     - 5, 4
   * - bench edge to the slicer's sampling instant (R7)
     -
     - 21.0 ps
     - 26.2 ps
     - 17.9 ps
   * - sampling instant against the transistor eye centre
     - within 5 ps
     - 0.98 ps
     - 0.00 ps
     - 0.00 ps
   * - vref against the DAC level at the first counted bit, and its movement over the counted bits
     - within 2 mV each
     - 0.11, 1.32 mV
     - 0.04, 0.94 mV
     - 0.17, 1.67 mV

The runs are ``signoff sim signoff/lane.toml lane --corner C`` at tt and ff on
commit c5f7975 and at ss on commit 67f077e, with the clock-to-sample delay taken with ctle2 driving
both slicers and the trim levels taken with the slicer at 0.475 V. In the CI
run of commit dd4027b the trim levels were taken with ctle2 driving, and the
logic trained lane 3's VGA to code 4 at ss (108.1 mV, model agreement 0.119)
and lane 1's to code 4 at ff (40.9 mV, 0.330 UI, model agreement 0.206,
which missed its row), so the trim levels went back (doc/design_notes.rst,
Trim levels at the CTLE's common mode moved lane 1's code at ff). The eye width interpolates the height's zero crossings on a 1/64 UI grid
and follows the open region across the ends of the UI.

At ss the transistor eye is taken over 832 bits (bits 24 to 855 of lane 2's
PRBS7), which hold a whole period of lane 1's PRBS9, 41% of lane 3's PRBS11
and 2.5% of lane 4's PRBS15. At tt and ff it is taken over 262 bits (bits 24 to
285). The eye width at ss misses its row on the long window. On commit d45df16,
where vga_cal kept lane 3's code 3, the first of three equal readings, the ss
run read 91.9 mV and 0.312 UI, and its first 262 bits 118.8 mV and 0.374 UI.
The eye closes as the window meets
more alignments of the aggressors' patterns, so the width is set by residual
crosstalk and ISI and not by the transistors' own noise, which a transient run
does not show. The long-window row is the model bench's noise-free eye over
1,048,576 bits at 16 Gb/s on the trained codes (eye_height_long_mv,
eye_width_long_ui). At ss it is 101 mV and 0.226 UI (model bench on commit
67f077e). In recorded transistor runs at ss with the second CTLE
stage's capacitor at 12 fF, the width reaches 0.355 and 0.358 UI with the VGA
codes set to 6 and 3 or 7 and 4, but 0.332 UI on codes 5 and 3, which the
logic trained then (doc/design_notes.rst, Eye width at ss).

.. image:: eye_tt.png

.. image:: eye_ss.png

The eyes are the lane bench runs at tt (262 bits, commit c5f7975) and ss (832
bits, commit 67f077e), drawn by ``scripts/plots.py eye``. The model's
long-window eye at the same corners is in the table above.

Long window and worst-case stimulus
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The eye rows are judged on the transistor run's window at ss, 832 bits. Three
more figures judge the lane beyond it. The long window is the model bench's
noise-free eye over 1,048,576 bits of the four PRBS at 16 Gb/s on the trained
codes, and q_long is half its height over the total rms noise at the slicer
input (the receiver's .noise and the slicer's own, in quadrature).

The worst-case stimulus is the pair of bit sequences of all four transmitters
that give lane 2 its lowest one and its highest zero at the bench's sampling
instant. It is found by peak distortion from the model's pulse responses of
all four lanes at the trained codes and reference, over the model's 128 taps
(six bits after the decided one and 121 before it) on both slicers. Every
transmitter sits at its mid level before the sequence, as in the lane deck, so
nothing beyond the taps adds to the level. The model's eye by peak distortion
is the lowest one less the highest zero, so it is a full height like the
transistor eye. It is also taken 0.175 UI before and after the instant.

The lane_worst bench runs both sequences through the transistor lane at ss as
two ngspice processes side by side, on the same block simulations, training
and clock timing as the lane bench. Each run has a lead-in of 16 bits, on
which lane 2 sends a word of its sequence's first bit inverted and then a word
of that bit so that the demux words align, and one bit more when the decided
bit would otherwise fall to the other slicer. Bits follow the sequence until
the demux has read the decided bit, 177 bits in all. The worst-case height is
the slicer input's differential level on the worst one less that on the worst
zero, both read at the bench's sampling instant, and the bench checks that the
demux decided both bits right. ``make lane_margins`` runs the four sequences
of the edges in the same way at ss, with every bench clock moved by the same
0.175 UI, and writes the figures to doc/lane_margins_ss.txt.

.. list-table::
   :header-rows: 1

   * - figure
     - window
     - limit
     - tt
     - ss
     - ff
   * - eye height and width, transistors (eye_height_mv, eye_width_ui)
     - 262 bits at tt and ff, 832 at ss
     - 40 mV, 0.35 UI at ss
     - 127.5 mV, 0.364 UI
     - 105.5 mV, 0.309 UI
     - 95.0 mV, 0.358 UI
   * - eye height and width, noise-free, *model* (eye_height_long_mv, eye_width_long_ui)
     - 1,048,576 bits of the four PRBS
     - not a row
     - 119 mV, 0.243 UI
     - 101 mV, 0.226 UI
     - 104 mV, 0.269 UI
   * - total noise at the slicer input, rms differential, *model* (noise_total_mv)
     -
     -
     - 13.7 mV
     - 13.3 mV
     - 13.3 mV
   * - half the long-window height over the total noise, *model* (q_long)
     - 1,048,576 bits
     - 7 or more
     - 4.35
     - 3.81
     - 3.93
   * - eye height by peak distortion at the bench instant, *model* (eye_height_pd_mv)
     - 128 taps of each lane
     -
     - 79.2 mV
     - 35.1 mV
     - 63.6 mV
   * - open width by peak distortion and its centre against the bench instant, *model* (eye_width_pd_ui, eye_centre_pd_ps)
     - 128 taps of each lane
     -
     - 0.219 UI, -2.0 ps
     - 0.186 UI, -4.9 ps
     - 0.244 UI, -2.9 ps
   * - eye height by peak distortion 0.175 UI before and after the bench instant, *model* (eye_margin_early_mv, eye_margin_late_mv)
     - 128 taps of each lane
     - above 0 mV
     - -45.3, -119.2 mV
     - -28.6, -174.7 mV
     - -9.7, -99.0 mV
   * - worst-case eye height at the bench instant, transistors (eye_height_worst_mv)
     - the two worst-case sequences
     - 40 mV at ss
     -
     - 71.2 mV
     -
   * - worst-case eye height, *model* by peak distortion and the model's replay of the two runs (model_eye_height_worst_mv, model_replay_eye_height_worst_mv)
     - the two worst-case sequences
     -
     -
     - 35.1 mV, 61.0 mV
     -
   * - worst one and worst zero at the slicer input, transistors and *model* by peak distortion (worst_one_mv, worst_zero_mv)
     - the two worst-case sequences
     -
     -
     - 26.5 and -44.7 mV
     -
   * - decided bits right at the demux (worst_decided_right)
     - the two worst-case sequences
     -
     -
     - both
     -
   * - worst-case eye height 0.175 UI before and after the instant, transistors
     - the four sequences of the edges
     -
     -
     - -70.9, -117.1 mV on codes 5 and 3 (model -47.6, -145.5 mV by peak distortion and -67.4, -145.8 mV by replay); all four bits wrong
     -

The model rows are ``LANE_WORKERS=1 signoff sim signoff/lane.toml model
--corner tt,ss,ff -j 2``, which took 17.1 CPU minutes and 10.8 minutes of wall
time for the three corners. The worst-case rows and the model's rows at ss are
``LANE_WORKERS=2 signoff sim signoff/lane.toml lane_worst --corner ss`` and
``model --corner ss`` on commit 67f077e, where the logic trains codes 5 and 4.
On commit 5fc673e, with codes 5 and 3, lane_worst read 59.7 mV (model 40.5 mV
by peak distortion, 56.9 mV by replay) and took 21.2 CPU minutes and 11.7
minutes of wall time, 2.55 to 2.60 CPU seconds a bit for each sequence's
ngspice run, and the model at ss read 83.7 mV and 0.223 UI over the long
window, q_long 3.11 and edge margins of -47.6 and -145.5 mV. The edges in transistors are ``make
lane_margins MARGIN_WORKERS=2``, which took 34.7 CPU minutes and 18.9 minutes
of wall time.

At ss the long window and the worst case are both below the transistor eye
over 832 bits, which meets only part of the crosstalk patterns of lanes 3 and 4.
On the same two sequences the model's peak distortion reads 35.1 mV, the
model's replay of the two runs 61.0 mV and the transistors 71.2 mV. The replay
leaves out the reference DAC's offset from the tap's mean, as the lane bench's
model eye does, so only its height compares. The eye by peak distortion is open over 0.186 UI at
ss and its centre lies 4.9 ps before the bench instant, so both edges 0.175 UI
away are closed at every corner (doc/design_notes.rst, Model).

8 Gb/s
~~~~~~

The transistor lane also runs at 8 Gb/s on the codes trained at 16 Gb/s. The
logic trains on the lane model at 16 Gb/s, RATE is then written to 32 and the
bench's logic clock and lane model move to 8 Gb/s. The codes that the logic
holds 2 us later drive the transistor run, and at every corner they are the
codes it trained. Every clock is halved: the slicers take 4 GHz on two phases
and the demux 2 and 1 GHz, each from a bench source behind 50 ohm with 10 ps
edges. The 4 GHz phase is the model's best sampling instant at 8 Gb/s less the
clock-to-sampling delay simulated with the halved clocks, and the demux clocks
keep their places in the overlaps of the slicer and first-level outputs. The
transmitters send the same 330 bits as at 16 Gb/s, now 125 ps each. Errors are
counted over the bits compared from the 24th bit sent, and the eye over 262
bits from the same bit.

.. list-table::
   :header-rows: 1

   * - figure at 8 Gb/s
     - tt
     - ss
     - ff
   * - bit errors, transistors
     - 0
     - 0
     - 0
   * - bits compared, transistors
     - 288
     - 288
     - 288
   * - eye height at the slicer input, differential, transistors
     - 152.3 mV
     - 164.7 mV
     - 147.3 mV
   * - eye width at the slicer input, transistors
     - 0.747 UI
     - 0.749 UI
     - 0.729 UI
   * - energy per bit of lane 2, transistors
     - 0.606 pJ/bit
     - 0.528 pJ/bit
     - 0.690 pJ/bit
   * - relative difference of model and transistor eye heights
     - 0.092
     - 0.171
     - 0.011
   * - codes held: VGA lane 1 and lane 3, trims, reference DAC, *model*
     - 5, 3; 63, 63; 30
     - 5, 3; 63, 63; 34
     - 5, 3; 64, 64; 27
   * - bench edge to the slicer's sampling instant, 4 GHz clock
     - 22.0 ps
     - 27.2 ps
     - 19.0 ps
   * - sampling instant against the transistor eye centre
     - 1.95 ps
     - 0.00 ps
     - 1.95 ps

The tt and ss runs are ``make lane_8g``, which runs ``LANE_WORKERS=1 signoff
sim signoff/lane.toml lane_8g --corner tt,ss,ff -j 3``. At ff that run stopped
in the clock-to-sampling search (doc/design_notes.rst, Lane), and the ff column
is ``LANE_WORKERS=1 signoff sim signoff/lane.toml lane_8g --corner ff --out
build/signoff/lane_8g_ff`` after the fix, which leaves the tt and ss delays as
they were. The tt and ss runs took 26 minutes side by side and the ff run 29
minutes, with 3.9 to 4.4 CPU seconds for each 8 Gb/s bit of the transistor
run. No row reads these figures, so CI does not run the bench.

Crosstalk
~~~~~~~~~

The xtalk bench sends one neighbour's PRBS through the channel into the
receiver with every other transmitter quiet at its mid level, and compares the
adder output's peak-to-peak at the logic's code with the same aggressor and
that VGA off.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss
   * - residual at the adder output, lane 1 at code 5, transistors
     - 0.30 or less
     - 0.387 (27.5 mV against 71.1 mV)
   * - residual at the adder output, lane 3 at code 4, transistors
     - 0.30 or less
     - 0.438 (14.6 mV against 33.4 mV)

The run is ``signoff sim signoff/lane.toml xtalk --corner ss`` on commit
67f077e. On codes 5 and 3 (commit d45df16) lane 3 read 0.485. With the pole
near 10 GHz the ideal residual floor at ss is 0.36 and 0.38 (below); the row is
open in signoff/pending.

.. image:: pole_scan.png

``scripts/pole_scan.py`` draws the best residual at the adder output at ss
against the pole, with ideal filters, continuous VGA gain and a PRBS
aggressor through the channel model: 0.356 and 0.384 at 10 GHz, 0.198 and
0.247 at 2.5 GHz, 0.182 and 0.232 at 2 GHz (pole at tt, divided by 1.32 at ss).

Mismatch
~~~~~~~~

The offset bench parks every lane (pads at vdd through the transmitter
resistance, refsel and cal low) and draws delvtrand at vthsigma (15 mV) for
each of the 290 FinFETs from the termination to both slicers, on 16 fixed
seeds. The VGAs sit at the logic's codes from the model at tt. For each seed
the bench runs offset_cal's successive-approximation search of both trims on
the transistors, one short transient a step, and then checks that the final
code and the code above it decide differently. The residual is the trim step
between them. A search that ends at an end code or never flips counts with
its whole offset.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
   * - seeds simulated
     - 16 or more
     - 16
   * - worst residual offset after trim, transistors
     - 10 mV or less
     - 204.7 mV
   * - offset before trim, worst and rms over 32 slicers
     -
     - 203.1 mV, 77.8 mV
   * - searches ending at an end code, or not bracketing the flip
     -
     - 1, 4
   * - worst residual with the one search beyond the trim left out
     -
     - 9.8 mV

The run is ``signoff sim signoff/lane.toml offset --corner tt`` (4 minutes on 8
cores, 14 CPU minutes with the training). The path offset is larger than the
trim was sized for: 73 mV rms of it is common to both slicers, most of it from
vga1, the CTLE and the adder, and one seed lies beyond the 182 mV trim span.
The row is open in signoff/pending, and doc/design_notes.rst (Mismatch) gives
the breakdown. The second offset pass of R2 runs here at the final VGA codes.

Model and training
~~~~~~~~~~~~~~~~~~

The model bench builds the lane model from the block simulations at the
corner, trains rx_ctrl on it, measures wake after 1 us and after 100 us of
idle at 16 and 8 Gb/s, and runs a million bits at both rates on the 16 Gb/s
codes. The noise is the receiver's .noise at the slicer input with both
latches as load, and the slicer's own input-referred noise, in quadrature.
The model bench runs the slicer's noise (benches/slicer_noise.inc) on the
slicer deck's circuit at the corner, with ctle2 and the other slicer as a
noiseless source at their operating point and resistance, and prints it with its parts
(slicer_noise_input_mv, slicer_noise_pair_mv, slicer_noise_gate_ktc_mv) and
the sampling aperture (slicer_aperture_ps). The jitter is an assumed 1 ps
rms, because the bench clocks are ideal and ngspice's devices are silent in
transient. Every rate is an estimate under that noise and jitter.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - wake from idle to trained, 16 and 8 Gb/s, short and long idle, *model*
     - 200 ns or less
     - 103.5, 109 ns
     - 103.5, 109 ns
     - 103.5, 109 ns
   * - full training from reset, *model*
     - 20 us or less (stretch)
     - 15.0 us
     - 15.1 us
     - 15.0 us
   * - noise at the slicer input, receiver and slicer, rms differential
     -
     - 12.5, 5.5 mV
     - 11.8, 6.1 mV
     - 12.2, 5.1 mV
   * - errors over 1,048,576 bits at 16 Gb/s, *model*
     - 0
     - 0
     - 24
     - 2
   * - errors over 1,048,576 bits at 8 Gb/s, *model*
     - 0
     - 0
     - 0
     - 0
   * - worst-case noise-free margin at 16 and 8 Gb/s, *model*
     -
     - 41.5, 64.5 mV
     - 15.3, 86.1 mV
     - 37.7, 61.8 mV
   * - eye over the million bits at 16 Gb/s, height and width, noise-free, *model*
     -
     - 119 mV, 0.243 UI
     - 101 mV, 0.226 UI
     - 104 mV, 0.269 UI
   * - training with the stated noise
     -
     - time-out, lane 1
     - time-out, lane 1
     - time-out, lane 1

The runs are the model bench at each corner in the CI run of ``signoff run
signoff/lane.toml``; the margins and eyes are noise-free and the errors carry
the stated noise. The ss column is from ``signoff sim signoff/lane.toml model
--corner ss`` after the slicer decks took ctle2 as their driver, where the
logic trains lane 3's VGA to code 4 (see Lane results). The logic's
residual reading is the trim span over which a slicer still sees the residual,
which grows by several noise sigma, so VGA calibration ends in a time-out when
the model carries its noise; training and wake above run on the model without
noise. The logic bench (``signoff sim signoff/lane.toml logic``) closes 26
cases around the same model at tt with no failure, the unreachable aggressor
ending in its time-out flag and no unknown output after reset
(doc/logic.rst).

.. image:: training_tt.png

The training trace is the model bench at tt (logic/training_trace.csv in its
run folder), drawn by ``make plots``.

Doubled wire load
-----------------

No analog block is drawn on ASAP7, so the layout is stood in for by doubling
the estimated wire load on every local net from 0.15 fF to 0.30 fF. The locked
rows stay at 0.15 fF. The lane rows prbs_errors_wire_doubled,
eye_height_wire_doubled and eye_width_wire_doubled hold the slow corner at
0.30 fF in CI. Each figure below comes from ``signoff sim signoff/lane.toml
BENCH --corner C``, with ``--at wirecap=0.30e-15`` for the right-hand column.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - bench, corner
     - 0.15 fF
     - 0.30 fF
   * - bit errors over 848 bits, transistors
     - 0
     - lane, ss
     - 0
     - 0
   * - eye height at the slicer input over 832 bits, transistors
     - 40 mV or more
     - lane, ss
     - 105.5 mV
     - 100.1 mV
   * - eye width at the slicer input over 832 bits, transistors
     - 0.35 UI or more
     - lane, ss
     - 0.309 UI, missed
     - 0.307 UI, missed
   * - energy per bit, transistors
     - 1.0 pJ/bit or less
     - lane, tt
     - 0.311 pJ/bit
     - 0.313 pJ/bit
   * - model eye height against transistors
     - 0.20 or less
     - lane, tt and ss
     - 0.038, 0.078
     - 0.075, 0.076
   * - sampling instant against the transistor eye centre
     - 5 ps or less
     - lane, ss
     - 0.00 ps
     - 0.98 ps
   * - residual at the adder output, lane 1 and lane 3, transistors
     - 0.30 or less
     - xtalk, ss
     - 0.387, 0.438
     - 0.383, 0.433
   * - wake from idle to trained, *model*
     - 200 ns or less
     - model, ss
     - 109 ns
     - 109 ns
   * - errors over 1,048,576 bits at 16 Gb/s, *model*
     - 0
     - model, ss
     - 60
     - 14
   * - worst residual offset after trim, transistors
     - 10 mV or less
     - offset, tt
     - 204.7 mV
     - 204.7 mV

The lane rows at ss in both columns are one ``signoff sim signoff/lane.toml
lane --corner ss`` on commit 67f077e, which runs both wire loads. The logic
trains codes 5 and 4 at both loads, and the eye over 832 bits is 5.4 mV lower
and 0.002 UI narrower at the doubled load. On commit d45df16, whose vga_cal
kept lane 3's code 3 at 0.15 fF, the 0.15 fF column read 91.9 mV and
0.312 UI. Both widths miss 0.35 UI (signoff/pending). The other rows come from
the runs named in their sections. With the slower latch at
0.30 fF the slicer's charge window outlasted the noise run's fixed steps, which
was repaired (doc/design_notes.rst, Slicer). The block decks cannot take the
doubled load in sign-off, because signoff requires a deck to use {wirecap} in
its own text; this is listed in signoff/pending (wire_load_blocks), and the
lane rows at 0.30 fF, which hold every block of the data path, stand in.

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

The canceller and equaliser benches drive their block as the lane does, from
lane 2's front end and the two neighbour front ends, each with its bench
transmitter, pad, termination, reference DAC, bias and canceller loads. The
canceller is loaded by ctle2, and ctle2 by both slicers with the clock low and
the trims at code 64. Their compression figures need more swing than the
previous stage delivers, so they come from a copy driven by a source at that
stage's common mode and output resistance from the operating point at the
corner (the SDC's 240 ohm loads, and the adder's 1.15 kohm at ss). The SDC
bench drives the SDC from the bench transmitter through the pad and the
termination, with vref from the reference DAC, and loads it with 25 fF per
output for its low-pass and two high-pass replicas. Every bench biases its
block from the bias leaf. The review items R1, R3, R5, R7, R9, R28 and R35 are
read here, and doc/design_notes.rst (Headroom) gives each device's saturation
margin.

The slicer bench drives both slicers from ctle2, whose inputs see the adder's
output common mode and resistance from an operating point of the receiver at
the corner, and reads its thresholds and its sampling instant at the pins.
Its figures before that change, and the reasons they moved, are in
doc/design_notes.rst (Slicer measured off the CTLE's common mode).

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
     - vref ripple on PRBS7 with refsel low, 16 Gb/s (R5)
     - 1.10 mV
     - 0.78 mV
     - 1.39 mV
     - under 3 mV
     - term
   * - term
     - vref ripple on PRBS7 with refsel low, 8 Gb/s (R5)
     - 1.50 mV
     - 1.01 mV
     - 2.06 mV
     - under 3 mV
     - term
   * - term
     - vref shift over 800 equal bits, refsel on the DAC
     - 0 mV
     - 0.0004 mV
     - 0 mV
     - under 2 mV
     - term_longrun
   * - vrefdac
     - span at code 63, largest step
     - 191.0, 3.15 mV
     - 181.1, 3.02 mV
     - 200.6, 3.30 mV
     - 170 mV or more, under 3.7 mV
     - vrefdac
   * - vrefdac
     - settling after a code change, worst of four
     - 11.2 ns
     - 16.7 ns
     - 7.6 ns
     - within 20 ns
     - vrefdac
   * - sdc
     - gain
     - 2.58
     - 2.22
     - 2.67
     - 1 to 1.5
     - sdc
   * - sdc
     - bandwidth, 25 fF load
     - 26.1 GHz
     - 20.1 GHz
     - 35.3 GHz
     - 15 GHz or more
     - sdc
   * - sdc
     - compression over +-150 mV (R1)
     - 73%
     - 69%
     - 76%
     - under 10%
     - sdc
   * - sdc
     - gain shift, parked to data level (R3)
     - 4.8%
     - 8.9%
     - 3.2%
     - under 3%
     - sdc
   * - sdc
     - supply current
     - 1490 uA
     - 1354 uA
     - 1597 uA
     -
     - sdc
   * - sdc
     - saturation margin, worst device at both data levels (R28), 4.0 mV at
       ff, 100 C and 0.665 V
     - 4.4 mV
     - -55.1 mV
     - 19.7 mV
     - 50 mV or more
     - sdc
   * - lpf, hpf
     - pole from the SDC's input, low-pass and high-pass
     - 9.6, 9.7 GHz
     - 7.6, 7.8 GHz
     - 12.3, 12.6 GHz
     - 2.5 GHz at tt
     - xtc_ac
   * - lpf, hpf
     - pole tracking
     - -0.5%
     - 1.5%
     - -2.0%
     - within 2%
     - xtc_ac
   * - adder
     - gain from the low-pass output
     - 0.36
     - 0.39
     - 0.34
     - 1.5 or more
     - xtc_ac
   * - adder
     - output common mode, and its shift over all codes
     - 0.479 V, 0 mV
     - 0.434 V, 0 mV
     - 0.493 V, 0 mV
     - under 20 mV shift
     - xtc_ac
   * - vga
     - gain at code 7, lane 1 and lane 3 units
     - 1.13, 0.66
     - 0.92, 0.53
     - 1.39, 0.84
     -
     - xtc_ac
   * - xtc
     - best code and residual, lane 1, synthetic derivative aggressor
     - 4, 0.061
     - 5, 0.094
     - 5, 0.087
     - between codes 4 and 7
     - xtc_residual
   * - xtc
     - best code and residual, lane 3, synthetic derivative aggressor
     - 4, 0.103
     - 4, 0.018
     - 4, 0.039
     - between codes 4 and 7
     - xtc_residual
   * - xtc
     - supply current
     - 661 uA
     - 583 uA
     - 719 uA
     -
     - xtc_ac
   * - xtc
     - saturation margin, worst device at both data levels (R28), -78.3 mV
       at ff, 100 C and 0.665 V
     - -87.0 mV
     - -146.8 mV
     - -23.0 mV
     - 50 mV or more
     - xtc_ac
   * - adder
     - output noise at 1 GHz, and rms from 10 MHz to 20 GHz, every front end
       included, codes 7 (R35)
     - 25.5 nV/rtHz, 2.94 mV
     - 24.2 nV/rtHz, 2.73 mV
     - 30.1 nV/rtHz, 3.52 mV
     -
     - xtc_ac
   * - ctle2
     - gain at low frequency and at 8 GHz
     - 1.57, 4.79
     - 1.79, 5.15
     - 1.44, 3.59
     - 9 to 12 at 8 GHz at ss, about 17 dB of peaking at ss
     - ctle
   * - ctle2
     - gain at 8 GHz over dc with cal high
     - -1.46 dB
     - -1.81 dB
     - -1.14 dB
     - -3 to 1 dB
     - ctle
   * - ctle2
     - output common mode, supply current
     - 0.456 V, 535 uA
     - 0.409 V, 487 uA
     - 0.508 V, 574 uA
     -
     - ctle
   * - ctle2
     - saturation margin, worst device at both data levels (R28), 27.4 mV
       at ff, 100 C and 0.665 V
     - 15.0 mV
     - -44.8 mV
     - 59.5 mV
     - 50 mV or more
     - ctle
   * - ctle2
     - output noise at 1 GHz, and rms from 10 MHz to 20 GHz, with the whole
       chain ahead of it (R35)
     - 47.9 nV/rtHz, 12.6 mV
     - 53.5 nV/rtHz, 12.0 mV
     - 49.0 nV/rtHz, 12.2 mV
     -
     - ctle
   * - slicer
     - input common mode from ctle2, and ctle2's gain to the pins
     - 0.460 V, 1.53
     - 0.412 V, 1.73
     - 0.513 V, 1.42
     -
     - slicer
   * - slicer
     - trim span at the end codes, smaller polarity
     - 182.4 mV
     - 173.2 mV
     - 191.8 mV
     - 80 mV or more
     - slicer
   * - slicer
     - largest trim step
     - 2.98 mV
     - 2.82 mV
     - 3.19 mV
     - under 4 mV
     - slicer
   * - slicer
     - input-referred noise, rms differential (R18)
     - 5.54 mV
     - 6.07 mV
     - 5.11 mV
     -
     - model
   * - slicer
     - input bandwidth from the pins (R18)
     - 23.8 GHz
     - 23.7 GHz
     - 23.6 GHz
     -
     - slicer
   * - slicer
     - sampling instant after the clk pin's crossing (R7)
     - 0.7 ps
     - 1.5 ps
     - 0.0 ps
     -
     - slicer
   * - slicer
     - clock to SR-latch output, 5 mV input
     - 28.3 ps
     - 36.3 ps
     - 23.5 ps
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
     -
     - dff
   * - dff
     - setup and hold slack in the demux's first level
     - 28.0, 28.0 ps
     - 25.7, 28.0 ps
     - 29.6, 28.0 ps
     - 15 ps or more at ss
     - dff, with the demux's clock placement
   * - demux
     - errors in 136 bits, power
     - 0, 51.6 uW
     - 0, 45.1 uW
     - 0, 61.3 uW
     -
     - demux

The figures above moved when the benches took their real surroundings
(``signoff sim signoff/lane.toml BENCH --corner C`` for sdc, xtc_ac and ctle).
The bias leaf gives the SDC's tail about 17% more current than the two-fin
diode that it replaces (1490 against 1277 uA at tt), so the SDC's gain and load
drop rise, and its gain shift at ss doubles from 4.5% to 8.9% because the
tap-side device reaches the edge of triode with the tap at vdd. The canceller's
inputs now sit at the SDC's own output common mode (0.48 V at ss, against
0.515 V for the stand-in sources), and its adder gain at ss rose from 0.36 to
0.39. Its poles from the source are now taken from the SDC's input, so they
include the SDC's output pole (8.1 to 7.6 GHz for the low-pass at ss), while
the poles at the filter pins moved by under 0.05 GHz. ctle2 is biased from the
bias leaf (535 against 455 uA at tt) and loaded by both slicers through their
12 kohm input resistors instead of 3 fF. With both changes its gain at 8 GHz at
ss rose from 4.43 to 5.15, and its flatness with cal high from -2.51 to
-1.81 dB.

The targets are those of the front end at the 2.5 GHz pole, which is not
built yet, so the SDC, the pole, the adder gain and the CTLE of the lane miss
them (signoff/pending). The demux's first level takes both slicer outputs on
one 4 GHz edge, placed 97 ps after s0 changes and 34.5 ps after s180 changes,
and the next change of s0 comes 28 ps after it. Its setup slack is therefore
34.5 ps less the flip-flop's setup time and its hold slack 28 ps less its hold
time, with the setup and hold from the dff bench at the corner. The second
level and the retiming rank have more.

The synthetic aggressor of xtc_residual is an ideal derivative of the
neighbour's edge. Through the real channel the residual at the adder output is
larger (lane bench, model), because at 1W the coupling is strong enough that the
crosstalk is no longer a pure derivative of the received neighbour signal.

Crossed corners
---------------

Every block's shortest bench and the lane bench are run outside CI at the
crossings that the specification's ranges allow: slow devices cold (ss at 0 C
and 0.665 V), fast devices hot at low supply (ff at 100 C and 0.665 V), and
passives against transistors (ff devices at 0 C and 0.735 V with every resistor
and capacitor 15% high, ss devices at 100 C and 0.665 V with them 15% low). The
first two are ``signoff sim signoff/lane.toml BENCH --corner ss --at temp=0``
and ``--corner ff --at temp=100 --at vdd=0.665``. signoff refuses an --at of
rscale or cscale for a deck whose own text does not use them, so the passives
crossings of the block benches run outside signoff, from copies of the ff and
ss run folders with the rscale and cscale lines of the deck changed and ngspice
run by hand. The lane bench is a command bench, for which signoff takes
``--at rscale=1.15 --at cscale=1.15``, and ``make crossings_lane`` runs it at
the four settings and at both wire loads into doc/crossings_lane.txt. The block
table is written by ``make crossings``, which runs the twelve block benches in
this way and records every figure they print, and every run that failed with
its reason, in doc/crossings_blocks.txt. Its run on commit aba0129, whose
blocks are those of the lane here, gave the figures below with every one of
its 48 runs ok, except that the CTLE's gains at 10 MHz and 8 GHz with passives
1.15 read 1.6449 and 6.9847.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 0 C
     - ff, 100 C, 0.665 V
     - ff, passives 1.15
     - ss, passives 0.85
     - bench
   * - vref ripple at 16 and 8 Gb/s, refsel low
     - 0.87, 1.11 mV
     - 1.20, 1.84 mV
     - 1.19, 1.49 mV
     - 0.95, 1.51 mV
     - term
   * - vref shift over 800 equal bits, refsel on the DAC
     - 0.0001 mV
     - 0.0007 mV
     - 0 mV
     - 0.0006 mV
     - term_longrun
   * - DAC span, largest step, settling
     - 181.4 mV, 3.00 mV, 15.5 ns
     - 181.2 mV, 3.00 mV, 8.4 ns
     - 201.1 mV, 3.28 mV, 12.5 ns
     - 180.4 mV, 3.07 mV, 10.8 ns
     - vrefdac
   * - SDC gain, gain shift parked to data, saturation margin
     - 2.64, 3.0%, -47.3 mV
     - 2.18, 6.1%, 4.0 mV
     - 3.36, 9.0%, -36.9 mV
     - 1.74, 1.3%, -66.4 mV
     - sdc
   * - adder gain, VGA1 and VGA3 gain at code 7, saturation margin
     - 0.434, 1.12, 0.65, -128.8 mV
     - 0.311, 0.86, 0.52, -78.3 mV
     - 0.348, 1.67, 0.98, -59.9 mV
     - 0.364, 0.77, 0.45, -132.5 mV
     - xtc_ac
   * - pole tracking of the lpf and hpf
     - 2.0%
     - 2.6%, missed
     - 1.3%
     - 1.0%
     - xtc_ac
   * - best code and residual, synthetic aggressor, lane 1 and lane 3
     - 4, 0.040; 4, 0.107
     - 7, 0.058; 6, 0.070
     - 2, 0.043; 2, 0.121, below code 4
     - 7, 0.242; 7, 0.125, at the end code
     - xtc_residual
   * - CTLE gain at 10 MHz and at 8 GHz, flatness with cal high, saturation margin
     - 2.06, 6.43, -1.91 dB, -64.6 mV
     - 1.33, 2.88, -1.15 dB, 27.4 mV
     - 1.65, 6.99, -2.02 dB, 31.4 mV
     - 1.42, 2.76, -0.97 dB, -55.7 mV
     - ctle
   * - slicer trim span, largest step
     - 173.0 mV, 2.80 mV
     - 173.7 mV, 2.82 mV
     - 192.2 mV, 3.49 mV
     - 172.9 mV, 2.87 mV
     - slicer
   * - clock buffer delay and duty cycle
     - 26.2 ps, 49.8%
     - 22.6 ps, 49.5%
     - 19.6 ps, 49.4%
     - 28.6 ps, 50.2%
     - clkbuf
   * - flip-flop setup and hold
     - 8.2, 0.05 ps
     - 6.2, 0.07 ps
     - 4.9, 0.01 ps
     - 8.8, -0.04 ps
     - dff
   * - demux errors over 136 bits
     - 0
     - 0
     - 0
     - 0
     - demux
   * - bias settling after pd falls, vcm
     - 15.4 ns, 0.475 V
     - 11.2 ns, 0.476 V
     - 14.4 ns, 0.523 V
     - 13.1 ns, 0.479 V
     - bias

Every row that these benches carry in CI holds at the crossings, except the
saturation margins, which are open at ss as well. Three block targets are
missed. The pole tracking is 2.6% fast and hot against 2%. With passives 15%
high on fast devices the canceller's best codes fall to 2, below the 4 to 7
that the VGA sizing aims at, and with passives 15% low on slow devices they
reach the end code 7. The slicer bench first printed no figures fast and hot,
because its dc sweep of the trim ladder ended code 25 on a point that is not a
solution of the circuit (-96.18 mV after -96.09 mV), so the ladder read as not
monotonic. The bench now solves each code as an operating point of its own
(doc/design_notes.rst, Trim ladder misread fast and hot), and the figures fast
and hot come from ``signoff sim signoff/lane.toml slicer --corner ff --at
temp=100 --at vdd=0.665`` on commit af304a7, whose ladder rises at every code,
and make crossings on aba0129 reads the same figures.

.. list-table::
   :header-rows: 1

   * - lane bench
     - ss, 0 C
     - ff, 100 C, 0.665 V
     - ff, passives 1.15
     - ss, passives 0.85
   * - codes from the logic, VGA lane 1 and lane 3, trims, reference DAC
     - 5, 3; 63, 63; 36
     - 6, 5; 63, 63; 30
     - 3, 2; 64, 64; 33
     - 7, 6; 63, 63; 30
   * - bit errors over the bits compared
     - 0 of 848
     - 0 of 280
     - 0 of 280
     - 0 of 848
   * - eye height and width
     - 187.0 mV, 0.337 UI
     - 29.6 mV, 0.337 UI
     - 121.5 mV, 0.285 UI
     - 9.7 mV, 0.199 UI
   * - model eye agreement
     - 0.093
     - 0.141
     - 0.304
     - 0.314
   * - the same with 0.30 fF on every net
     - 174.3 mV, 0.333 UI, agreement 0.132
     - 28.4 mV, 0.336 UI, agreement 0.142
     - 122.7 mV, 0.289 UI, agreement 0.304
     - 8.8 mV, 0.190 UI, agreement 0.329

Slow and cold the logic trains codes 5 and 3, and the lane reads no error over
848 bits and an eye of 187.0 mV and 0.337 UI over 832 bits, the largest of the
four settings. Before
TARGET was referred to lane 1's off reading, training ended there with the lane
3 time-out flag, because lane 3's best reading of 40 trim steps grows with the
chain's gain, which is highest slow and cold (the CTLE's 6.43 at 8 GHz, against
5.15 at ss), and TARGET was a fixed reading of 36 (doc/design_notes.rst, Lane
3 timed out slow and cold on a fixed TARGET). Fast and hot at 0.665 V the lane
carries the data, but its eye is 29.6 mV and 0.337 UI, below the 40 mV that
the specification sets at ss, because the chain's gain is lowest there (the
CTLE's 2.88 at 8 GHz, against 3.59 at ff). With fast devices and high passives
the width is 0.285 UI, and the model's eye (84.6 mV) misses the transistor eye
by 0.304. With slow devices and low passives the lane still reads no error over
848 bits, but the eye is 9.7 mV and 0.199 UI: the SDC's gain falls to 1.74 and
the VGAs end at codes 7 and 6. Each of these stands in signoff/pending under
crossed_corners. The gains follow the fixed 20 uA reference and the resistors'
spread (review item R31), and three attempts with a constant-gm bias are
recorded in doc/design_notes.rst (Gains moving with the corner on a fixed
reference).

The lane table is ``make crossings_lane`` on commit 71b8779
(doc/crossings_lane.txt), whose eight runs, four settings at two wire loads,
all printed their figures. Its figures at 0.15 fF are those of the earlier
runs of each setting to the digits shown (``signoff sim signoff/lane.toml lane
--corner ss --at temp=0`` on commit 400485b, fast and hot on 67f077e, and the
passives crossings with a hand-made header on beec3df).

Power
-----

Lane 2 draws 5.0 mW at tt (lane bench, 0.311 pJ/bit at 16 Gb/s), against a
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
     - 1.04 mW
     - 1.2 mW
     - sdc
   * - two VGAs and adder
     - 0.46 mW
     - 3.5 mW
     - xtc_ac
   * - two CTLE stages
     - 0.37 mW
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
   * - bias and reference DAC
     - 0.10 mW and 0.03 mW
     - 0.2 mW
     - bias, vrefdac (49 uA at code 32)

Idle
~~~~

In idle, pd is high, the clock buffers are disabled by en, every code is held
and the partner parks the line at vdd. The idle bench (benches/idle.sp) runs
lane 2 in transistors awake at 16 Gb/s with PRBS7, in idle, and through a
quiet wake, and prints the ratio of the supply powers and the time for nbias to
settle within 1% after pd falls. The codes are held at mid values, because the
power hardly depends on them.

.. list-table::
   :header-rows: 1

   * - corner
     - awake
     - idle
     - ratio (stretch, 0.10 or less)
     - bias settling
   * - tt, 25 C
     - 5.05 mW
     - 19.9 uW
     - 0.0039
     - 7.7 ns
   * - ss, 100 C
     - 4.40 mW
     - 20.8 uW
     - 0.0047
     - 11.0 ns
   * - ff, 0 C
     - 5.77 mW
     - 25.0 uW
     - 0.0043
     - 5.7 ns
   * - ff, 100 C
     - 5.88 mW
     - 36.6 uW
     - 0.0062
     - 6.5 ns

The runs are ``signoff sim signoff/lane.toml idle --corner C``, and ``--at
temp=100`` at ff (row idle_power_ratio_hot); the CI run of commit 6720a87 gave
the same figures. The bench's reference current
source stays on in idle, where the bias's pd switch returns it to vdd. A chip
reference that kept its 20 uA flowing would add up to 14 uW.

Budget
------

``scripts/budget.py`` reads one sign-off run folder and prints the noise,
jitter and power of lane 2 at each corner, and the Q that each eye leaves. The
eye is taken as a diamond of height h and width w, with slope s = h / (w UI / 2),
and Q = (h / 2 - s sigma_t) / sigma_v, where sigma_v is the model's noise at
the slicer input and sigma_t the root sum of squares of the bench clock's
assumed jitter and the clock buffer's own. The rate is that of a bit on the
inner eye at the centre phase. CI prints the table for its own run (``make
budget RUNS=build/signoff/lane/spec``). The table below is the one that the CI run of commit 6720a87 (``bash
.ci/run`` on a clean clone) printed for its own sign-off run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - receiver noise at the slicer input, rms
     - 12.50 mV
     - 11.82 mV
     - 12.25 mV
   * - slicer noise, input-referred, rms
     - 5.54 mV
     - 6.45 mV
     - 5.11 mV
   * - noise at the slicer, rms
     - 13.68 mV
     - 13.46 mV
     - 13.27 mV
   * - bench clock jitter assumed by the model, rms
     - 1.000 ps
     - 1.000 ps
     - 1.000 ps
   * - clock buffer jitter, input stage, rms
     - 0.141 ps
     - 0.212 ps
     - 0.102 ps
   * - total jitter, rms
     - 1.010 ps
     - 1.022 ps
     - 1.005 ps
   * - energy per bit, transistors
     - 0.311 pJ/bit
     - 0.271 pJ/bit
     - 0.355 pJ/bit
   * - power at 16 Gb/s
     - 4.98 mW
     - 4.34 mW
     - 5.68 mW
   * - errors over 1,048,576 bits, *model*
     - 0
     - 60
     - 2
   * - Q and rate, model's long eye
     - 3.19, 7.0e-4
     - 2.20, 1.4e-2
     - 2.99, 1.4e-3
   * - Q and rate, transistor eye
     - 3.83, 6.4e-5
     - 3.62, 1.5e-4
     - 2.91, 1.8e-3

The clock buffer's jitter comes from a .noise of its gated input stage over
that stage's own slope (benches/clkbuf.sp, clkbuf_jitter_fs), so it is a
lower bound: the later stages are left out, because the held buffer is
bistable and has no operating point at its crossing. At ss the model's long
eye leaves a Q of 2.2 for its worst pattern after noise and jitter, so errors
are expected there, and the model counts 60 in a million bits at 16 Gb/s. Noise, 13.5 mV rms, is the binding term.

.. image:: bathtub_ss.png

The bathtub is the model bench at ss (``plots.py bathtub`` on its run folder):
the estimated error rate at 16 Gb/s against the sampling phase from the bench
instant, with the trained codes, trims and reference, 13.5 mV rms of noise and
1.0 ps rms of jitter over 1,048,576 PRBS bits. At the bench instant the
estimate is 5.0e-5, against 60 errors counted (5.7e-5). The lowest rate is
3.3e-7, 4.9 ps ahead of the bench instant (doc/design_notes.rst, Model).

Noise by block
~~~~~~~~~~~~~~

The receiver's .noise deck prints each device's integrated noise at the
slicer input from 1 MHz to 50 GHz, and the model bench sums these in
quadrature by instance path and prints each block as
receiver_noise_<block>_mv (mV rms, differential). The blocks are lane 2's
front end with its low-pass and the high-pass replicas on its outputs
(lane2_front), each neighbour's front end with its own bias and filters
(lane1_front, lane3_front), the canceller's two high-pass filters (hpf), the
VGAs and adder (vga_adder), the CTLE (ctle), the two slicers as loads
(slicer_load) and the bias with its reference shunt (bias). The bench fails
when a device falls in no block or when the blocks miss the total by more
than 1%. ``scripts/budget.py --noise`` prints the table beside the plan.

.. list-table::
   :header-rows: 1

   * - source, referred to the slicer input at ss
     - model bench
     - plan
   * - lane 2's termination, SDC and low-pass
     - 1.90 mV
     - 2.5 mV
   * - lane 1's front end
     - 1.89 mV
     -
   * - lane 3's front end
     - 1.08 mV
     -
   * - lanes 1 and 3 front ends together
     - 2.18 mV
     - 3 mV
   * - high-pass filters of lanes 1 and 3
     - 5.51 mV
     -
   * - VGAs and adder
     - 9.01 mV
     - 4 mV
   * - CTLE
     - 4.44 mV
     - 5 mV
   * - slicers as loads
     - 0.33 mV
     -
   * - bias
     - 0.02 mV
     -
   * - receiver total
     - 11.82 mV
     - 7.5 mV
   * - slicer
     - 6.45 mV
     - 6.4 mV
   * - total at the slicer
     - 13.46 mV
     - 9.9 mV

The run is ``signoff sim signoff/lane.toml model --corner ss`` and then
``scripts/budget.py --noise --corner ss build/signoff/lane.sim.model/spec``.
The VGAs and adder and the canceller's high-pass resistors give most of the
excess over the plan (doc/design_notes.rst, Model).

Block targets
~~~~~~~~~~~~~

``make targets`` closes lane 2 at ss with behavioural blocks
(model/behaviour.py) on the channel model and prints the block targets. Each
block is a gain with its poles and zeros, a tanh output limit and a noise
density. The VGA units put each neighbour's best gain at code 5.5, so the
residual is the worse of codes 5 and 6. The short window is the lane run's
stimulus and window, the long window the model's 1,048,576 bits, and q_long is
half the long-window height, less twice the slicer's offset after trim, over
the total noise. The noise densities are the split that gives q_long of 7
with the least power. A stage's power follows from its density as
gm = 8kT A (1 + gamma A) / e^2 at gm/Id of 12 /V and gamma of 1, and the SDC
also drives three filter resistors. The adder gain is chosen from 1.5, 2 and
2.5, and the CTLE's zeros from a grid, with the tap-to-slicer gain held at 2.5.

.. list-table::
   :header-rows: 1

   * - pole at tt (at ss)
     - residual, lane 1 and 3
     - short eye
     - long eye
     - power of SDC, adder and CTLE
   * - 2.00 GHz (1.51)
     - 0.194, 0.252
     - 0.367 UI, 254 mV
     - 0.260 UI, 184 mV
     - 35.3 mW
   * - 2.25 GHz (1.70)
     - 0.201, 0.260
     - 0.363 UI, 283 mV
     - 0.255 UI, 201 mV
     - 29.7 mW
   * - 2.50 GHz (1.89)
     - 0.208, 0.265
     - 0.364 UI, 281 mV
     - 0.258 UI, 201 mV
     - 25.1 mW
   * - 2.75 GHz (2.08)
     - 0.214, 0.274
     - 0.365 UI, 278 mV
     - 0.261 UI, 202 mV
     - 21.7 mW
   * - 3.00 GHz (2.27)
     - 0.210, 0.282
     - 0.362 UI, 236 mV
     - 0.229 UI, 123 mV
     - 110 mW

Every pole meets the residual and the short window except 3.0 GHz, whose
lane 3 residual is 0.282. No pole meets the plan's energy rows of 2.0 mW for
the SDC, 3.0 mW for the VGAs and adder and 2.5 mW for the CTLE. The targets
below are those of 2.75 GHz, the least power.

.. list-table::
   :header-rows: 1

   * - block at ss
     - gain
     - poles and zeros
     - swing at 10% compression
     - noise density at the output
     - power (plan)
   * - SDC
     - 1.00
     - bandwidth 15 GHz
     - 97 mV
     - 2.01 nV/rtHz
     - 3.71 mW (2.0)
   * - lpf and hpf
     - 1
     - pole 2.75 GHz at tt, 2.08 GHz at ss
     -
     - 3.53 nV/rtHz (263 ohm, 220 fF at tt)
     - in the SDC
   * - VGA 1, VGA 3
     - 0.205 and 0.108 a unit, codes 6 and 5
     -
     -
     - in the adder
     - in the adder
   * - adder
     - 2.50
     - output pole 15 GHz
     - 134 mV
     - 3.28 nV/rtHz
     - 11.04 mW (3.0)
   * - CTLE
     - 1.00 at dc, 9.45 at 8 GHz
     - zeros 1.5 and 4 GHz, poles 15 and 15 GHz
     -
     - 1.18 nV/rtHz at its input
     - 6.91 mW (2.5)
   * - slicer
     -
     -
     -
     - 6.4 mV rms, offset 5 mV
     - (0.8)

With these targets the short-window eye is 0.365 UI and 278 mV and the
long-window eye 0.261 UI and 202 mV. The receiver's noise at the slicer is
12.1 mV rms (13.7 mV with the slicer), which gives q_long of 7.00 and
1.76 pJ/bit with the plan's other energy rows. The run is ``make targets``
(190 CPU seconds on one core).

Flow
----

rx_ctrl is placed and routed with the ASAP7 standard cells by the stock
OpenROAD-flow-scripts in ``$FLOW_HOME`` (platform asap7). The flow bench,
``scripts/flow.py``, runs the flow in its own run folder on the RTL of rtl/,
with the settings of flow/config.mk and the constraints of flow/rx_ctrl.sdc.
Yosys reads the SystemVerilog with read_slang and maps it to the slow
libraries. Floorplan, placement, clock tree, routing and the final timing see a
slow corner (SS, 0.63 V, 100 C) and a fast one (FF, 0.77 V, 25 C), and hold is
repaired with a margin of 10 ps at both. Regular and low-threshold cells are
used.

The flow reads run-time copies of the kit's Liberty files, which the script
writes into the run folder (liberty/) without the cells of the platform's
DONT_USE_CELLS and without their internal power tables. The timing tables are
the kit's, but the power that the flow's own reports print leaves out internal
power and is not a figure of the block. Pin access is computed once, in global routing,
and the detailed router takes the access points from the database. Global
routing keeps 80% of M2 and 40% of M3 free for the detailed router
(flow/fastroute.tcl), against 25% on the other layers.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - constraint
     - value
   * - clk_1g
     - 1000 ps, rising edge at 0
   * - clk_2g
     - 500 ps, rising edge at 0, synchronous to clk_1g
   * - clock uncertainty
     - 10 ps
   * - din
     - input delay 100 ps from clk_2g
   * - other inputs
     - input delay 200 ps from clk_1g, driven by BUFx2
   * - outputs
     - output delay 200 ps to clk_1g, 4 fF load
   * - derate, both corners
     - 0.95 early, 1.05 late

The crossing of deser from clk_2g to clk_1g carries no exception. Its word
and toggle change on the same clk_2g edge, and clk_1g samples them either
500 ps later or on the shared edge, which are the default setup and hold
checks between the two clocks.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - figure
     - limit
     - value
   * - violations after detailed routing
     - 0
     - 0
   * - setup slack, slow corner
     - 0 ps or more
     - 54.22 ps
   * - hold slack, slow corner
     - 0 ps or more
     - 53.99 ps
   * - setup slack, fast corner
     - 0 ps or more
     - 276.08 ps
   * - hold slack, fast corner
     - 0 ps or more
     - 18.77 ps
   * - derate applied, smaller of late and early
     - 5% or more
     - 5.000%
   * - cells, taps and ties included, fillers excluded
     -
     - 5,477
   * - core area
     -
     - 1,499.1 square um
   * - utilisation of the core
     -
     - 43.8%
   * - flow wall time, NUM_CORES=2
     -
     - 513 s
   * - flow CPU time, NUM_CORES=2
     -
     - 871 s

The slacks are the worst of each corner in the flow's final report step, with
the parasitics extracted by OpenRCX (reports/6_corners.rpt, written by
flow/corners.tcl). The violation count is the detailed router's last. The
derate is measured in OpenROAD on the final database with flow/rx_ctrl.sdc
(flow/derate.tcl): the arrival of the worst clk_1g register path with and
without the derate, late at the slow corner and early at the fast one. The
figures are from ``NUM_CORES=2 signoff sim signoff/lane.toml flow --corner
tt`` on commit 60e0970, the command of ``make flow``. The whole command took
518 s of wall time and 878 s of CPU time (user and system, ``/usr/bin/time
-v``), of which the detailed router took 312 s and 591 s. The flow's own
figures above cover the Liberty copies and the flow up to the final report,
without the derate run. The same command gave the same slacks, cells and
area with NUM_CORES=1 (826 s of wall time, 827 s of CPU time) and in the CI
run of commit b3299cf with four threads (540 s, 998 s). Without NUM_CORES
the script takes the machine's core count, at most 2. The bench
stops at the final report, so it writes no GDS, and the flow's ``make lvs``
fails as installed, so the script does not call it.

.. image:: flow_layout.png

The routed layout of the same run, M1 to M6 over the cells' active area, is
drawn from its 6_final.gds. ``make flow_gds FLOW_RUN=RUNDIR`` streams the GDS
in the run folder, with RUNDIR the bench's run folder
(build/signoff/lane.sim.flow/spec/flow/tt), and ``$PYTHON_EXE
scripts/layout_plot.py RUNDIR doc/flow_layout.png`` draws it. ``make plots``
does both for the run folder of a sign-off run.

Continuous integration
----------------------

The whole of ``bash .ci/run`` on a clean clone of commit 38974b5 with an empty
HOME (build from source, tests, ``signoff run signoff/lane.toml`` with every
bench that a row reads at its corners, the four faults and the budget) took
2595 s on 8 cores and 202.8 CPU minutes (user and system of the whole command,
``/usr/bin/time -v``). The rows took 1923 s and the faults 568 s. It ended in
SIGNOFF OPEN, with every failed row in signoff/pending, and four of four
faults were caught. That run shared its machine with ``make crossings_lane``
(one or two ngspice processes), so it meets the 60 minutes of wall time but
misses the 200 CPU minutes by 2.8. The CI run of commit a3a54ee, alone on its
machine, took 2291 s and 196.6 CPU minutes, with the rows in 1752 s and the
faults in 449 s. Between the two the slicer bench solves each trim code as its
own operating point, which took the same CPU time as the dc sweep in paired
runs at tt (136 and 146 s against 127 and 151 s), and the logic bench gained
one case. The CI run of commit b3299cf, with the flow on four threads, took
2355 s and 201.6 CPU minutes.

.. list-table:: Longest benches of the run of a3a54ee
   :header-rows: 1

   * - bench
     - wall time
     - CPU time
   * - lane at ss, 900 bits
     - 1504 s
     - 1287 s
   * - lane at ss with 0.30 fF, 900 bits
     - 1182 s
     - 1178 s
   * - lane at ff, 330 bits
     - 870 s
     - 690 s
   * - lane at tt, 330 bits
     - 814 s
     - 661 s
   * - flow, two threads
     - 796 s
     -
   * - idle at ff, 100 C
     - 444 s
     -
   * - xtalk at ss
     - 439 s
     - 958 s
   * - lane_worst at ss
     - 425 s
     - 676 s

Wall times are the spans of the run folders and CPU times the sum of the
bench's simulator and training processes (cpu.json). The two lane runs at ss
are the critical path. Their transients took 1.1 to 1.3 CPU seconds a bit,
against 2.4 to 2.8 in the CI run of commit dd4027b (4826 s, 400.8 CPU
minutes), which shared its machine with three lane runs outside CI.
