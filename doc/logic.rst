Logic
=====

rx_ctrl is the lane's digital controller. It deserializes the demux bits,
trains the slicer offsets, the two VGA codes and the reference DAC, checks
PRBS7 on lane 2, and handles idle and wake. It is written in synthesisable
SystemVerilog in rtl/ and runs on clk_1g, except the first half of the
deserializer, which runs on clk_2g.

The modules are deser (8:16), prbs7 (generator and self-seeding checker),
offset_cal (the trim search), vga_cal, vref_cal, seq (the sequencer and its
timers), regs and the top rx_ctrl. One trim search serves both the offset
steps and the residual thresholds of the VGA step, so a code under trial
always comes from an engine that is running, and leaving its step for idle
drops it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 6 8 10 58

   * - port
     - dir
     - width
     - clock
     - meaning
   * - clk_2g
     - in
     - 1
     -
     - demux clock, stopped in idle
   * - clk_1g
     - in
     - 1
     -
     - system clock, synchronous to clk_2g, always running
   * - rst_n
     - in
     - 1
     -
     - asynchronous assert, synchronous release
   * - din
     - in
     - 8
     - clk_2g
     - demux bits, din[0] first, even bits from the 0 degree slicer
   * - rx_word, rx_valid
     - out
     - 16, 1
     - clk_1g
     - received word, rx_word[0] first
   * - idle
     - in
     - 1
     - clk_1g
     - idle request, wake on release
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in, in, in, out
     - 4, 16, 1, 16
     - clk_1g
     - register bus, read data one cycle after the address
   * - pd
     - out
     - 1
     - clk_1g
     - analog power-down
   * - clk_en
     - out
     - 1
     - clk_1g
     - enable of the clock buffers
   * - refsel
     - out
     - 1
     - clk_1g
     - reference from the DAC (1) or the tracking filter (0)
   * - ctle_cal
     - out
     - 1
     - clk_1g
     - CTLE flat at its low-frequency gain
   * - vref
     - out
     - 6
     - clk_1g
     - reference DAC code, 0 is vdd
   * - vga1, vga3
     - out
     - 3 each
     - clk_1g
     - VGA codes, 0 is off
   * - trim0, trim180
     - out
     - 7 each
     - clk_1g
     - slicer trim, offset binary, 64 is no trim
   * - partner_prbs
     - out
     - 4
     - clk_1g
     - bit i-1 asks the link partner for PRBS on lane i (1) or a parked line (0)
   * - trained, fault
     - out
     - 1 each
     - clk_1g
     - training done, any flag set

Training
--------

Training starts when rst_n is released (CTRL.auto set) or when CTRL.retrain
is written. Each step below is a state of seq, readable in STATUS. Every
change of partner_prbs is followed by a wait of four TAU, so that the
tracking filter and the partner have settled before a step measures.

.. list-table::
   :header-rows: 1
   :widths: 6 14 10 8 8 54

   * - state
     - step
     - partner_prbs
     - refsel
     - ctle_cal
     - ends when
   * - 1
     - settle
     - 0000
     - 0
     - 0
     - SETTLE ns after pd falls
   * - 2
     - park
     - 0000
     - 0
     - 0
     - four TAU
   * - 3
     - offset
     - 0000
     - 0
     - 0
     - both trims found
   * - 4, 5
     - VGA lane 1
     - 0001
     - 0
     - 1
     - four TAU, then all eight codes judged
   * - 6, 7
     - VGA lane 3
     - 0100
     - 0
     - 1
     - four TAU, then all eight codes judged
   * - 8, 9
     - offset again
     - 0000
     - 0
     - 0
     - four TAU, then both trims found at the final codes
   * - 10, 11
     - reference
     - 1111
     - 1
     - 0
     - four TAU, then both eye edges found
   * - 12
     - PRBS check
     - 1111
     - 1
     - 0
     - CHECK_WORDS words checked
   * - 13
     - trained
     - 1111
     - 1
     - 0
     - idle or retrain

A step that raises a flag ends training in state 18 (fault), with lane 2
parked and the codes found so far kept for inspection. A failed final check
restarts training from the park step, and the third failure sets the check
flag. Every step in states 1 to 12 and 15 to 17 is held to TIMEOUT by a
watchdog.

Offset calibration searches each trim by successive approximation, both
slicers at once, for the code at which ones and zeros are equal. Each probe
discards 8 words after the code change and counts CAL_WORDS words. All lanes
are parked and vref tracks the parked tap, so the slicer sees only its own
offset and that of the path ahead of it.

VGA calibration of a neighbour raises ctle_cal and sends PRBS on that
neighbour alone. For each code from 0 to 7 it searches two thresholds per
slicer: the lowest trim at which the slicer sees no one (upper) and the
highest at which it sees no zero (lower). The reading of a code is the sum of
both slicers' spans between these thresholds, in trim steps, which cancels
each slicer's offset and the offset added by the code itself. A reading is
about 1.4 per mV of peak residual at 2.8 mV per trim step. Code 0 gives the
off reading first. The code with the smallest reading is kept, and the
flags of the table below are judged against the off reading. Where
neighbouring codes read the same smallest value, the middle of that run is
kept, rounded down, because a flat bottom spans the optimum and the first code
of it lies at its edge (at ss lane 3 reads 24 steps at codes 3, 4 and 5).

Reference training raises refsel with PRBS on every lane. It checks
VREF_START first, scans every fourth code from 0 when that fails, then finds
the lowest and the highest DAC code with no checker error over CHECK_WORDS
words by bisection toward each end, and keeps their middle. A DAC code change
is followed by 24 words before the check, because the DAC settles within
20 ns. The reference therefore sits at the vertical eye centre and never
depends on the payload.

The PRBS7 checker (x^7 + x^6 + 1) seeds its generator from the first word of
a check and then compares every word with the generator. A seed of seven
zeros is refused and counted as an error, because it would lock the
generator to a line stuck low.

trained governs lane 2 only. The partner sends payload on lane 2 while it is
high, and the logic never checks payload. The neighbours follow
partner_prbs only while lane 2 calibrates, and the logic never parks them in
idle or in fault (partner_prbs 1101).

Idle and wake
-------------

Idle is taken from any step. It stops the engines, so every code under trial
returns to the last kept value, clears trained and ctle_cal, raises pd,
drops clk_en and parks lane 2. Every kept code, the reference code included,
survives idle.

Wake releases pd and the clocks and asks the partner for PRBS on every lane.
After the SETTLE timer it waits for a lane 2 word that holds both ones and
zeros (at most four TAU), because a partner that resumes late leaves the line
parked for a while. It then checks PRBS for CHECK_NS and sets trained. Any
error starts a full retrain. The partner stops payload when it sees trained
fall, so the check never meets payload as long as idle and SETTLE together
outlast the partner's delay. A wake from an idle that interrupted training
always retrains in full, from the settle and park steps with refsel low, so
the reference tracks for four TAU after the lanes park.

The kept codes serve only near the temperature and supply at which they were
trained. The gains of the paths follow the bias, which mirrors a fixed
reference current, and nothing retracks the codes while trained is high. A
lane trained at ff, 0 C and 0.735 V and then held at ff, 100 C and 0.665 V
decides bits wrong at the slicers, although the same lane trained at the hot,
low-supply point runs without error. After such a move of temperature or
supply, CTRL.retrain must be written.

Timers count nanoseconds. Each clk_1g cycle adds RATE sixteenths of a
nanosecond, so at 8 Gb/s, with RATE at 32, every wait keeps its length in ns.
Word counts (CAL_WORDS, CHECK_WORDS) stay counts of bits.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 6 14 8 72

   * - address
     - name
     - reset
     - meaning
   * - 0
     - CTRL
     - 0x0001
     - bit 0 auto (train after reset), bit 1 retrain (write 1, reads 0)
   * - 1
     - STATUS
     -
     - read only: bits 4:0 state, bit 8 trained, bit 9 fault, bit 10 training incomplete
   * - 2
     - FLAGS
     -
     - read only, cleared when training starts, see below
   * - 3
     - RATE
     - 16
     - clk_1g period in 1/16 ns (32 at 8 Gb/s)
   * - 4
     - TAU
     - 66
     - reference time constant at ss in ns (the 50 ns tracking filter with R and C at +15%)
   * - 5
     - SETTLE
     - 50
     - bias settle time after pd falls, ns (17 ns at ss)
   * - 6
     - CHECK_NS
     - 48
     - PRBS check at wake, ns
   * - 7
     - CAL_WORDS
     - 40
     - words counted per trim probe (320 decisions per slicer)
   * - 8
     - FLOOR
     - 20
     - off reading below which the aggressor counts as absent (about 14 mV peak)
   * - 9
     - TARGET
     - 32
     - best reading above TARGET/64 of lane 1's off reading times out (about 35 mV peak at ss)
   * - 10
     - FRACTION
     - 12
     - best reading above FRACTION/16 of the off reading times out
   * - 11
     - CHECK_WORDS
     - 128
     - words per reference probe and per final check (2,048 bits)
   * - 12
     - VREF_START
     - 37
     - first reference code (vdd - 100 mV, the tap mean in data)
   * - 13
     - TIMEOUT
     - 16
     - watchdog of every step, us
   * - 14
     - CODES0
     -
     - read only: bits 6:0 trim0, bits 14:8 trim180
   * - 15
     - CODES1
     -
     - read only: bits 2:0 vga1, bits 6:4 vga3, bits 13:8 vref

FLOOR lies above a reading of noise alone and below the off reading of lane 3,
whose crosstalk is about half that of lane 1. TARGET is the eye budget's share
of residual crosstalk for one neighbour. It is referred to lane 1's off
reading, which follows the gain from the pad to the slicers as the victim's own
cursor does, because the board's coupling does not move with the die's corner.
A fixed reading in trim steps timed out a lane that carries data with its
widest eye at ss and 0 C, where that gain is highest. FRACTION catches a VGA that does not
reach the toggling neighbour (lanes swapped or miswired), because its best
code then leaves almost the whole off reading. TIMEOUT covers one VGA step,
which takes about 5.5 us at 16 Gb/s and twice that at 8 Gb/s.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - bit
     - flag
     - set when
   * - 0, 3
     - absent
     - the off reading of lane 1 (lane 3) is below FLOOR
   * - 1, 4
     - time-out
     - the best reading of lane 1 (lane 3) is above TARGET/64 of lane 1's off reading or above FRACTION/16 of its own
   * - 2, 5
     - range
     - a threshold search of lane 1 (lane 3) ended at code 0 or 127
   * - 6
     - offset range
     - an offset search ended at code 0 or 127
   * - 7
     - reference
     - no DAC code passed the check
   * - 8
     - check
     - the final PRBS check failed on three trainings
   * - 9
     - watchdog
     - a step outlasted TIMEOUT

Synthesis
---------

``make rtl`` reads the RTL with Yosys's built-in read_slang, synthesises
rx_ctrl to generic cells, and fails on any slang warning or error and on any
latch. ``make test`` runs it first. The result has about 4,000 generic
cells.

``make flow`` places and routes rx_ctrl with ASAP7 cells through the stock
OpenROAD flow (flow/, scripts/flow.py). The datasheet's Flow section gives its
constraints, slacks, area and layout.

Bench
-----

The bench runs rx_ctrl in Icarus under cocotb (benches/logic/). A wrapper
(tb_rx_ctrl.sv) makes both clocks and gates clk_2g with clk_en as the clock
buffer does. Once per clk_2g cycle the bench hands the logic's outputs to a
lane object and drives din with the word that it returns. The lane object
has the interface of the lane model (word, adder_residual and the scenario
knobs). benches/logic.py runs every case on the lane model built from the
block simulations (``link_from_blocks`` in benches/lane.py) and prints the
figures failures, cases, unreachable_timeouts and reset_unknowns with a line
per case. tests/test_logic.py runs a subset on the stand-in of
tests/cases/toy_link.py. Each run writes logic_trace.csv, the codes and
controls against time of the normal training, to its run folder.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - case
     - scenario
     - passes when
   * - normal
     - training from reset
     - trained without fault, every step ran, refsel low and ctle_cal high where required, four TAU after every partner_prbs change, each VGA code within one of the model optimum
   * - unreachable
     - lane 1 coupling scaled so that the model optimum moves to about code 16
     - fault with the lane 1 time-out flag
   * - absent
     - the partner ignores partner_prbs bit 0
     - fault with the lane 1 absent flag
   * - swapped
     - lanes 1 and 3 swapped
     - fault, or trained at the unswapped codes
   * - idle_step_1 to idle_step_12
     - idle for 1 us inside each training step, then wake
     - idle controls, kept codes and parked lane 2 during idle, a full retrain with four TAU after parking, codes within one of an uninterrupted run
   * - idle_wake_check
     - idle during the wake check
     - trained at the same codes without retrain
   * - partner_late
     - wake with the partner 0, 20 and 60 ns late
     - trained within 200 ns without retrain
   * - wake_retrain
     - bit errors injected during the wake check
     - full retrain, codes within one of an uninterrupted run
   * - payload
     - 2 us of payload after training, then idle and wake, twice: after 1 us of idle, and after 20 ns of idle with the partner 60 ns late
     - no check or step change during payload, neighbours never parked, wake within 200 ns
   * - wake_8g
     - training and wake at 8 Gb/s with RATE at 32
     - settle step of 50 ns, wake within 200 ns without retrain
   * - model_optimum
     - the trained VGA codes against the model's adder-output residual
     - each code within one of the model optimum
   * - tied_codes
     - lane 1's responses at the two codes either side of the model optimum (taken within 2 to 6) set equal to the optimum's
     - trained with lane 1 at the middle of the three equal codes
   * - gain_high
     - every response of the lane model and its low-frequency gain scaled by 1.5, as lane 1's off reading grows from ss to ss at 0 C
     - trained without a flag, each VGA code within one of the unscaled model's
   * - watchdog
     - TIMEOUT written to 1 us before training
     - fault with the watchdog flag
   * - registers
     - register access in idle after reset
     - reset values as in the table above, write and read-back, codes read back
   * - reset test
     - rx_ctrl alone in Icarus, reset asserted then released
     - no unknown output bit (reset_unknowns)

The swapped lanes end in fault. Calibrating lane 1 then toggles the line at
lane 3, whose path vga1 does not scale, so every code leaves about the off
reading and the time-out flag of lane 1 is set by FRACTION.

Results on the stand-in
-----------------------

The stand-in has slicer offsets of +12 and -9 mV, VGA offsets of 1.5 and
-1.2 mV per code, crosstalk with the VGA off of 30 and 18 mV peak with
optima at codes 5 and 4 and an uncancelled 15%, a victim eye of +-30 mV at
the tap, 1 mV rms of noise, 17 ns of bias settling and a two-pole tracking
filter of 25 ns per pole.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - cases, failures
     - 24, 0
   * - reset_unknowns
     - 0
   * - training from reset
     - 15.0 us
   * - trained codes (trim0, trim180, vga1, vga3, vref)
     - 69, 61, 5, 4, 36
   * - wake, partner 0, 20 and 60 ns late
     - 104, 104 and 116 ns
   * - wake at 8 Gb/s
     - 109 ns
   * - wall time, all 24 cases and the reset test
     - 174 s
   * - wall time, tests/test_logic.py
     - 38 s

The table is of the 24 cases before tied_codes, which sets the lane model's
own responses and so runs on the model built from the block simulations only.
On that model at tt (``signoff sim signoff/lane.toml logic --corner tt``) all
26 cases pass. tied_codes trains lane 1 at code 5 with codes 4 to 6 read
alike, and gain_high trains without a flag at codes 4 and 3, against 5 and 3
unscaled, because the larger readings split lane 1's codes 4 and 5, which read
22 and 20 trim steps unscaled.
