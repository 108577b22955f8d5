# XTC receiver lane

A 16 Gb/s single-ended receiver lane for a dense accelerator board bus, on the
ASAP7 predictive FinFET models at 0.7 V. The lane cancels the far-end
crosstalk of its two neighbours with analog IIR paths: each neighbour's signal
is differentiated by an RC high-pass and scaled by a 3-bit VGA, the lane's own
signal passes an RC low-pass with the same pole, and a current-mode adder sums
the three paths (Oh and Harjani, 4x12 Gb/s 0.96 pJ/b/lane Analog-IIR Crosstalk
Cancellation and Signal Reutilization Receiver for Single-Ended I/Os in 65 nm
CMOS, Symposium on VLSI Circuits 2012, section Proposed Algorithm). A two-stage
CTLE, two half-rate StrongARM slicers with 7-bit offset trim and a two-level
1:2 demux per phase follow.

```
   TX1 PRBS9      TX2 PRBS7      TX3 PRBS11     TX4 PRBS15      bench, 50 ohm, 400 mVpp, 15 ps
      |              |              |              |
  +---+--------------+--------------+--------------+---+
  |  four coupled microstrips, 15 cm, 1W 2W 1W         |  14.1 dB at 8 GHz
  +---+--------------+--------------+--------------+---+
      |              |              |              |
   term, sdc      term, sdc      term, sdc     bench termination
      |              |              |
     hpf            lpf            hpf
     vga1            |             vga3
      +---------> adder <----------+
                     |
                ctle, ctle
                     |
          slicer 0       slicer 180      8 GHz, two phases
          demux          demux           4 and 2 GHz
                     |
              d[7:0] at 2 GHz
```

## Results

Every figure names the run that made it and whether it comes from the model or
from transistors. The full table with every corner is in doc/datasheet.rst.

The specification's eye rows are judged at ss, where the transistor lane run
sends 900 bits and takes its eye over 832 of them. That window holds a whole
PRBS9 period of lane 1, 41% of the PRBS11 period of lane 3 and 2.5% of the
PRBS15 period of lane 4. At tt and ff the run sends 330 bits and takes its eye
over 262. The eye width at ss misses 0.35 UI on the long window and stands in
signoff/pending with its best figure. The model bench's noise-free eye over a
million bits is printed beside the transistor eye, and it is smaller still.
The lane_worst bench runs the two worst-case sequences of all four
transmitters, found by peak distortion from the model, through the transistor
lane at ss.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| bit errors, PRBS7 through the coupled channel, over 280 bits (848 at ss) | 0 | 0 | 0 | 0 | transistors, lane bench |
| eye height at the slicer input, differential, over 262 bits (832 at ss) | 40 mV at ss | 127.5 mV | 105.5 mV | 95.0 mV | transistors, lane bench |
| eye width at the slicer input, over 262 bits (832 at ss) | 0.35 UI at ss | 0.364 UI | 0.309 UI, missed | 0.358 UI | transistors, lane bench |
| eye height and width at the slicer input over 1,048,576 bits, noise-free | not a row | 119 mV, 0.243 UI | 101 mV, 0.226 UI | 104 mV, 0.269 UI | model bench, long window |
| half the long-window height over the total rms noise at the slicer (q_long) | 7 | 4.36 | 3.81 | 3.91 | model bench, long window |
| eye height at the slicer input on the worst one and worst zero by peak distortion | 40 mV at ss | | 71.2 mV | | transistors, lane_worst bench |
| energy of lane 2 with termination and clock buffers | 1.0 pJ/bit at tt | 0.311 pJ/bit | 0.271 pJ/bit | 0.355 pJ/bit | transistors, lane bench |
| model eye height against transistors | within 20% | 7.6% | 7.8% | 8.5% | model replay of the lane run |
| VGA codes, lane 1 and lane 3, found by the logic on the model | | 5, 3 | 5, 4 | 5, 3 | model with rx_ctrl, lane bench |
| residual crosstalk at the adder output, worse neighbour | 0.30 at ss | | 0.438 | | transistors, xtalk bench |
| the same with the victim held at each data level, worse level | 0.30 at ss | | 0.673 | | transistors, xtalk bench |
| least saturation margin of a signal-path device, SDC, canceller and CTLE, both data levels | 50 mV | | -55.1, -146.8, -44.8 mV | 19.7, -23.0, 59.5 mV | transistors, sdc, xtc_ac and ctle benches |
| wake from idle to trained, 16 and 8 Gb/s | 200 ns | 109 ns | 109 ns | 109 ns | model with rx_ctrl, model bench |
| full training from reset | 20 us (stretch) | 15.0 us | 15.0 us | 15.0 us | model with rx_ctrl, model bench |
| errors over a million bits at 8 Gb/s, estimate | 0 | 0 | 0 | 0 | model bench |
| bit errors over 288 bits at 8 Gb/s on the 16 Gb/s codes, and the eye over 262 bits | not a row | 0; 152.3 mV, 0.747 UI | 0; 164.7 mV, 0.749 UI | 0; 147.3 mV, 0.729 UI | transistors, `make lane_8g` (outside CI) |
| logic bench: failed cases of 26 | 0 | 0 | | | Icarus and cocotb around the model |
| rx_ctrl routed on ASAP7 cells: route violations; setup and hold slack at the flow's slow and fast corners with a 5% derate | 0; 0 ps | 0; 54.22, 53.99, 276.08, 18.77 ps | | | OpenROAD flow, flow bench |
| loss of one matched line at 8 GHz | 14.0 to 14.3 dB | 14.10 dB | | | SPICE ladder, channel bench |
| slicer trim span, each polarity | 80 mV | 182.4 mV | 173.2 mV | 191.8 mV | transistors, slicer bench |
| slicer offset after trim, worst of 16 seeds and both slicers | 10 mV | 204.7 mV | | | transistors, offset bench |
| idle over active power | 0.10 (stretch) | 0.0039 | 0.0047 | 0.0043 | transistors, idle bench |
| eye height and width at ss with 0.30 fF on every net, over 832 bits | 40 mV, 0.35 UI | | 100.1 mV, 0.307 UI, width missed | | transistors, lane bench at wirecap 0.30 fF |

The lane, lane_worst, model, xtalk, offset, idle and flow bench runs are
`signoff sim signoff/lane.toml BENCH --corner C`, with `--at
wirecap=0.30e-15` for the doubled wire load. The lane rows at tt and ff and the
model's ff figures are from runs on commit c5f7975, the lane rows and the
model's figures at ss (both wire loads) from commit 67f077e, lane_worst and xtalk at ss from the same commit, and
the rest from the CI run of commit dd4027b or, where its trim levels moved
the trained codes at ss, from runs with the trim levels of c5f7975
(doc/datasheet.rst names each). Rows not met yet and parts not built yet (among them the
eye width at ss, the residual crosstalk, the slicer offset after trim and the million-bit error
estimate at 16 Gb/s) stand in signoff/pending with their reasons and best
figures. `make budget` prints the
noise, jitter and power budget of a sign-off run, and CI prints it for its own.

## Using it

The project needs these tools on the PATH: ngspice (45), xschem, Icarus
Verilog (iverilog and vvp), Yosys (with read_slang), OpenROAD, python3 (3.11, with venv;
cocotb comes with `make venv`), make, and `signoff`, the project's sign-off tool. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
that everything that failed stands in signoff/pending. The ASAP7 kit is read
from `$PDK_ROOT/asap7`. The logic's layout needs OpenROAD-flow-scripts in
`$FLOW_HOME` (its asap7 platform), and the layout picture the Python of
`$PYTHON_EXE`, which has the klayout module.

`make flow` places and routes rx_ctrl through the stock flow in the flow bench's
run folder (about 9 minutes and 15 CPU minutes on two threads). The bench
stops at the final report, and `make flow_gds FLOW_RUN=RUNDIR` streams the GDS
that the layout picture reads. The flow's `make lvs` fails as installed, so
scripts/flow.py does not call it.

Two commands do all the set-up on a fresh machine:

```
make lane     # builds the netlists and the channel, then runs the lane bench at tt
make test     # builds everything and runs the tests (.ci/run calls this)
```

Seven make targets run outside CI and their results are recorded in
doc/datasheet.rst and doc/design_notes.rst: `make lane_8g` (the transistor
lane at 8 Gb/s), `make lane_margins` (the four worst-case sequences 0.175 UI
either side of the sampling instant in transistors at ss, written to
doc/lane_margins_ss.txt), `make targets` (the block targets of the front end
at the 2.5 GHz pole, with behavioural blocks in the model, about 3 CPU
minutes), `make width_scan` and `make width_bound` (the model's eye width
at ss over the lane run's 832 bits by VGA code pair and equaliser peaking, and
with behavioural and ideal blocks, written to doc/width_scan_ss.txt and
doc/width_bound_ss.txt), `make crossings` (every block bench at the four
crossed corners, written to doc/crossings_blocks.txt) and `make
crossings_lane` (the lane bench at the same corners and both wire loads,
written to doc/crossings_lane.txt).

`bash .ci/run` builds from source, runs the tests, runs `signoff run
signoff/lane.toml` whole and prints signoff/pending.

## Layout of the project

| path | contents |
|---|---|
| cells/ | xschem leaf cells and their symbols; cells/asap7/ holds the FinFET, resistor and capacitor symbols |
| spice/ | hand-written levels above the leaves, up to lane2 |
| rtl/ | the logic rx_ctrl in SystemVerilog and its Yosys synthesis script (doc/logic.rst) |
| flow/ | the OpenROAD flow's settings for rx_ctrl (config.mk), its constraints (rx_ctrl.sdc), its global routing layers and capacity (fastroute.tcl) and the Tcl that reports each corner's slack and measures the derate |
| benches/ | ngspice block benches (the slicer's sampling-instant and noise parts in .inc files that the model bench also runs), the idle bench, the lane bench driver benches/lane.py (lane, lane_worst, model, xtalk and the outside-CI modes), the mismatch bench benches/offset.py, the logic bench benches/logic.py and its cocotb testbench in benches/logic/ |
| model/ | the channel (cross-section solver, exact response, SPICE ladder), the lane model, the decision model that the logic trains on, the million-bit estimate, the worst-case sequences by peak distortion, the behavioural blocks of the target script and the measurements |
| scripts/ | leaf netlister, channel writer, PRBS stimulus writer, pole scan, block target script targets.py, eye width bound width_bound.py, plots, noise, jitter and power budget, the flow bench flow.py and the layout picture layout_plot.py |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the channel, the measurements, the models, the logic and the lane netlist; tests/faults/ holds the deliberate test bugs of the [[fault]] entries |
| doc/ | datasheet, logic reference, review table, design notes and plots |
