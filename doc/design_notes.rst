Design notes
============

Each entry is a failure met during design, its cause and the fix. Entries are
grouped by block.

Entries marked "second front end" belong to the front end designed for the
review of the first lane (a linear SDC of gain 0.9, the canceller's pole at
2.5 GHz and a CTLE with 16.75 dB of peaking at ss). Each of its blocks met most
of its own rows, but together they closed the lane's eye, so the lane keeps
the first front end. The entry "Second front end closed the eye" under Lane
gives the figures.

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
   0.2 V and the input sits near vdd. Fix: the gain is lowered to about 0.9
   and the pair is degenerated, as in the next entry.

Degenerated SDC short of 10% at ss (second front end)
   At ss the tap spans 0.415 V to 0.715 V against a supply of 0.665 V. The
   tap-side device must stay saturated at the top of that range while its tail
   stays saturated at the bottom, which leaves room for a load drop of only
   about 0.12 V. With that drop the pair's current swings by about 60% of its
   bias at +-150 mV, and its 1/gm grows at both ends. The attempts below ran
   in benches/sdc.sp into the canceller load, where compression is the largest
   change of the incremental gain over +-150 mV of tap minus vref against its
   value at zero.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Gain tt / ss / ff
        - Compression at ss
        - Result
      * - rvt pair of 192 fins, split tails of 208 fins, 250 ohm between the
          sources, 200 ohm loads
        - 0.88 / 0.83 / 0.89
        - 15.5%
        - 13.7% at tt and 16.2% at ff, set by the pair's 1/gm
      * - slvt source followers at 10 uA per fin ahead of an lvt pair
        - ss only, 0.31 to 0.99
        - 74% to 137%
        - the followers drop 0.35 V at ss, so the tails sit at 13 mV to 84 mV
      * - resistors from each source to vss in place of the tails
        - ss only, 0.55 to 0.78
        - 30% to 64%
        - too little current for the headroom left
      * - lvt pair with split tails
        - ss only, 0.64 to 0.78
        - 19% or more
        - the tap-side device enters triode at +150 mV
      * - single rvt pair with tails of 224 fins, 180 ohm, 210 ohm loads and a
          crossed lvt pair of 32 fins at 80 uA
        - 0.88 / 0.83 / 0.90
        - 9.0%
        - parked gain 3.5% low at ss
      * - stacked rvt pair plus a crossed rvt pair of 48 fins at 30 uA with
          100 ohm between its sources
        - 0.91 / 0.86 / 0.92
        - 7.6%
        - 9.5% once fed from the bias leaf, see below
      * - stacked rvt pair of 320 fins, tails of 184 fins, 210 ohm, 230 ohm
          loads, crossed rvt pair of 32 fins at 25 uA with 50 ohm
        - 0.89 / 0.85 / 0.91
        - 8.0%
        - kept, 7.9% at tt and 9.2% at ff, bias leaf in the bench

   Fix: the crossed pair's gain peaks at zero input and is taken from the main
   pair's, so their sum stays flat where the main pair alone falls. The single
   rvt pair then lost 3.5% of gain when parked, because its drain-source
   voltage fell from 0.34 V to 0.24 V and its output conductance rose by 60%.
   Stacking two rvt devices in each arm holds the parked gain within 2%.

SDC bench bias read low (second front end)
   Every attempt above but the last ran from a bare two-fin diode fed with
   the 20 uA reference. The bias leaf sets nbias 21 mV higher at ss (0.383 V
   against 0.362 V), because its diode works at a small drain-source voltage,
   so the SDC drew 10% more current in the lane and the sixth attempt went from
   7.6% to 9.5% compression and from 1.7% to 2.6% gain shift. Fix: the bench
   feeds each copy from its own bias leaf, and the tails were cut from 208 to
   184 fins.

SDC response stays within 3 dB to 100 GHz (second front end)
   Into the canceller load the response dips by 1.9 dB near 16 GHz, where the
   hpf replicas and the lpf look resistive, and rises again above it, so the
   -3 dB search found no crossing. Fix: the bench reports 100 GHz, the end of
   its sweep, when the response never falls 3 dB, and prints the loss at
   16 GHz beside it.

Term bench stalled
   A deck with two repeating PRBS sources and a 1 us hold in one run stopped
   with a time step too small at 242 ns. Fix: separate PRBS and hold circuits
   selected by a parameter, with the step capped at 5 ps and 20 ps.

Probe names of port nets
   Probes such as x.xterm.vref returned no vector, because a port net takes the
   parent's name. Fix: probe x.vref.

Reference followed the payload
   With vref taken from a 50 ns low-pass of the tap in data, 800 equal bits
   moved vref by 56 mV at tt, because the filter settles to whatever the line
   carries. Fix: in data vref is a trained 6-bit DAC referred to vdd, selected
   by refsel high, and the low-pass is used only in parked calibration. The
   shift over 800 equal bits is now under 0.001 mV at every corner
   (term_longrun).

Held reference leaked and went stale
   The held vref (1 pF behind a one-fin transmission gate) drifted
   0.22 mV/us at ss, and a retrain after an idle in the final check started
   from a held data-mean level. Fix: nothing is held on a capacitor. The DAC
   code is kept in the logic's registers, and the tracking filter is selected
   only while the lanes are parked.

Tracking ripple of 4.9 mV at 8 Gb/s
   A single 50 ns pole let through 4.9 mV peak-to-peak of PRBS7 at 8 Gb/s at
   ff, where rscale and cscale shorten the time constant to 36 ns. Fix: two
   poles of 25 ns and 20 ns (12.5 kohm with 2 pF, then 25 kohm with the
   0.8 pF on vref).

Kickback of the SDC gate on vref
   The first two-pole filter had only 0.1 pF on vref and gave 11.4 mV of
   ripple at 16 Gb/s and 12.4 mV at 8 Gb/s at ff, although the filter node
   itself moved by 3.4 mV. The SDC's reference gate couples the 88 mV swing of
   its tail onto vref. Fix: 0.8 pF from vref to vdd, which the DAC must also
   drive.

DAC too slow for 0.8 pF
   A 64-tap string DAC with a six-deep PMOS tree settled a full-scale code
   change in 20.4 ns at tt with 2-fin switches, 21.1 ns at ss with 4-fin
   switches and 15.5 ns at ss with 8-fin switches, all into 0.1 pF. Its output
   resistance, about 24 kohm at ss from the settling, could not drive 0.8 pF.
   It also held 153 transistors, which every front end of the lane run
   carries. Fix: an R-2R
   ladder (12 kohm legs, 6 kohm series) with a 2.33 kohm shunt to vdd, so the
   span is 0.28 vdd and the output resistance about 1.7 kohm. Each leg is
   driven by a NAND of its code bit and pdb, whose 24-fin pull-up and
   48-fin series pull-down keep the leg mismatch under 0.1 step.

Term bench slow with the DAC
   Five front ends with their DACs in one 270 ns PRBS run did not finish in
   20 minutes at ff. Fix: the tracking circuits use the term and sdc leaves
   with a source on vdac behind the open switch, only the probed nodes are
   saved, and the parked levels come from an operating point of two full
   front ends in a second phase.

DAC bench stopped at ff
   With 20 ps code edges and a 20 ps step limit the run stopped with a time
   step too small at the first code change at ff. Fix: 100 ps code edges and
   a 5 ps step limit.

Reference in idle
   With refsel high nothing in the reference drifts in idle, so a long idle
   needs no retraining of the reference. pd high lifts every DAC leg to vdd,
   vref rises to vdd and the ladder draws no current. On wake vref returns to
   the trained code within the DAC settling time (16.7 ns at ss), inside the
   50 ns settle timer.

Canceller
---------

VGA optima near code 0.6 after the pole moved (second front end)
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

Adder main-path gain of 1.5 not reached with a linear output (second front end)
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
   output resistance moves by about 2 between ss and ff. Not fixed. A lower
   input common mode from the SDC is the most direct way to open the window.

   Four more designs were run in the same working deck, now with ctle2 as the
   load. Gains are from the lpf output at low frequency and compression as
   above (xtc_ac's main_compression_pct), at tt unless three corners are
   given (tt, ss, ff).

   ==  ==========================================  ==================  ====================  ===============
   #   change                                      gain                compression           output CM
   ==  ==========================================  ==================  ====================  ===============
   4   CMFB on a stacked slvt bleed, 2 kohm        2.18 and 2.10       61% and 50%           0.39 and 0.48 V
       loads, 128-fin lvt pair on resistive
       tails (two bleed sizes)
   5   200 ohm loads, a weak-inversion bleed of    1.31, 1.14, 1.39    7.8%, 8.9%, 9.2%      0.49 V at every
       194 uA a side, 256-fin rvt pair on 120                                                corner
       ohm tails, 400 ohm degeneration
   6   24-fin slvt pair, 2 and 3 kohm loads, a     1.02 and 1.49       9.4% and 30%          0.57 and 0.49 V
       weak-inversion bleed without CMFB
   7   the first adder with its degeneration       0.57, 0.50, 0.70    5.9%, 9.0%, 9.5%      0.473, 0.421,
       lowered from 9.1 to 2.4 kohm (committed)                                              0.491 V
   ==  ==========================================  ==================  ====================  ===============

   With resistor loads alone, a rising load supply (1.0 V in place of vdd)
   cut the compression from 23% to 5.8% at the same gain, so the main pair's
   triode region on the falling output sets most of it. Design 5 is linear
   but fails elsewhere (next entry). In design 6 the common mode follows the
   bleed size by 0.3 V, so a CMFB would be needed before any corner run. Wider
   tails at 1.5 uA per fin from a local mirror, with 1.5 kohm degeneration,
   gave 0.51 at 5.3% (ss) and 0.77 at 6.1% (ff), but the common mode then moved
   from 0.457 to 0.517 V over the corners, so it was not committed.

   Design 7 is the committed compromise. Its degeneration is the lowest that
   keeps compression under 10% at ss and ff, and the gain row is still missed
   by a factor of 2.6 to 3.

VGA path lost with a low-resistance adder load (second front end)
   Design 5 above reached 1.31 at tt with 7.8% compression, but its VGA gain
   at code 7 fell from 0.227 to 0.036 and the lpf's own pole fell from 2.51 to
   1.80 GHz. The VGAs drive the same output resistance as the main path, so the
   VGA optimum depends only on the ratio of the VGA transconductance to the
   main path's effective transconductance. That ratio fell 26 times, while a
   capacitive hpf divider can give back at most about 6 (a passband near 0.6).
   The 256 fins of gate added about 9 fF to the lpf's 22.2 fF. Fix: none of
   design 5 is kept. The main path's effective transconductance can rise by
   at most about 6 times over the first adder's 0.2 mS, so a gain of 1.5 needs
   an output resistance of at least about 1.2 kohm, and the input pair must
   stay near the first adder's gate area.

VGA optima after the adder gain rose (second front end)
   The main gain rose 1.75 times at tt, so each VGA must give 1.75 times more
   at its optimum, above code 7 with the old divider. Fix: the hpf series
   capacitor is 4.3 fF against 16.7 fF of shunt, the same 21 fF in all, so the
   pole and the tracking are unchanged. The optima below are from xtc_residual
   with ctle2 as the load.

   =======  ======================  ====================  ====================
   corner   optimum (lane 1, 3)     rounding cost         pole tracking
   =======  ======================  ====================  ====================
   tt       5.29, 5.08              0.004, 0.003          0.23%
   ss       4.36, 4.45              0.023, 0.032          0.90%
   ff       6.67, 6.62              0.012, 0.025          -0.56%
   =======  ======================  ====================  ====================

   The spread from 4.4 to 6.7 follows the adder gain, which now moves by 40%
   from ss to ff, so a design with a wider gain spread would push one corner
   out of codes 4 to 7. The fault patch hpf_old_pole, which left the hpf at
   the old pole, was regenerated against this schematic and failed the
   pole_tracking row (313% at tt). The patch and the row belonged to the
   second front end and were removed with it when the lane went back to the
   first front end, so the project has neither today.

Adder measured into a stand-in load (second front end)
   xtc_ac and xtc_residual loaded the adder with a 32-fin pair, well under the
   17.5 fF of the 384-fin equaliser stage. Fix: both benches load the adder
   with ctle2 itself (flat, on the bench supply), and xtc_ac prints the
   adder's own 3 dB bandwidth (adder_bw_ghz). With design 7 it is 8.08, 7.52 and 8.44 GHz at tt, ss and
   ff. The output noise is 2.10, 1.90 and 2.56 mV rms.

Integrated noise taken as a power (second front end)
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

Tails in triode at ss after the pole moved (second front end)
   With the canceller's pole at 2.5 GHz the pair needs far more degeneration.
   lvt pairs of 64 and 96 fins left their sources at 0.09 V at ss, so the
   split tails fell into triode and shunted Rs. The pair's dc gain rose from
   0.50 at tt to 0.91 at ss and its peaking fell from 12.5 to 8.7 dB. Stacked
   tails had no headroom left. Fix: slvt pairs at about 1 uA per fin, whose
   sources sit at 0.22 V at ss.

Peaking lost in the cal switch (second front end)
   A 64-fin switch in series with 57 fF gave 1.6 dB less peaking at ss than a
   512-fin one, because its on-resistance sets a pole with the capacitor.
   Fix: 512 fins.

Stage transfers taken from different runs (second front end)
   The first tuning script combined stage 1 from one cascade run with stage 2
   from another and read the peaking 0.7 dB above the testbench, because
   stage 2's degeneration changes its input load on stage 1. Fix: every pair
   of settings is simulated.

Eye cut at the end of the phase grid
   The eye measurement scanned one latency over phases from 0 to 1 UI and
   wrapped round at the ends, so an eye whose centre falls near a whole UI
   was closed at the end of the grid. A fully open eye read 0.81 UI, and a
   0.355 UI eye centred on the UI edge read 0.185 UI. Fix: model/measure.py
   follows the open region across the UI's ends at the best latency
   (tests/test_measure.py holds both cases).

Peaking short of 18 dB at ss (second front end)
   The planned 18 dB for the pair at ss was not reached at the setting that
   gives the widest eye. Each sizing was run in a two-stage AC deck before the
   model chose the degeneration:

   ============================================================  =============
   change                                                        peaking at ss
   ============================================================  =============
   lvt pairs of 64 and 96 fins, 0.88 mW                          7.5 dB
   slvt pairs of 128 and 192 fins, 1.1 mW                        13.5 dB
   slvt pairs of 384 and 576 fins, 1.2 mW, 64-fin switch         16.5 dB
   the same with a 512-fin switch, degeneration from the model   16.9 dB
   first-stage load from 500 to 520 ohm, for gain at 8 GHz       16.7 dB
   ============================================================  =============

   Settings that reach 18.2 to 18.7 dB at ss exist on the grid of
   scripts/tune_ctle.py (a first zero at 1.2 GHz), but they narrow the modelled
   eye at tt to 0.33 UI against 0.352 UI at the chosen setting. The stretch row
   ctle_peaking_slow_plan keeps the planned figure in view.

Load on the adder (second front end)
   The 384-fin first stage presents 17.5 fF per side at 8 GHz (8.6 fF at
   1 GHz), against 3.7 fF for the old 96-fin lvt stage. Fewer fins at the same
   degeneration and a 500 ohm load cost peaking and gain at 8 GHz:

   ======  ==============  =============  ==============
   fins    input at 8 GHz  peaking at ss  gain at 8 GHz
   ======  ==============  =============  ==============
   96      4.7 fF          13.8 dB        3.39 (tt)
   128     6.2 fF          14.8 dB        3.64 (tt)
   192     9.1 fF          15.9 dB        3.89 (tt)
   384     17.2 fF         16.9 dB        4.06 (tt)
   ======  ==============  =============  ==============

   Not fixed. The adder's output pole with this load is not in the tuning
   model, so the adder's own testbench must carry the ctle2 input as its load.

Headroom
--------

The saturation margin of a device is its drain-source voltage less the
saturation voltage that the BSIM-CMG model reports as the operating-point
variable vdssat (read in ngspice as ``@n.xdut.n1[vdssat]``). vdssat includes
velocity saturation, so no estimate from the gate overdrive is needed. The
sdc, xtc_ac and ctle benches print the smallest margin of the signal-path
devices of their block as saturation_margin_mv and write every device's
drain-source voltage, vdssat and margin to their logs, with the worst device
named. Each bench holds lane 2's tap at the two data levels, vdd and
vdd - 0.2 V, with vref from the DAC at the largest code whose level is at or
above vdd - 0.1 V (0.568 V at ss). Both VGAs are at code 7, where every
switched unit conducts through its direct pair. Bias and cal switches and the
adder's gate capacitors are not counted. The offset DAC is not built, so its
end codes are not in the table.

The table gives the margin in mV of each group of signal-path devices from the
SDC to the CTLE's outputs, the worse of the two sides of a pair. Its runs are
``signoff sim signoff/lane.toml BENCH --corner ss`` and ``signoff sim
signoff/lane.toml BENCH --corner ff --at vdd=0.665 --at temp=100`` for sdc,
xtc_ac and ctle.

==============================  =======  ===========  ============  ============
device group                    ss, tap  ss, tap      ff 100 C      ff 100 C
                                vdd      vdd - 0.2 V  0.665 V, tap  0.665 V, tap
                                                      vdd           vdd - 0.2 V
==============================  =======  ===========  ============  ============
SDC input device (tap side)          -8          356             4           345
SDC reference device                233          104           235           105
SDC tail                             20          -55            89             5
VGA1 tails                           -6           -6            59            59
VGA1 pairs                           80           71            69            66
VGA3 tails                           -6           -6            59            59
VGA3 pairs                           80           71            69            66
adder main pair                      80           39            40            19
adder tails                        -135         -123           -65           -59
adder PMOS bleeds                  -147         -138           -78           -76
CTLE stage 1 pair                    60           71            86            89
CTLE stage 1 tails                  -36          -45            30            27
CTLE stage 2 pair                    39           31            44            43
CTLE stage 2 tails                  -45          -42            53            53
==============================  =======  ===========  ============  ============

Saturation margins under 50 mV
   At ss every block from the SDC to the CTLE has a device under 50 mV, and the
   adder's tails and PMOS bleeds lie 123 to 147 mV inside triode. The SDC's
   tap-side device reaches the edge of triode with the tap at vdd, because its
   drain sits one load drop (about 0.19 V at 1.35 mA) below vdd while its gate
   is at vdd. Its tail falls to 0.14 V with the tap at vdd - 0.2 V. The adder's
   main pair takes its gate from the SDC's output common mode (0.48 V at ss), so
   its tails are left 57 to 174 mV. The bleeds carry the VGAs' current from
   vdd to an output common mode of 0.43 V with a vdssat of 0.34 V, so they
   act as resistors rather than current sources. The adder's output
   resistance, bleeds and VGA drains included, is 1.15 kohm per side
   (adder_rout_ohm of the ctle bench) against its 5.9 kohm loads. The CTLE's
   tails sit at 0.15 V against a vdssat of 0.19 V. Not fixed in the lane: the
   fix is the level-shifting low-pass, which sets the adder's input common
   mode apart from the SDC's load drop, with an SDC of gain near 1 and bleeds
   sized for their drain-source voltage (review items R28 and R34).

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

Noise and input bandwidth not seen in transient
   The trim ladders drive each input gate through about 10 kohm, and ngspice
   devices are silent in transient, so the slicer testbench takes both figures
   from small-signal runs at code 64. The table below was taken with a 1.5 kohm
   stand-in for the CTLE as the source (see Slicer measured off the CTLE's
   common mode for the decks now).
   The input bandwidth is the -3 dB frequency from the pins to the gate
   difference. With clk low the pair is off and each gate carries about
   0.38 fF. With clk held high the pair conducts and the pole falls by about
   half. slicer_input_bw_ghz is the lower of the two, because each gate
   spends half of every period in each state. No transfer to the integration
   nodes is given, because they are held at vdd while clk is low and have no
   operating point while it is high.

   The input path (R1, R2, both ladders and their switches) is a white
   density at the pins from .noise with clk low, integrated over the noise
   bandwidth of the sampling function that the testbench measures from the
   pins with a 10 mV step at 10, 30, 50, 70 and 90% of its weight. The pair
   adds the kT/C left on the integration nodes when the precharge opens and
   its own channel noise, both referred to the pins through the threshold
   shift that 1 aC moved from intp to intn causes at 2 ps steps across the
   clock edge, with gamma taken as 1 and the pair's gm taken from the gain
   that the input sees through the same weights.

   The method leaves out the rise of the gate capacitance during evaluation
   (the sampling function holds it for the signal, but the density is taken
   with clk low), the precharge noise of the latch nodes, the noise added
   during regeneration, flicker noise and clock jitter. The source at the pins
   is noiseless in the testbench because the receiver's .noise counts the
   CTLE's noise.

   ======  ==============  =============  ==========  =====  ==========  =====  ==========
   corner  bw, clk high    bw, clk low    gate gain   noise  input path  pair   aperture
   ======  ==============  =============  ==========  =====  ==========  =====  ==========
   tt      21.5            40.0           0.771       5.54   4.57        3.14   10.9
   ss      21.2            35.8           0.771       6.45   5.12        3.91   12.6
   ff      21.8            45.5           0.771       5.11   4.30        2.77   9.5
   ======  ==============  =============  ==========  =====  ==========  =====  ==========

   Bandwidths are in GHz, noise in mV rms differential at the pins, and the
   aperture is the 10 to 90% width of the sampling function in ps.

   A hand estimate at tt agrees. The gates see 10.4 kohm (12 kohm and the
   source against the 46 kohm ladder), so 4kTR gives 18 nV/rtHz differential
   at the gates and 23 nV/rtHz at the pins after the 0.77 divider, which is
   what .noise reads. kT/C on 0.38 fF is 4.7 mV differential at the gates and
   6.1 mV at the pins, against 6.4 mV from the .noise integral
   (slicer_noise_gate_ktc_mv). The measured sampling function passes 40 GHz
   of noise bandwidth against 63 GHz for the gate pole alone, which brings
   the input path to 4.6 mV. The integration nodes hold 0.31 fF, so kT/C
   there is 5.3 mV differential, and 1 aC shifts the threshold by at most
   0.53 mV, so the precharge adds about 0.8 mV at the pins and the pair's
   channel noise the remaining 3.0 mV of the pair's part.

Input-referred noise above the eye budget
   The eye budget allows 3 mV rms differential at the slicer input, and the
   testbench reads 5.5, 6.4 and 5.1 mV at tt, ss and ff. kT/C on the small
   gate capacitance and a pair that integrates for only a few picoseconds set
   it. One change was simulated at tt: both ladders at half their resistance
   (45 kohm legs and 22.95 kohm arms) with smaller gate resistors.

   ==========================  =====  ==========  =====  =======  =====  =====  =========  =====
   R1 and R2, ladder legs      noise  input path  pair   bw       span   step   to sample  power
   ==========================  =====  ==========  =====  =======  =====  =====  =========  =====
   12 kohm, 90 kohm (kept)     5.54   4.57        3.14   21.5     181.9  2.96   0.08       20.9
   5.3 kohm, 45 kohm           5.06   3.82        3.32   41.9     159.1  2.56   0.90       24.7
   6.1 kohm, 45 kohm           5.28   4.05        3.39   38.6     183.2  2.95   0.83       24.8
   ==========================  =====  ==========  =====  =======  =====  =====  =========  =====

   Noise is in mV, bw (clk high) in GHz, span and step in mV, clock to sample
   in ps and power in uW. The first try kept the ratio of R1 plus the
   1.5 kohm source to the ladder, but the testbench reads the threshold at the
   pins, so the span fell with the ratio of R1 alone. The second try restores
   the span and the step. It lowers the noise by 5% only, because the faster
   gate also narrows the sampling function, whose wider noise bandwidth gives
   much of the lower density back, and the pair's part does not move. It would double the
   slicers' load on the CTLE (15 kohm per side for both slicers instead of
   30 kohm, about 5% of the CTLE's gain into its 1.5 kohm), so the cell is
   unchanged. The pair's part can only fall with a slower integration (more
   capacitance on the integration nodes or less tail current), which costs
   clock-to-decision time. The model and the budget must carry the figure as
   measured.

Slicer noise window short at 0.30 fF
   With the wire load doubled at ss the latch resolves more slowly, and the
   charge weight 16 ps after the clock edge was still above 5% of its peak, so
   the noise run failed its own window check and the model bench stopped. Fix:
   the charge steps go on past point 10 until the weight falls under 5%, up to
   point 20. At 0.15 fF the steps end at point 10 as before, so the slicer
   bench's figures do not change.

Slicer measured off the CTLE's common mode
   The slicer testbench drove one slicer from a VCVS behind 1.5 kohm at
   0.475 V, the lane bench's trim levels did the same, and its clock-to-sample
   search drove the slicer from 1 kohm at vdd / 2. The CTLE's output sits at
   0.412 V at ss, and the other phase's slicer on the same pins, whose reset
   edge meets the sampling edge, was missing. Fix: every slicer deck drives
   both slicers from ctle2. Its inputs see a source at the adder's output
   common mode and resistance, and its tails take nbias, all three read from
   an operating point of the whole receiver at the corner with refsel low
   (benches/slicer_drive.inc), so that the inputs are balanced as after
   training. Thresholds are the dc difference at the pins, and the sampling
   instant is the pins' zero crossing. The noise runs replace ctle2 and the
   other slicer with a noiseless source at their operating point and
   resistance seen from the pins, because the receiver's .noise counts their
   noise, and leave out their capacitance so that the sampling function is
   measured from the pins. The input bandwidth is now taken from the pins to
   the gates, where it was taken from the source behind 1.5 kohm.

   The trim ladders are set by one swept source, so the 128 ladder points
   are one dc sweep, and each threshold search starts from the cell that
   holds the input where the gate difference crosses zero (a dc sweep), with
   a guard that grows toward the end codes for the latch's own offset.

   Open: with ctle2 in front every operating point needs gmin stepping. Two
   runs at ss of a search span moved to -0.4 to 0.41 V failed at one point
   each (code 95 at 55.625 mV at ctle2's input, then code 31), where gmin and
   source stepping both gave up. A nodeset that starts both SR latches with q
   low cured the first point and not the second, so the span stays at -0.4 to
   0.4 V, whose runs at tt, ss and ff passed, and no decks carry the nodeset.

   ==============================  ==============  ==============  ==============
   figure                          tt              ss              ff
   ==============================  ==============  ==============  ==============
   input common mode, V            0.475, 0.460    0.475, 0.412    0.475, 0.513
   trim span, mV                   181.9, 182.4    172.5, 173.2    191.2, 191.8
   largest trim step, mV           2.96, 2.98      2.78, 2.82      3.17, 3.19
   clk pin to sampling, ps         0.1, 0.73       0.0, 1.48       0.1, 0.01
   clock to q, ps                  28.6, 28.3      36.3, 36.3      24.3, 23.5
   input bandwidth, GHz            21.5, 23.8      21.2, 23.7      21.8, 23.6
   bench edge to sampling, ps      ..              27.1, 26.2      ..
   slicer noise, mV rms            ..              6.45, 6.07      ..
   ==============================  ==============  ==============  ==============

   Each cell gives the figure before and after, and .. marks a run not repeated. The slicer rows are
   ``signoff sim signoff/lane.toml slicer --corner C``, the bench edge to the
   sampling instant is the lane bench's clk_to_sample_ps (``signoff sim
   signoff/lane.toml lane --corner ss``) and the noise the model bench's
   slicer_noise_mv (``signoff sim signoff/lane.toml model --corner ss``). The
   figures before at tt and ff are the datasheet's. The trim span and step
   move by under 1 mV. The sampling instant moves later by 1.5 ps at ss,
   where the pair's gates sit 63 mV lower, and the input bandwidth rises
   by about 10% because it is now read from the pins and not through the
   1.5 kohm source. The adder's output sits at 0.478, 0.434 and 0.490 V behind
   1.17, 1.17 and 1.30 kohm a side at tt, ss and ff, and ctle2's gain to the
   pins at 100 MHz is 1.53, 1.73 and 1.42 (slicer_drive_cm_v,
   slicer_drive_res_ohm, slicer_ctle2_gain). In the lane bench the new trim
   levels lead the logic to lane 3's VGA code 4 at ss (doc/datasheet.rst, Lane
   results).

   The slicer bench ran about 90 transients at ss instead of 188, each carrying both
   slicers and ctle2 at about twice the cost. Run beside the deck before the
   change on the same machine, the deck after the first of these changes took
   359 CPU seconds at ss against 244, and the final deck took 337 at ss and
   about 295 at tt and at ff (``/usr/bin/time -v`` on a shared machine, where such
   times move by 10 to 20%). In the lane bench at ss, run beside the bench
   before the change, the trim levels took 152 CPU seconds against 32 and the
   clock-to-sampling search 150 against 84, which adds about three minutes to
   the block simulations of each lane run (cpu.json). The model bench's slicer
   noise run took 160 CPU seconds, against 201 to 226 before, because its
   transients leave out ctle2 and the other slicer.

Trim levels at the CTLE's common mode moved lane 1's code at ff
   With the trim levels that the model and the logic read taken with ctle2
   driving both slicers (0.513 V at the pins at ff against 0.475 V), the
   levels moved by under 1 mV, but the logic's VGA step chose lane 1's code
   4 at ff against 5, because its readings of codes 4 and 5 lie close
   together there. On code 4 the CI run of commit dd4027b read at ff an eye
   of 40.9 mV and 0.330 UI over the lane run's 262 bits (94.0 mV and 0.358 UI
   on code 5), a model agreement of 0.206 against 0.20, and 135 errors in the
   model's million bits with a long-window eye of 60.2 mV (2 and 104 mV on
   code 5). Fix: the lane bench's trim levels come again from the slicer
   driven behind 1.5 kohm at 0.475 V, which gives code 5 at ff (``signoff sim
   signoff/lane.toml model --corner ff``: errors_16g 2, long_eye_mv_16g
   104.2) and takes 32 CPU seconds against 152. The slicer bench, the slicer's
   noise and the clock-to-sample delay keep ctle2 as their driver. The VGA
   step's choice between two codes whose readings differ by less than the
   trim levels' movement with the common mode is the fault that remains.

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

No crossing bias in the held clock buffer
   The buffer's two cross-coupled pairs make a held copy bistable, so a
   bisection of its input with op landed on either branch and failed at ff.
   Fix: the jitter figure takes the .noise of the gated input stage 30 mV off
   its crossing (found by a dc sweep) over that stage's own slope, and the held
   copy is parked before the transient. The later stages are left out, so
   clkbuf_jitter_fs is a lower bound.

Gains moving with the corner on a fixed reference (not fixed)
   Every tail takes a fixed share of the bench's 20 uA, while the load
   resistors move with rscale, so the gains follow the corner. The table gives
   the largest over the smallest figure over the five settings (tt, ss, ff,
   ss at 0 C, and ff at 100 C and 0.665 V) and over seven with the crossing of
   passives against transistors (ff devices with rscale and cscale at 1.15, ss
   devices at 0.85). fixed is the lane's bias leaf, loop a beta multiplier
   for every tail, and ctle the beta multiplier for both CTLE stages alone.

   ==========================  ========  ========  ========  ========  ========  ========
   figure                      fixed, 5  loop, 5   ctle, 5   fixed, 7  loop, 7   ctle, 7
   ==========================  ========  ========  ========  ========  ========  ========
   SDC gain                       1.227     1.273     1.227     1.932     1.787     1.932
   adder gain                     1.397     1.229     1.397     1.397     1.229     1.397
   VGA1 gain at code 7            1.610     1.746     1.610     2.179     2.524     2.179
   ctle2 gain at 10 MHz           1.554     1.100     1.107     1.554     1.100     1.108
   ctle2 gain at 8 GHz            2.230     1.874     1.854     2.530     2.286     2.273
   ==========================  ========  ========  ========  ========  ========  ========

   The runs are ``signoff sim signoff/lane.toml sdc xtc_ac ctle --corner C``
   with the crossings' --at options, and for the passives crossing copies of
   the ff and ss run folders with the rscale and cscale lines of run.sp
   changed, run by ngspice outside signoff, which refuses an --at of a
   parameter that the deck's own text does not use. On the fixed reference the
   lane at ff, 100 C and 0.665 V read 30.5 mV and 0.292 UI (0 errors over 280
   bits, codes 6 and 3, commit beec3df), and at ss and 0 C the logic ends
   training with the lane 3 time-out flag, because lane 3's best reading (40
   trim steps) is above TARGET (36) where the chain's gain is highest (Crossed
   corners in the datasheet). TARGET has since been referred to lane 1's off
   reading (Lane 3 timed out slow and cold on a fixed TARGET).

   Three attempts, none in the lane:

   1. The beta multiplier sets nbias, and so pbias, for every tail. Its lvt
      devices (8 and 64 fins) run near 1 uA a fin like the CTLE pairs, its
      source resistor is a kit resistor scaled by rscale and trimmed for the
      same tail density at tt (10.01 against 10.03 uA a fin), and the 20 uA
      reference only starts it. Slow and cold the lane trained (codes 4 and
      3) and read 0 errors over 848 bits, 123.4 mV and 0.300 UI. But fast and
      hot at 0.665 V the logic took codes 7 and 5 and the lane read 1 error
      over 280 bits and 15.7 mV, and at ff the eye fell from 95.0 to 74.2 mV.
      The loop gives 28% more current fast and hot, and the VGAs' gain falls
      as their current rises, because the adder's output resistance is that of
      its bleeds and not of its loads (Headroom).
   2. The SDC's tails back on a fixed mirror of the reference beside the loop.
      Every SDC figure returned to the fixed reference's, but the VGAs still
      fell fast and hot (0.760 at code 7 against 0.864) and the adder's spread
      returned to 1.40, because its gain follows the SDC's output common mode.
      Block benches only.
   3. The loop for both CTLE stages alone, every other tail and pbias on the
      fixed mirror. The CTLE's low-frequency gain moves 1.11 over the five
      settings, but its current rises 10% at ff, where its saturation margin
      falls from 59.5 to 46.5 mV, and 20% fast and hot at 0.665 V, where the
      margin falls from 27.4 to -25.9 mV. Slow
      and cold the lane trained (5 and 3) and read 0 errors over 848 bits,
      131.3 mV and 0.318 UI. Fast and hot at 0.665 V it read 30.2 mV and
      0.291 UI on codes 6 and 4, no better than the fixed reference. At ff
      vga_cal read 16 trim steps for lane 1 at both codes 4 and 5, kept the
      first, and the lane read 42.3 mV with a model agreement of 0.211 against
      0.20. With the middle of equal readings rounded down (First of equal
      readings kept, below) it keeps code 4 as well, so the same run gives the
      same eye.

   The gains of this front end are set by the SDC's headroom and by the
   bleeds' output resistance, not by a gm times a resistor, so a constant-gm
   bias belongs with the 2.5 GHz front end, whose SDC has a gain near 1 and
   whose bleeds are sized as current sources (review items R28, R31 and R34).
   The runs are ``signoff sim signoff/lane.toml lane --corner C`` on copies of
   the lane with each bias, outside CI.

Benches
-------

Values lost between analyses
   In ngspice control code a vector made after an analysis lives only in that
   analysis's plot. Fix: make vectors before the first analysis, or keep values
   in control variables.

Measure lines read as figures
   .meas statements print their own "name = value" lines, which the sign-off
   reads as figures. Fix: vector arithmetic and explicit echo lines.

Idle and slicer benches over their CPU budget
   At tt the idle bench took about 835 CPU seconds a run and the slicer bench
   about 425, against about 240 and 300 in the CPU budget. Nearly all of it is
   BSIM-CMG evaluation, about 10 us per device and iteration. The device loads
   take 80% of a transient and the linear solver 7%, so KLU would save little.
   The idle bench's awake run took 274 s (9 ns at 1 ps steps), its idle run
   55 s and its quiet wake 363 s (31 ns at 3 ps steps on 770 FinFETs, half of
   them in the demux). The slicer bench spends about 0.75 s on each 305 ps
   transient: 288 in the threshold searches (210 s), 143 in the charge weights
   (128 s), 70 in the sampling function (49 s) and 15 in the sampling instant,
   besides 16 s for the 128 ladder operating points. Fix: the quiet wake
   leaves out the demux, which its held clocks never reach, and runs from a
   wake at 0.1 ns to 26 ns after it. Each threshold search after the first
   code starts from the cell of its grid that holds a guess from the codes
   already found, halved as the search would halve it, and no search runs the
   ends of its span unless the halvings never left one. Every figure of both
   benches and every slicer threshold is unchanged at tt, ss and ff, and the
   nbias waveform of the new wake lies within 0.02 uV of the old at ss and ff.

   ======  ===============================================  ======  =====
   bench   command                                          before  after
   ======  ===============================================  ======  =====
   idle    ``signoff sim signoff/lane.toml idle --corner    1670    1146
           tt``, tt and tt at 100 C
   slicer  ``signoff sim signoff/lane.toml slicer           424     342
           --corner tt``
   ======  ===============================================  ======  =====

   Times are user and system CPU seconds from ``/usr/bin/time -v`` on a
   machine shared with other simulations, where they move by about 10% from
   run to run. The slicer bench now runs about 500 analyses at each corner
   instead of 655, and the model bench's slicer noise run 194 transients
   instead of 228. The awake run, about 300 s, is now most of the idle bench.
   The other block benches take under a minute at tt: term 56 s, clkbuf 56 s,
   vrefdac 26 s, ctle 17 s, channel 8 s and term_longrun 4 s.

Guessed search cell one step off at tt
   The first guessed cells were placed by multiplying the cell width, which
   differs from the search's own halving in the last bit. The input is passed
   to alterparam with six digits, so one grid point was simulated 1 uV away
   from the old search's, and the code 127 threshold at tt, which lies within
   1 uV of that point, moved by one 49 uV cell (trim span 181.967 mV instead
   of 181.920 mV). Fix: the cell is found by halving as the search does.

Trim ladder misread fast and hot
   At ff, 100 C and 0.665 V the slicer bench printed no figures, because its dc
   sweep of the trim code read the gate difference at code 25 as -96.18 mV,
   below the -96.09 mV of code 24, and the ladder failed its monotonic check.
   Newton from the previous code's solution fails at nearly every code, at tt
   as well (120 gmin steppings in the 128 points), and dynamic gmin stepping,
   started from that solution, finishes the point. At code 25 it ended on a
   point that is not a solution: trim0 was high, but the inverter that it
   drives (legn0) stood at 0.715 V, 50 mV above vdd, where nothing can supply
   the 146 uA that its n-device sinks, so the n-side ladder kept the leg of
   code 24. Both hold latches stayed at their balanced point (q and qb at
   0.278 V) and the StrongARM's outputs at 0.665 V at every code, so no latch
   moved the gates. Fix: each code is an operating point of its own, with vcode
   altered between them. Its gmin stepping starts from the same state at every
   code, and code 25 reads the same -93.69 mV, to 15 digits, whether code 24,
   code 100 or no code was solved before it. Fast and hot the gate difference
   now rises by 2.31 to 2.41 mV at every code and the bench prints its figures.
   At tt, ss and ff every figure is unchanged to six digits. Run twice side by
   side with the deck before the change, the run deck of tt took 146 and 136
   CPU seconds against 151 and 127, on a machine shared with other simulations.
   Copies of the deck with the drives of trim0 and trim1 exchanged, or with
   both legs of trim3 at 105 kohm, still fail the check, with 32 and 8 steps
   down.

Lane bench at 2.9 CPU seconds a bit
   The lane bench at ss took 1,295 CPU seconds, 958 of them in the transistor
   lane run (2.90 s a bit over 330 bits), and the clock-to-sampling search 171
   more. ngspice solved the lane with SPARSE 1.3, and every corner of the four
   pwl transmitters and the four pulse clocks is a breakpoint, after which the
   time step starts again at a tenth. The run therefore took 26,297 time
   points where its 1 ps step limit needs 20,625. The search ran 16 decks with
   all four clock buffers, three of them idle and unloaded. Fix: the lane and
   xtalk decks use KLU, and the bench transmitters and clocks are behavioural
   pwl sources, which set no breakpoints (20,634 points). The search decks
   carry slicer 0's buffer alone, and each round tests one point and halves
   the span, which ends on the same 0.14 ps span in 11 decks. The xtalk
   bench's four runs go side by side, and the model bench's wake and noisy
   training run beside its million-bit estimate. No tolerance or step limit
   changed. The same runs after the change read the same codes, errors, bits,
   clock delays, sampling instant and energy, an eye within 0.02 mV and
   0.00003 UI and model agreement within 0.0002 (lane, also at 0.30 fF), the
   same model figures, and residual ratios within 0.0002 (xtalk).

   .. list-table:: CPU seconds at ss, before and after
      :header-rows: 1

      * - part
        - lane
        - model
        - xtalk
      * - transistor lane run, or the four xtalk runs
        - 958, 668
        -
        - 585, 474
      * - clock-to-sampling search, 17 and 12 decks
        - 171, 90
        - 164, 85
        -
      * - slicer noise (slicer deck's noise part)
        -
        - 201, 226
        -
      * - trim levels
        - 61, 62
        - 53, 59
        - 52, 44
      * - receiver AC, both decks
        - 51, 56
        - 45, 37
        - 38, 48
      * - bias settling
        - 13, 14
        - 17, 14
        - 13, 12
      * - DAC levels, tracking, receiver noise, DC transfers
        - 7, 7
        - 6, 6
        - 5, 6
      * - rx_ctrl in Icarus: training, wake, noisy training
        - 14, 16
        - 44, 52
        - 12, 12
      * - bench process: the lane model, estimate and eyes
        - 21, 23
        - 30, 30
        - 15, 17
      * - total
        - 1,295, 936
        - 560, 510
        - 721, 612

   The runs are ``LANE_WORKERS=1 signoff sim signoff/lane.toml BENCH --corner
   ss`` under ``/usr/bin/time -v``, with BENCH lane, model and xtalk. Each
   ngspice run's CPU comes from its own resource usage, and cpu.json in the run
   folder lists them. LANE_WORKERS caps the ngspice processes of one run (3 by
   default). The machine was shared, and the CPU of a Newton iteration of the
   same deck ranged from 7.8 to 14.7 ms with its load, so the lane run read
   1.93 and 2.02 s a bit at ss and 2.74 s a bit at tt (3.06 before) in
   different runs. Run side by side on the same machine, the first 2 ns of the
   tt lane run took 140 CPU seconds before the change and 99 after (8,015 and
   6,743 Newton iterations). The slicer noise part, about 40% of the model
   bench in these runs, comes from the slicer deck's own .inc files. It fell
   from 228 to 194 transients with the slicer bench's guessed search cells
   (above), which these runs did not have yet.

Slicer noise, trim levels and the idle bench's awake run
   Three parts that CI pays for many times still ran full searches or
   breakpointed sources. The slicer noise deck (model bench only) ran each
   charge-weight threshold search over 11 halvings of -10 to 10 mV and each
   sampling-function search over 12 halvings of the step time, with end
   checks. trim_levels, run by every lane, model, xtalk, logic and offset
   bench, searched the thresholds of codes 0, 64 and 127 over 14 halvings of
   -0.4 to 0.4 V. The idle bench's awake run was driven by a repeating pwl
   PRBS7 and four pulse clocks, whose corners restart the time step. Fix: each
   search starts from the cell of its own grid that a guess falls in (the
   previous point's threshold for the charge weights, the ladder's gate
   difference times a gain for the trims), found by halving as the full search
   does, and falls back to the full span when the guess fails its end checks.

   ==========================  ======  ======  ======  ===================================
   part, CPU seconds           tt      ss      ff      figures after the change
   ==========================  ======  ======  ======  ===================================
   slicer noise deck           186,    204,    211,    all five slicer_noise figures
                               105     118     111     identical (also ss at 0.30 fF)
   trim_levels deck            51, 37  65, 43  52, 35  thresholds identical
   ==========================  ======  ======  ======  ===================================

   The decks were run alone, built as the model bench builds them, each under
   ``/usr/bin/time -v`` on a shared machine, where a deck's CPU moves by about
   10% from run to run. The model bench at tt (``signoff sim
   signoff/lane.toml model --corner tt``) printed the same 35 figures before
   and after.

Idle bench's awake run with KLU failed at ff
   The awake run was given a behavioural pwl transmitter written out over its
   9 ns and behavioural periodic clocks, which set no breakpoints, and the
   idle deck, which runs no .noise, was given KLU. With SPARSE and the
   behavioural clocks the run at ff and 100 C took 58,000 Newton iterations,
   against 15,000 with KLU or with pulse sources. At tt, ss and ff at 100 C
   the bench then took 479, 400 and 612 CPU seconds instead of 594, 840 and
   796, with the power ratio within 0.04%. These three settings were the only
   ones run before the change went into CI. There the bench at ff, which runs
   at 0 C, stopped: the awake run's operating point failed under KLU (singular
   matrix at x2.xrx.xctle.midp and at the hold stack of slicer 0, then gmin
   and source stepping failed), so idle_power_ratio was not measured at ff.
   Fix: the idle deck went back to SPARSE with the pwl PRBS7 and pulse clocks
   of the last landed CI, which pass at all four settings. A change of solver
   is run at every corner setting of its bench before it goes in.

SDC bench stopped at its netlist
   The term leaf gained its vdac port, but benches/sdc.sp still instantiated
   it with six ports, so ngspice stopped at every corner. No row reads the
   bench, so CI did not run it. Fix: the bench drives the term as the lane
   does, with vref from the reference DAC through the refsel switch (the
   largest code at or above vdd - 0.1 V in data, code 0 when parked), and
   biases the SDC from the bias leaf. Its .meas lines, which printed bw and g0
   as figures, became vector arithmetic.

Canceller and CTLE benches on stand-ins (R25)
   xtc_ac drove the canceller from ideal differential sources at vdd - 0.15 V
   behind 240 ohm into a 32-fin stand-in load, and the ctle bench drove ctle2
   from a source at vdd - 0.225 V times rscale behind 1 kohm into 3 fF, with
   a two-fin diode for its bias. Fix: both benches drive their block from lane
   2's front end and the two neighbour front ends, with lane 2's pad carrying
   the AC source. The canceller is loaded by ctle2 and ctle2 by both slicers.
   The compression and spike figures come from a copy driven by a source at the
   previous stage's common mode and output resistance, both taken from the
   operating point at the corner. The datasheet (Blocks) gives the figures
   that moved. The lane bench's model decks (dc_transfers and
   receiver_ac_deck in benches/lane.py) already met the rule: the receiver's
   AC tables come from the whole receiver with both neighbours and both
   slicers, and the DC transfers drive gate inputs, where a source's
   resistance carries no current.

Canceller bench at 2.2 CPU seconds an operating point
   With three front ends and a copy, each operating point of xtc_ac took about
   2.2 s, most of it dynamic gmin stepping after the direct Newton step failed
   on the adder's gate capacitors, and the 64 codes of the common-mode sweep
   took about 140 s. A dc sweep of the codes from one source through
   Gray-coded B-sources took 198 s. Fix:
   ``.option noopiter`` skips the failing first attempt. xtc_ac at ss went
   from 305 to 191 CPU seconds with every figure unchanged. The benches still
   cost more than before they took their surroundings:

   ======  ====  ===========  ===========
   bench   tt    ss           ff
   ======  ====  ===========  ===========
   sdc     5.6   4.2          6.5
   xtc_ac  237   192 (44)     327 (53)
   ctle    197   192 (20)     190 (17)
   ======  ====  ===========  ===========

   Times are user and system CPU seconds from ``/usr/bin/time -v`` around
   ``signoff sim signoff/lane.toml BENCH --corner C`` on a machine shared with
   other simulations, with the figure before the change in parentheses where
   the old bench was run. The ctle bench's 2.5 ns tone at 0.25 ps steps now
   runs with the whole chain in the deck.
Idle bench's operating point under KLU
   The awake run's operating point is found only by gmin stepping, at every
   setting and with either solver, because Newton from the zero start fails.
   A lone hold latch and flip-flop at ff need the same stepping. With the
   slicer clocks low both hold latches see equal inputs, and the stepping
   often ends at their balanced point (q and qb at 0.31 V at ff). Under KLU
   the stepping reports singular matrices that SPARSE does not report, at
   every setting, at nodes such as x2.q180 and the internal drain nodes of
   the adder's MOS capacitors. The stepping gets through them with the pulse
   clocks and the pwl PRBS7 at all four settings. With the breakpoint-free
   transmitter at ff, dynamic and true gmin stepping and source stepping all
   failed. Each attempt below was an operating point of the awake run at ff
   with that transmitter. None of them removed the singular matrices.

   ===============================================  =============================
   attempt                                          operating point
   ===============================================  =============================
   .nodeset on both hold latches and 16 flip-flops   failed
   .nodeset on the bias, the receiver outputs and    failed
   the hold latches
   .options itl1=1000                               failed
   .options rshunt=1e12, 1e10 or 1e9                converged by source stepping
                                                    (1e9 by gmin stepping)
   .ic on both hold latches                         converged by source stepping
   .ic on the hold latches and the flip-flops'      converged by gmin stepping
   holding nodes
   ===============================================  =============================

   The .ic on the hold latches alone also moved the deck with pulse sources
   at ff from gmin stepping to source stepping. The sign-off renames nets
   inside leaf cells in .ic lines, so ngspice ignores those on the
   flip-flops' nodes and the run is void. A shunt of 1 Gohm on each of the
   deck's 400 nets would draw 0.17 uA in idle at ff, 0.5% of the idle supply
   current. Behavioural clocks with the pwl PRBS7 (and the .ic on the hold
   latches) took 552 and 615 CPU seconds at ff and at ff and 100 C, no less
   than the pulse clocks under KLU (1,185 s for both together). Fix: the idle
   deck runs KLU with the pulse clocks and the pwl PRBS7, whose operating
   points converge at all four settings.

   ==========  ==========  ==========  ======================  ==================
   setting     CPU s,      wall s,     power_ratio,            other figures
               SPARSE,     SPARSE,     SPARSE, KLU
               KLU         KLU
   ==========  ==========  ==========  ======================  ==================
   tt          596, 515    628, 681    0.0039342, 0.0039342    identical
   ss          1071, 629   1126, 791   0.0047291, 0.0047299    idle power 0.02%
   ff          594, 611    606, 710    0.0043323, 0.0043324    idle power 0.004%
   ff, 100 C   687, 695    701, 806    0.0062253, 0.0062243    idle power 0.02%,
                                                               settling 0.03%
   ==========  ==========  ==========  ======================  ==================

   The commands were ``signoff sim signoff/lane.toml idle --corner tt``, the
   same at ss, and ``--corner ff``, which also runs ff at 100 C (row
   idle_power_ratio_hot). CPU seconds are user and system of each ngspice
   run, read from /proc, on a machine shared with other simulations, where
   they move by about 10% from run to run, and the KLU runs met a heavier
   load (wall time over CPU time 1.23 against 1.04). The runs at 100 C that
   ``--corner tt`` and ``--corner ss`` add were stopped. The four settings
   took 2,948 CPU seconds under SPARSE and 2,450 under KLU, nearly all of the
   saving at ss. The ff settings gain nothing from KLU alone.

Logic
-----

Trim search decided before the last word
   The first offset_cal compared the ones count in the same cycle that added
   the last word, so every probe judged one word fewer than CAL_WORDS. It was
   found on reading the RTL before the first simulation. Fix: a decision
   cycle after the count.

A case hid a helper of the same name
   cocotb finds tests among the module's globals, and the case model_optimum
   replaced the helper function of that name, so two cases crashed on the
   first full run. Fix: the helper is optimum_code.

Stand-in residual peaking apart from the crosstalk
   The toy lane took its uncancelled crosstalk from the previous bit's
   transition, which never has the sign of the present one, so lane 1 read
   codes 4 and 5 alike (13 and 13 in one run) and trainings after an idle
   settled one code apart. Fix: the uncancelled part comes from the
   transition two bits earlier, so it peaks on the same patterns and the
   stand-in's adder_residual holds at the slicer.

Kit full adders missed 1 GHz
   The first flow run mapped the adders to the kit's full adder cells, which
   ripple. The VGA reading of vga_cal (two threshold spans, their sum and the
   comparison with the best reading) then arrived 1.44 ns after the clock edge
   at the slow corner, and the routed block had a setup slack of -416 ps.
   Fix: flow/config.mk leaves the adder map empty, so Yosys builds
   Kogge-Stone carries that ABC maps.

Ones counter short of setup with regular cells
   With regular-threshold cells alone the ones counter of offset_cal (the
   eight even or odd bits of rx_word summed and added to the 20-bit count)
   missed setup at the slow corner by 27.8 ps after routing. With a setup
   margin of 50 ps in repair the slack after the clock tree was still -40 ps.
   Fix: low-threshold cells are allowed too (ASAP7_USE_VT), and the slow
   corner's setup slack is 98.6 ps.

Flow run of 47 CPU minutes
   One flow run took 2816 s of CPU time (1320 s of wall time with
   NUM_CORES=3), and CI runs it twice. The detailed router took 2043 s of it.
   Its first three iterations rip up and reroute the nets of whole workers
   and took 9.6, 11.0 and 3.8 CPU minutes on this block. Pin access was computed twice, in global
   routing and again in the detailed router (about 210 s each), and every
   OpenROAD step spent about 15 s loading the RVT and LVT Liberty files of
   both corners, most of it in the AO and OA files (22 MB each) with their
   internal power tables.
   Fix: the flow script writes run-time copies of the Liberty files without
   the cells of DONT_USE_CELLS and without internal power, which load in
   about 4 s. The detailed router takes the access points of global routing
   (-no_pin_access). Global routing leaves 80% of M2 and 40% of M3 to the
   detailed router (flow/fastroute.tcl). On the previous run's global
   route database this ended iteration 0 with 835 violations instead of 1244, in 8:11
   instead of 9:37 CPU minutes. In the new run iteration 0 left 925 and
   iteration 2 left 26 (61 before), and the router finished after iteration
   3 without the stubborn tiles. The bench stops at the final report and
   streams no GDS. A run now takes 2071 s of CPU time and 788 s of wall
   time with NUM_CORES=4, with the same clocks, derate, I/O constraints,
   corners and hold margin. Synthesis from the copies maps 4,477 cells where
   it mapped 4,499, and the routed block's setup slack at the slow corner is
   54.2 ps where it was 98.6 ps.

   .. list-table:: CPU seconds (user and system) of each step, before and after
      :header-rows: 1

      * - step
        - before
        - after
      * - Liberty copies
        -
        - 8
      * - synthesis
        - 51
        - 32
      * - floorplan, taps and power grid
        - 78
        - 27
      * - placement
        - 175
        - 120
      * - clock tree
        - 58
        - 45
      * - global route, with pin access (209 and 219 s)
        - 278
        - 277
      * - detailed route
        - 2043
        - 1468
      * - fill cells, density fill and final report
        - 90
        - 59

   The detailed router's own count (DRT-0267) gave 3:28 of pin access, then
   9:37, 11:03, 3:47 and 1:14 for iterations 0 to 3 and 4:03 for the
   stubborn tiles before, and 8:51, 10:49, 3:40 and 0:33 for iterations 0
   to 3 after. Before is the flow bench run behind the previous datasheet
   figures (NUM_CORES=3), and after is ``NUM_CORES=4 signoff sim
   signoff/lane.toml flow --corner tt``.

   Iteration 0 alone was measured on the previous run's databases by a Tcl
   driver outside the project (detailed_route -droute_end_iter 0, and
   drt::step_dr for the worker size and the maze iterations), with four
   threads unless said otherwise. Against the 9:37 CPU minutes of the
   flow, it cost 9:42 with tracks in the preferred direction only, 9:24 on
   one thread, 10:44 with workers of 12 gcells instead of 7 (774
   violations), and 10:55 on three threads, or 10:13 with all 585 TIEHIx1
   cells and their nets removed. Without the power grid's 145 via arrays
   between the M1 and M2 rails (157,000 cuts) it took 9:35 against 10:15,
   both on two threads. The time goes into routing every net once, not
   into the repair inside the workers (8:43 with one maze iteration instead
   of 3). The block holds 585 DFFASRHQNx1 registers, one
   TIEHIx1 on each SETN (repair_tie_fanout gives each load its own tie, and
   its -max_fanout does not share them), 361 tap cells, and 83 hold, 106
   placement, 69 output and 30 input buffers in the previous run. The 358
   open-net markers (Recheck) left by iteration 0 with the new layer
   capacities lay on 57 nets: 10 of the reset nets that repair_design builds
   for the RESETN pins (25 to 54 loads each) with 91 markers, 7 clock
   leaves with 52, and 40 other nets with 215.

   Later, the flow bench took 998 CPU seconds on four threads in the CI run
   of commit b3299cf, 871 on two and 827 on one (NUM_CORES=2 and 1 on
   commit 60e0970), with the same slacks, cells and area. CI pays for the
   flow twice, with its fault, and waits on the lane runs at ss, so the
   script now takes at most two threads.

VGA step with a parked noise reading did not hold under the model's noise
   With the model's noise on (13.7 mV rms at the slicer input at tt, 13.5 mV
   at ss), every reading of vga_cal grows by several noise sigma and lane 1
   ends in its time-out flag. A reading is the trim span over which a slicer
   still sees ones or zeros, so it follows the extremes of residual and
   noise together. A vga_cal with a noise reading with every lane parked,
   each later reading corrected to sqrt(R^2 - N^2), the best code and its
   neighbours read again over twice CAL_WORDS, ties to the middle, TARGET 52
   and TIMEOUT 24 us was built and run (``signoff sim signoff/lane.toml
   model --corner C``, and the logic bench with the model's noise on). With
   noise it trained at tt in 23.3 us (vga codes 6 and 6 against the model's
   5 and 4) and at ff in 24.5 us (5 and 4). At ss it picked vga3 code 7 and
   then 6 against the model's 5, failed the PRBS check and then the
   reference step (flags 0x080). The logic bench with noise on failed 16 of
   its 25 cases (codes one or two apart on lane 3, the reference code up to
   four apart, and the absent aggressor not flagged, because a corrected
   reading of noise alone reaches about 34 against FLOOR 20). The flow met
   every row on it with 6,547 cells against 5,477.

   The correction is exact only where noise and residual add in quadrature.
   Near the best code they add almost linearly in an extreme, so the
   corrected reading stays several units above its noise-free value, and
   lane 3's readings of codes 3 to 6 lie within one reading's spread of each
   other. Reading three codes again over twice or four times the count does
   not narrow that spread, because the extreme of a longer count moves out
   but scatters as much. Summing four further readings a code put 54 of 60
   emulated trainings of lane 3 at tt within one code of each other. The
   logic in the lane keeps the vga_cal without the noise reading, which
   trains without noise in 15 us, and the next attempt averages several
   readings a code rather than lengthening one.

First of equal readings kept
   At ss lane 3 read 24 trim steps at codes 3, 4 and 5, and vga_cal kept code
   3, the edge of the flat bottom, where the model's adder-output optimum is 5.
   Fix: vga_cal keeps the middle of a run of equal smallest readings on
   neighbouring codes, rounded down. At ss the logic now trains codes 5 and 4,
   and the lane reads 105.5 mV and 0.309 UI over 832 bits (91.9 mV and
   0.312 UI on codes 5 and 3), a model agreement of 0.078 (0.134), a residual
   of 0.438 for lane 3 (0.485), a worst-case height of 71.2 mV (59.7 mV) and 23
   model errors over a million bits (57). tt and ff keep codes 5 and 3. Rounding
   up was not taken: on the same lane models it moves tt and ff to codes 5 and
   4 and ss to 6 and 4, which no transistor run has shown. The logic bench
   case tied_codes guards the rule.

Lane 3 timed out slow and cold on a fixed TARGET
   At ss and 0 C vga_cal ended with the lane 3 time-out flag, because lane 3's
   best reading was 40 trim steps against TARGET of 36. The readings are taken
   in trim steps at the slicers, so every one of them grows with the gain from
   the pad to the slicers, and that gain is highest slow and cold. The lane
   itself was sound there: on the codes held at the time-out (5 and 3, trims
   63, reference code 36, from a copy of the logic with TARGET at 48) the
   transistor lane at ss and 0 C read 0 errors over 848 bits, 187.0 mV and
   0.337 UI over 832 bits, the widest eye of any setting, with a model agreement
   of 0.093. Fix: TARGET is compared with lane 1's off reading, which grows with
   that gain as the victim's own cursor does while the board's coupling holds.
   The time-out is set when the best reading exceeds TARGET/64 of it, and TARGET
   is 32. At ss this allows 40 steps where the fixed TARGET allowed 36, and the
   budget's 35 mV peak is about 49. The lane models of every setting, read by
   the logic in Icarus without noise, give (readings in trim steps):

   ======================  =========  ======  =========  ======  =========  =======
   setting                 lane 1     lane 1  lane 3     lane 3  time-out   codes
                           off        best    off        best    above
   ======================  =========  ======  =========  ======  =========  =======
   tt                      70         18      44         26      35         5, 3
   ss                      80         16      48         24      40         5, 4
   ff                      58         14      35         22      29         5, 3
   ss, 0 C                 120        26      74         40      60         5, 3
   ff, 100 C, 0.665 V      42         12      24         16      21         6, 5
   ff, passives 1.15       91         24      58         34      45.5       3, 2
   ss, passives 0.85       43         14      26         14      21.5       7, 6
   ======================  =========  ======  =========  ======  =========  =======

   Each setting trains the same codes as before, and only ss at 0 C changes
   its outcome. Lane 3's best reading stays between 0.30 and 0.38 of lane 1's
   off reading at every setting, where it ran from 16 to 40 steps. The logic
   bench case gain_high scales every response of the lane model by 1.5 and
   must train without a flag, and case unreachable still ends in lane 1's
   time-out.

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

Clock search stopped at ff with the clocks halved
   In the first 8 Gb/s run one deck of the clock-to-sampling search at ff
   stopped on its last time point (900 ps) with a time step too small, about
   200 ps after the slicer had decided. The same deck failed at 6 of 9 stop
   times on the 0.25 ps step grid and ran at all 4 stop times off it. Fix: the
   search decks end 15.1 ps before the next clock edge (509.9 ps at 16 Gb/s
   instead of 525 ps). The search then gives the same delays as before at tt,
   ss and ff at 16 Gb/s, and at tt and ss at 8 Gb/s.

Second front end closed the eye
   With the linear SDC (gain 0.85 to 0.91), the canceller at 2.5 GHz with the
   adder at its old gain of 0.33 and the CTLE at 16.75 dB of peaking (DC gain
   0.63), the transistor lane at tt read 0 errors over 280 bits but an eye of
   12.5 mV and 0.39 UI, against 40 mV at ss. The adder redesign raised its
   gain only to 0.57 (0.50 at ss) within 10% compression, and the lane model
   then gave a worst-case margin over 262,144 bits of 1.0 mV at tt and
   -0.9 mV at ss without noise, with 6.3 mV rms of noise at the slicer input.
   The gain lost in the SDC and in the CTLE's DC gain is not recovered by an
   adder whose input sits at the SDC's output common mode near vdd - 0.13 V.
   Fix: none in this release. The lane keeps the first front end (SDC gain
   2.4, pole near 10 GHz, 9 dB CTLE) with the reference DAC and the CTLE's cal
   switch added. The review items R14, R15, R19 and R21 stay open in
   signoff/pending with these figures. A lower SDC output common mode, about
   0.45 V, is the change that the adder attempts point to. A later CTLE with
   twice the current (gain at 8 GHz 8.2 / 7.75 / 6.1 at tt / ss / ff, nine
   recorded attempts) lifted the four-lane model eye at ss over 400 bits to
   46 mV and 0.353 UI with the adder at 0.50; it was not run in transistors.

Eye width at ss
---------------

Width under 0.35 UI over 832 bits
   Over bits 24 to 855 of a 900-bit run the transistor lane at ss reads 0.312
   UI and 91.9 mV on the trained codes 5 (lane 1) and 3 (lane 3) (lane bench
   at ss on commit d45df16), against 0.374 UI over the first 262 bits of the
   same run. The longer window holds the whole PRBS9 period and 41% of
   PRBS11, so it meets more of the four patterns' alignments. The residual crosstalk that the canceller leaves
   at its pole near 10 GHz, lane 4's crosstalk, which nothing cancels, and
   lane 2's own ISI then close the eye from its edges. The lane model built
   from the block simulations at ss (``make width_scan``, the width_scan bench
   at ss on commit 2c4f83c, doc/width_scan_ss.txt) gives 0.322 UI and 105.0 mV
   on the same window and codes, 0.010 UI wider than the transistors, and the
   model's replay of that transistor run reads the height 13% high at the
   transistor eye's phase. Three attempts were closed in the model before any
   transistor change:

   =============================  ======  ==========  ======  ==============
   model at ss, 832 bits          codes   width (UI)  height  residual 1 / 3
   =============================  ======  ==========  ======  ==============
   as built                       5, 3    0.322       105 mV  0.361 / 0.480
   widest codes                   6, 3    0.346       132 mV  0.389 / 0.480
   pole 3.2 GHz before zero 4     6, 3    0.362       117 mV  0.389 / 0.480
   the same, trained codes        5, 3    0.333       86 mV   0.361 / 0.480
   CTLE peaking at 0.85 in dB     7, 4    0.360       136 mV  0.426 / 0.422
   the same, trained codes        5, 3    0.330       83 mV   0.361 / 0.480
   =============================  ======  ==========  ======  ==============

   The residuals are the model's at the adder with the victim at its mid
   level. Not fixed: at the pole near 10 GHz the model reaches 0.35 UI only
   with less CTLE peaking and with codes away from those that the logic
   trains. The transistor lane confirms it (Transistor runs off the residual
   optimum): with the second CTLE stage's capacitor at 12 fF and lane 1's VGA
   one or two codes above the trained one, it reads 0.355 and 0.358 UI. The
   logic's VGA calibration keeps the code of the smallest residual, which is
   the quantity that the residual row judges, and no residual reading points
   at the wider codes, so the trained lane stays at 0.312 UI. Behavioural
   blocks at the 2.5 GHz pole reach 0.356 UI at lane 1's top code, and an
   ideal receiver with the bound's CTLE reaches 0.340 UI on this window at
   10 GHz and at most 0.366 UI at 3 GHz.

VGA codes on the long window
   The width scan runs the model at all 64 code pairs on the 832-bit window.
   No pair reaches 0.35 UI. The widest is 6 and 3 at 0.346 UI, where lane 1's
   residual rises from 0.361 to 0.389, followed by 7 and 4 at 0.343 UI
   (residuals 0.426 and 0.422). The residual is read at the adder, ahead of
   the CTLE's peaking, so its optimum need not give the widest eye at the
   slicer. Both residual rows fail 0.30 at every pair.

CTLE peaking on the long window
   The width scan adds a zero and pole stage to every path to the slicer,
   ahead of the CTLE's large-signal curve, at codes 6 and 3. Every stage that
   adds peaking narrows the eye (0.308 to 0.337 UI with a gain over dc of 1.25
   above its pole, 0.131 to 0.296 UI with 2). Taking peaking away widens it: a
   pole at 3.2 GHz ahead of a zero at 4 GHz (1.9 dB less above both) gives
   0.362 UI and 117.4 mV, and the CTLE's own peaking, cal low over cal high,
   scaled to 0.85 of its decibels (9.5 dB at 8 GHz against 11.2 dB) gives
   0.360 UI. With each of these the codes were scanned again. The widest pair
   is 6 and 3 with the stage (0.362 UI) and 7 and 4 with the scaled peaking
   (0.360 UI, 135.7 mV), while the trained pair reaches 0.333 and 0.330 UI.
   The same bench at tt and ff (signoff sim width_scan on commit 2c4f83c)
   widens the model eye with less peaking too, to 0.366 UI at tt with 0.70 of
   the peaking and 0.353 UI at ff with 0.80, both at codes 6 and 4. The change
   this implies is about 1.7 dB less peaking at 8 GHz in ctle2 at ss (about
   7.5 dB on the ctle bench against 9.2 dB) with lane 1's VGA trained one or
   two codes above its smallest residual (codes 6 and 3, or 7 and 4). vga_cal
   chooses the smallest residual, so it would have to read the slicer's eye
   instead. Not built: the margin over 0.35 UI is no larger than the model's
   error in width, and the ctle_peaking item of the plan asks for more peaking
   at the 2.5 GHz pole, not less at 10 GHz.

Transistor runs off the residual optimum
   The lane bench at ss on commit d45df16 was run on copies of the design,
   with the VGA codes set after training in the second to fourth rows and
   the second CTLE stage's degeneration capacitor at 12 fF against 17 fF
   (its zero from about 3.9 to 5.5 GHz) in the last three. Each run is 900 bits with the eye over
   832, as in CI. With 12 fF the ctle bench at ss reads 7.9 dB of peaking
   for the pair against 9.2 dB, and the cal flatness stays at -1.8 dB:

   ==========================  ======  ==========  ========  ==========
   lane at ss, 832 bits        codes   width (UI)  height    errors
   ==========================  ======  ==========  ========  ==========
   as built, trained codes     5, 3    0.312       91.9 mV   0 of 848
   as built                    6, 3    0.348       122.0 mV  0 of 848
   ctle2 at 12 fF              6, 3    0.355       111.2 mV  0 of 848
   ctle2 at 12 fF              7, 4    0.358       122.6 mV  0 of 848
   ctle2 at 12 fF, trained     5, 3    0.332       80.9 mV   0 of 848
   ==========================  ======  ==========  ========  ==========

   The model agreement of these runs is 0.079 to 0.143. At the trained codes
   the smaller capacitor widens the eye by 0.020 UI and lowers it by 11 mV,
   short of the row, so it is not in the lane. It also lowers the
   receiver's noise at the slicer from 11.8 to 10.8 mV rms. The codes come from the residual that vga_cal reads with the
   CTLE flat, so the capacitor does not move them. Read with the CTLE
   peaking instead (the model at ss, one neighbour's PRBS, peak-to-peak at
   the slicer against the VGA off), lane 1's residual is flat from code 5 to
   7 (0.601 to 0.607) and lane 3's is smallest at code 2, where the eye is
   narrower, so calibrating with the CTLE on does not reach the wide codes
   either. Not fixed: a VGA code that serves the width rather than the
   residual needs a calibration that reads the eye, which the logic does not
   have.

Behavioural receiver at the planned pole
   ``make width_bound`` (scripts/width_bound.py on commit 049d229,
   doc/width_bound_ss.txt) takes the behavioural blocks of scripts/targets.py
   with the canceller pole at 2.5 GHz (1.89 GHz at ss), VGA units that put
   each neighbour's best gain at code 5.5 and limits at 10% compression, and
   scans both CTLE zeros and every code pair on the same window. The widest
   eye is 0.356 UI and 216.9 mV at zeros of 1.35 and 5 GHz and codes 7 and 4
   (residuals 0.252 and 0.355). With both residuals at most 0.28 it is
   0.354 UI at codes 7 and 5. Only 3 of the 1920 settings reach 0.35 UI, all
   at lane 1's top code, 27% above the gain of its smallest residual. The
   change this implies is the second front end's pole (pending pole_move)
   with the CTLE's first zero near 1.35 GHz, below the pole at ss, and lane 1
   trained to its top code. Not built: the second front end closed the lane's
   eye in transistors (Second front end closed the eye, under Lane), and the
   behavioural eye is noise-free with its limits taken as describing gains.

Bound of an ideal receiver on 832 bits
   The same script takes ideal first-order filters at each pole, the first
   CTLE zero on the pole or at 1.35 GHz and the second from 3 to 12 GHz, two
   output poles at 15 GHz, and continuous VGA gains on a grid about those of
   the smallest residual, refined in steps of 0.02 of them:

   ==========  =====  =========  =======  ========  ==========  ==============
   pole at tt  at ss  width at   widest   zeros     gains over  residual 1 / 3
                      optimum    (UI)     (GHz)     optimum     at the widest
   ==========  =====  =========  =======  ========  ==========  ==============
   2.0 GHz     1.51   0.325      0.345    1.35, 5   1.36, 1.06  0.346 / 0.253
   2.5 GHz     1.89   0.334      0.360    1.35, 6   1.26, 0.88  0.270 / 0.286
   3.0 GHz     2.27   0.345      0.366    1.35, 8   1.12, 0.84  0.254 / 0.313
   4.0 GHz     3.02   0.327      0.347    1.35, 12  1.20, 0.84  0.301 / 0.336
   6.0 GHz     4.54   0.323      0.341    4.54, 4   1.58, 1.20  0.528 / 0.424
   10 GHz      7.56   0.316      0.340    7.56, 4   1.64, 1.18  0.500 / 0.461
   ==========  =====  =========  =======  ========  ==========  ==============

   The widest eye lies above the gains of the smallest residual for lane 1
   at every pole, and at 10 GHz it needs 1.64 times lane 1's optimum gain,
   where its residual is 0.500. At 4.0 GHz the second zero lies at the top of
   the grid. With it at 24 GHz (the script's ideal receiver run by hand) the
   width is 0.350 UI. The plan's 0.333 to 0.348 UI over about 800 bits
   (review item R23) lies within this range. The bound holds for its own
   CTLE only: the lane model with the real blocks reaches 0.362 UI at the
   pole near 10 GHz with less peaking, above the ideal receiver's 0.340 UI
   there, so either the real CTLE's shape or the model's error gives more
   width than the bound's two zeros.

Idle
----

Wake run stopped in the idle lane
   The wake circuit, with the clocks held and the line parked, stopped within
   its first 130 ps with a time step too small on iref or on the bias's active
   node. Without capacitance on iref it failed even at 3 ps steps. With 10 fF
   on iref it ran at 5 ps steps at tt and ss but failed at ff (0 C) after
   26 ps, whether with gear integration, trtol = 50, itl4 = 100, gmin = 1e-15,
   a looser abstol and chgtol, or a reference source limited to 50 mV of
   compliance. Fix: 10 fF of reference routing on iref and a 3 ps step limit,
   which costs about 5 CPU seconds for each ns of the quiet wake without the
   demux.

Wake with the clocks running
   The awake lane costs about 32 CPU seconds for each ns at 1 ps steps, so a
   wake of 30 ns with the clocks and data running would take about 16 minutes a
   corner. The bench therefore takes the awake power from the awake operating
   point and the bias settling from a quiet wake. nbias at the end of the quiet
   wake must lie within 1% of its mean in the awake window, or the bench fails.

Model
-----

Parked offset from the truncated pulse
   With 128 taps the lane-2 pulse held 97.6% of its dc gain at tt, because the
   skin and dielectric tail runs for tens of ns. With every lane parked and the
   reference tracking, the missing 2.4% left 3.3 mV at the slicer, which offset
   calibration would have trimmed into the codes. Fix: each response's rest
   beyond the last tap is kept as a tail, multiplied by a slow mean of that
   lane's symbols, so a parked line adds its full dc.

Parked offset from the SDC's gain on data
   Scaling lane 2's pulse by the SDC's describing gain on its own data (0.955
   at tt) scaled the parked dc as well, while the tracking reference removes it
   at the small-signal gain. Fix: the tail restores the lane's mean at the
   small-signal gain, and only the data swing is compressed.

Inverting receiver sampled at another instant
   The default sampling instant was searched about the largest positive
   sample, so a receiver with the opposite sign was sampled 0.8 UI away and
   decided different bits. Fix: the search uses the magnitude of lane 2's
   pulse, and a test compares the words of both signs.

Folded response grid
   A response grid shorter than the 128 taps folds the tail back onto the
   main cursor. A synthetic grid of 64 UI doubled the main cursor and closed
   the eye. Fix: the tap times fail when they reach past the grid (the builder
   uses 40 ns, 640 UI at 16 Gb/s).

Word cost of 150 us
   Building each word from its own ring update, dot product, reference step
   and noise draw took 40 to 150 us on the shared machine, most of it in the
   overhead of about 25 numpy calls. Fix: the symbols of every lane are
   generated 64 words ahead in stretches of one partner state, and decisions
   are made in batches, one for each recent set of controls, that double each
   time the set is met again. A partner request discards what lies ahead of
   the instant at which it applies. A word costs 18 to 20 us there with the
   controls held, and 34 us with a trim code changed every word.

Million-bit estimate of 135 s
   Convolving the four streams by 2^21-point transforms for each slicer phase,
   each of 64 eye phases and each trial reference code took 135 s at tt. Fix:
   each lane's share is periodic in its own PRBS, so it is found by a circular
   convolution over one period and read out for every bit, and the reference
   is centred from the lowest one and highest zero alone. The same figures
   come out in 16 s.

Link eye above the replay
   The link and the million-bit estimate are linear from pad to equaliser,
   with each lane's SDC taken as its describing gain on its own data (0.955 at
   tt) and the equaliser's large-signal curve applied at the slicer. Over 1,370
   bits at tt and codes 5 and 4 the link gives a 149 mV eye where the model's
   replay with the SDC curve gives 109 mV, because the SDC compresses long runs
   (12% at 100 mV) and the equaliser then lifts the transitions against a
   lowered baseline, which no single gain reproduces. A least-squares linear
   fit to the replay reaches only 132 mV. Not fixed: the estimate's margin is
   optimistic by about this much, while the residuals, the VGA optima and the
   eye centre agree with the replay.

Sampling phase of the million-bit estimate
   The bathtub of the model bench at ss (doc/bathtub_ss.png) puts the lowest
   estimated rate, 3.3e-7, about 5 ps ahead of the bench instant, where the
   estimate is 5.0e-5 (60 errors counted in 1,048,576 bits). The bench instant
   is the centre of the noise-free eye over the lane run's 330 bits, which the
   transistor lane is checked against (sampling_instant). Not fixed: a phase
   chosen with noise and jitter over the long window would lower
   model_errors_16g at ss, and must still land within 5 ps of the transistor
   eye centre.

Receiver noise over the plan's table
   The model bench at ss gives 11.8 mV rms of receiver noise at the slicer
   against the plan's 7.5 mV. By block (``signoff sim signoff/lane.toml model
   --corner ss``, then ``scripts/budget.py --noise --corner ss`` on its run
   folder) the VGAs and adder give 9.0 mV against 4 mV, and the canceller's two
   high-pass filters 5.5 mV, which the plan's table has no row for. The
   high-pass shunt resistors (2.74 kohm) are low-passed at the pole and then
   amplified by the VGAs and the CTLE. Not fixed: the targets below set the
   filter resistance and the adder's density.

Block targets over the plan's energy rows
   With behavioural blocks at ss (``make targets``), every pole from 2.0 to
   2.75 GHz at tt meets the residual and the short window, and the long-window
   eye is about 200 mV at a tap-to-slicer gain of 2.5. q_long of 7 then allows
   12.1 mV rms of receiver noise, and the cheapest split of it needs 21.7 mW
   for the SDC, the VGAs and adder and the CTLE at 2.75 GHz (3.7, 11.0 and
   6.9 mW) against the plan's 7.5 mW, or 1.76 pJ/bit in all. The power follows
   gm = 8kT A (1 + gamma A) / e^2 at gm/Id of 12 /V and gamma of 1, so it falls
   with a higher gm/Id in proportion. The adder's output density of 3.3 nV/rtHz
   and the CTLE's 1.2 nV/rtHz at its input cost most of it, because the low
   pole leaves the victim's high frequencies small at both. At 3.0 GHz lane 3's
   residual is 0.282 at the worse code. Not fixed: the plan's energy rows or
   its noise table must move, and the choice of pole waits for that.

Eye bound of an ideal receiver
   ``scripts/targets.py --bound`` (part of ``make targets``) takes ideal
   first-order filters, continuous VGA gains at the smallest residual and a
   CTLE whose first zero sits on the pole and whose second zero gives the
   widest peak-distortion eye, with two output poles at 15 GHz, at ss. The
   widths below (UI, with lane 4 and without it) agree with the plan: at most
   about 0.22 UI by peak distortion and 0.25 to 0.27 UI over the long windows
   at any pole, and lane 4 costs about 0.04 UI.

   ============  =====  ===============  ==============  ==============
   pole at tt    at ss  peak distortion  65,536 bits     1,048,576 bits
   ============  =====  ===============  ==============  ==============
   2.0 GHz       1.51   0.212 / 0.256    0.263 / 0.297   0.249 / 0.293
   2.5 GHz       1.89   0.212 / 0.255    0.263 / 0.296   0.248 / 0.293
   3.0 GHz       2.27   0.215 / 0.258    0.265 / 0.298   0.250 / 0.295
   4.0 GHz       3.02   0.215 / 0.258    0.265 / 0.298   0.251 / 0.295
   6.0 GHz       4.54   0.212 / 0.256    0.262 / 0.296   0.247 / 0.293
   10 GHz        7.56   0.206 / 0.253    0.258 / 0.294   0.243 / 0.290
   ============  =====  ===============  ==============  ==============
Long window under the noise
   The model bench (``signoff sim signoff/lane.toml model``) gives q_long 3.11
   at ss against 7, and 4.35 at tt and 3.93 at ff. At ss its long-window eye
   is 83.7 mV over 1,048,576 bits and the total noise at the slicer input is
   13.5 mV rms (the receiver's 11.8 mV and the slicer's 6.4 mV). Both come
   from the first front end. The canceller pole near 10 GHz leaves residual
   crosstalk that narrows the long window, and the SDC, the VGAs and the adder
   put their noise ahead of the CTLE's gain. Not fixed: q_long needs the
   2.5 GHz pole and the noise budget by block (pending q_long and pole_move).

Worst-case eye closed at the window's edges
   By peak distortion the model bench's eye at the bench instant is 40.5 mV at
   ss, but it is open over only 0.180 UI, so both margins 0.175 UI away are
   closed (-47.6 mV before the instant and -145.5 mV after it), and they are
   below zero at tt and ff too. In transistors at ss (``make lane_margins``)
   the four sequences of the edges give -70.9 and -117.1 mV, and the demux
   decides all four bits wrong. The two sequences at the instant itself give
   59.3 mV in transistors (lane_worst bench) and are decided right. The
   residual crosstalk of lanes 1, 3 and 4 and lane 2's own ISI take most of
   the main cursor at the instant and grow fast away from it. Not fixed: an
   eye of 0.35 UI by peak distortion is beyond an ideal receiver of this
   architecture on this channel at ss, which reaches about 0.22 UI
   (doc/design_review.rst, R24).

Peak distortion below the transistor worst case
   On the two worst-case sequences at ss the lane_worst bench reads 59.3 mV in
   transistors and 56.9 mV from the model's replay of the same runs, but the
   model's peak distortion predicts 40.5 mV (one 8.8 mV against 16.5 mV, zero
   -31.7 mV against -42.8 mV). The peak distortion takes the link's pulse
   responses, which scale lane 2's own path by the SDC's describing gain on
   PRBS (0.955) and hold it flat below 50 MHz, while the replay passes the SDC
   output through its large-signal curve. Both sequences hold lane 2 at one
   level for over 100 bits before the decided bit, unlike PRBS. Not fixed:
   which of these parts gives the 19 mV is not isolated, and the sequences
   are chosen on the link's responses, so they may miss the transistors' own
   worst case.

Mismatch
--------

Path offset beyond the trim span
   With delvtrand drawn at 15 mV sigma for each of the 290 devices from the
   termination to both slicers, the offset at the slicer input before trim is
   77.8 mV rms over the 16 seeds and both slicers at tt. Seed 15 leaves slicer
   0 above code 127 (over 203 mV), where the trim spans 182 mV each way, so
   the logic would raise its offset range flag and stop training. Of the 77.8
   mV, 73 mV rms is common to both slicers and 26 mV is each slicer's own. An
   operating point of the parked path with the draws of one block at a time
   (the same 16 seeds) gives these rms offsets at the slicer input:

   ======= ==========
   block   offset, mV
   ======= ==========
   vga1    48.9
   ctle    41.8
   adder   35.0
   sdc     24.9
   vga3    19.4
   all     75.4
   ======= ==========

   The bias, termination and DAC add under 0.1 mV. vthsigma is the same for
   every device whatever its fin count, so larger devices do not lower these
   figures. Not fixed: the offset of the canceller and the equaliser, or the
   trim span, must change before slicer_offset_trimmed can be met.

One slicer's trim moves the other's input
   Each trim ladder draws current through its slicer's 12 kohm input
   resistors from the CTLE outputs that both slicers share, so one slicer's
   code moves cp - cn by about 0.31 mV a step (20 mV at either end code, in the
   parked path at tt). offset_cal searches both slicers in the same steps,
   and a slicer's upper bits are decided while the other slicer sits up to 32
   codes from its final code. In 3 of the 32 searches the final code and the
   code above gave the same decision with both slicers at their final codes.
   Reading past that pair found the flip one or two codes away, which bounds
   the residual left by the logic at 6.5, 3.3 and 9.8 mV (seeds 8, 10 and 16,
   slicer 180). Not fixed: a last pass of
   one-code steps in offset_cal until the pair flips, with both slicers at
   their codes, would bring every slicer within one step (3.3 mV).

Attempts at the offset after trim
   Three changes were tried on the design above and measured with the offset
   bench at tt (``signoff sim signoff/lane.toml offset --corner tt``).

   ==========================================  ==========  ====================  ===============
   change                                      residual    offset, worst, rms    end, unbracketed
   ==========================================  ==========  ====================  ===============
   none (90k legs, no walk)                    204.7       203.1, 77.8           1, 4
   trim ladder 76k and 38.45k (18% more span)  157.5       228.5, 80.0           0, 2
   ladder and a last one-code walk             3.88        228.5, 79.8           0, 0
   ==========================================  ==========  ====================  ===============

   Residuals and offsets are in mV. A ladder of 71k and 35.95k gave 26% more
   span but a largest step of 4.08 mV at ff, over trim_step. The 76k ladder
   kept every slicer row at every corner (span 215.1, 203.9 and 226.0 mV,
   largest step 3.47, 3.26 and 3.73 mV, noise up 3 to 4%). The walk in
   offset_cal steps each slicer one code at a time, with the other slicer at
   its own code, until its code and the code above decide differently, which
   removes the misses of the shared CTLE load. A third change, a higher CTLE
   degeneration at the same zero, lowered the path offset (74.8 mV rms at
   2.4k, 62.9 at 3.0k, 55.8 at 3.6k by operating point over the same seeds)
   but lowered the gain at 8 GHz almost as much, so against the signal the
   offset grew by 9% and 22%; it was not made.

   The ladder and the walk together met slicer_offset_trimmed, but the whole
   sign-off run of that design failed and it is not in the lane. At ff the
   lane bench's trim_levels read the ladder's gate difference by operating
   point at every code and found a fall of 8.7 mV between codes 34 and 35 and
   a step of 14.7 mV elsewhere, where the slicer testbench saw a monotonic
   trim, so the lane and model benches stopped at ff. At tt the 3.47 mV step
   also tied vga_cal's residual readings of vga1 codes 4 and 5 (and vga3
   codes 3 to 6), and the logic kept the first, code 4, against the model's
   optimum of 5. The tt eye fell from 127.3 to 68.9 mV (0.348 UI) with 0
   errors, and the model's million bits at tt gave 10 errors, while ss kept
   code 5 and improved to 10 errors from 60. Before these changes can land,
   the operating points of trim_levels at ff must be made to converge on the
   ladder alone, and vga_cal must break a tie toward the middle of the tied
   codes.

Time step too small in the parked transient
   With a largest step of 3 ps some seeds stopped at 380 ps with a time step
   too small at iref. Fix: the transients run with 1 ps steps and a largest
   step of 2 ps.
