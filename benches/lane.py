#!/usr/bin/env python3
"""Lane bench: block simulations at the corner, the lane model, then the
transistor lane through the coupled channel.

usage: lane.py model|lane|xtalk|lane_8g|lane_worst|lane_margins|width_scan

Runs inside a signoff command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and the corner parameters come from the environment. Prints
figures as "name = value" and exits non-zero when a simulation or a check fails.
"""

import concurrent.futures
import contextlib
import copy
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import channel as board  # noqa: E402
from model import estimate  # noqa: E402
from model import lane as lanemodel  # noqa: E402
from model import link as lanelink  # noqa: E402
from model import measure  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))
import harness  # noqa: E402

LEVELS = ["frontend", "neighbour", "xtc", "ctle2", "receiver", "slicer", "demux", "clocks", "lane2"]
UI = lanemodel.UI

# lane run
TX_BITS = 330
# the eye rows are judged at ss on a longer run, whose 832 counted bits hold a whole
# PRBS9 period and 41% of the PRBS11 period
EYE_BITS = 900
EYE_CORNERS = ("ss",)
FIRST_COUNTED = 24
MAX_LATENCY = 40
STEP = 0.5e-12
# largest time step of the lane run; at 2 ps the ff run stalls on a time step too small
MAX_STEP = 1e-12
REFERENCE_LIMIT = 2e-3

# clock jitter the model assumes: the bench clocks are ideal and ngspice's devices are
# silent in transient, so no simulation gives it
JITTER_RMS = 1e-12
RATES = (16e9, 8e9)
# wake figure printed when a wake did not reach trained without a retrain
WAKE_FAILED_NS = 40000

# crosstalk run: bits of the aggressor, and those left out while the receiver settles
XTALK_BITS = 160
XTALK_SETTLE = 40

# demux timing, from spice/demux.sp: with t0 the instant at which s0 takes the first bit of a
# word, ck4 rises in the middle of the overlap of s0 and s180 (t0 + 1.5 UI), late by half the
# flip-flop setup, and ck2 in the middle of the overlap of the ck4 and ck4b streams, one
# clock-to-q after them (t0 + 97 ps and t0 + 312.5 ps at 16 Gb/s)
HALF_SETUP = 3.25e-12
DEMUX_CLOCK_TO_Q = 28e-12

# delay search of the clock-to-sampling instant: each round halves the span, 140 ps / 2^10
# after ten rounds
SEARCH_ROUNDS = 10
SEARCH_POINTS = 1
# the sampling instant is searched from 50 ps before to 90 ps after the bench edge
SEARCH_BEFORE = 50e-12
SEARCH_AFTER = 90e-12
STEP_AMPLITUDE = 0.02

# worst-case runs: bits simulated after the decided bit reaches the slicer, enough for the demux
# to read it (13 UI through the demux and up to a word until the next read), the margin in
# errors by which the demux words' best latency must beat the others, and the fewest bits
# that a latency must leave to compare
DEMUX_READ_BITS = 24
WORST_ALIGN_LEAD = 4
WORST_ALIGN_BITS = 32
# phases of the worst-case runs: lane_worst at the sampling instant, lane_margins 0.175 UI either side
WORST_PHASES = {"lane_worst": ("centre",), "lane_margins": ("early", "late")}

# width scan: the lane run's long window at ss, and the stage added in the model's
# equaliser, each zero (Hz) with each high-frequency gain over dc (its pole at the zero
# times that gain, so a gain under one takes peaking away)
WIDTH_BITS = EYE_BITS
WIDTH_ZEROS = (1e9, 1.5e9, 2e9, 3e9, 4e9, 6e9, 8e9)
WIDTH_GAINS = (0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 1.25, 1.5, 2.0)
# shares of the equaliser's own peaking in dB
WIDTH_SHARES = (0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.1, 1.2)
WIDTH_LIMIT = 0.35
RESIDUAL_LIMIT = 0.30

# ngspice processes of one run at a time, unless LANE_WORKERS sets another count
WORKERS = 3
# the xtalk bench's twelve runs go four at a time
XTALK_WORKERS = 4


class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"lane bench error: {message}", file=sys.stderr)
    sys.exit(1)


class Run:
    def __init__(self, workers=WORKERS):
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(key):
                raise BenchError(f"{key} is not set; run through signoff")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.work = os.environ["SIGNOFF_DIR"]
        self.corner = lanemodel.Corner.from_environment(os.environ)
        self.slots = threading.BoundedSemaphore(int(os.environ.get("LANE_WORKERS", workers)))
        self.lock = threading.Lock()
        self.usage = {}
        with open(os.path.join(self.work, ".spiceinit"), "w") as handle:
            handle.write(f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
            handle.write("set num_threads=1\n")

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {os.path.join(ROOT, 'spice', level + '.sp')}" for level in LEVELS]
        return "\n".join(lines)

    def ngspice(self, name, deck):
        """Runs one deck in its own ngspice process, at most WORKERS at a time, keeps its CPU
        and wall seconds under name, and returns its exit code and log."""
        log = os.path.join(self.work, name + ".log")
        with self.slots:
            code, cpu, wall = run_process(["ngspice", "-b", deck], self.work, log)
        self.record(name, cpu, wall)
        return code, log

    def simulate(self, name, body):
        return self.simulate_all([(name, body)])[0]

    def simulate_all(self, jobs):
        """Runs the decks side by side and returns their logs."""
        decks = []
        for name, body in jobs:
            deck = os.path.join(self.work, name + ".sp")
            with open(deck, "w") as handle:
                handle.write(f"{name}\n{self.includes()}\n{body}\n.end\n")
            decks.append((name, deck))
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
            finished = list(pool.map(lambda job: self.ngspice(*job), decks))
        texts = []
        failed = []
        for (name, _), (code, log) in zip(decks, finished):
            text = open(log).read()
            if code != 0 or re.search(r"^\s*Error", text, re.MULTILINE) or "aborted" in text:
                failed.append(f"{name} (see {log})")
            texts.append(text)
        if failed:
            raise BenchError("ngspice failed on " + ", ".join(failed))
        return texts

    def record(self, name, cpu, wall):
        with self.lock:
            self.usage[name] = {"cpu_s": cpu, "wall_s": wall}

    @contextlib.contextmanager
    def timed(self, name, children=False):
        """Keeps the CPU seconds of the calling thread, or with children set those of the
        child processes that end meanwhile, and the wall seconds of the block under name."""
        def cpu():
            if children:
                usage = resource.getrusage(resource.RUSAGE_CHILDREN)
                return usage.ru_utime + usage.ru_stime
            return time.thread_time()
        started, used = time.monotonic(), cpu()
        yield
        self.record(name, cpu() - used, time.monotonic() - started)

    def save_usage(self):
        own = resource.getrusage(resource.RUSAGE_SELF)
        self.record("python", own.ru_utime + own.ru_stime, None)
        with open(os.path.join(self.work, "cpu.json"), "w") as handle:
            json.dump(self.usage, handle, indent=2)


def run_process(command, folder, log):
    """Runs command in folder with its output in log. Returns the exit code, the CPU seconds
    (user and system) from the child's own resource usage and the wall seconds."""
    with open(log, "w") as handle:
        started = time.monotonic()
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"{command[0]} did not start: {error}")
        _, status, usage = os.wait4(process.pid, 0)
        wall = time.monotonic() - started
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, wall


def cpu_per_bit(usage, name, bits):
    """CPU seconds a bit of the run kept under name in usage, for bits simulated."""
    entry = usage.get(name)
    if entry is None:
        raise BenchError(f"no resource usage was kept for {name}")
    cpu = entry.get("cpu_s")
    if not isinstance(cpu, (int, float)) or not np.isfinite(cpu) or cpu <= 0:
        raise BenchError(f"{name}: {cpu} CPU seconds")
    if not isinstance(bits, int) or bits <= 0:
        raise BenchError(f"{name}: {bits} bits simulated")
    return cpu / bits


def read_table(path, columns):
    """wrdata output: time and value pairs for each vector. ngspice repeats the
    time of a breakpoint, so only the last row of each time is kept."""
    if not os.path.exists(path):
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2 * columns:
        raise BenchError(f"{path} has too few rows or columns")
    times = data[:, 0]
    keep = np.append(times[1:] > times[:-1], True)
    data = data[keep]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time runs backwards")
    return data


def printed(text, name, what):
    """The number that a deck printed as 'name = value' in text; what names the deck."""
    found = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{what}: {name} was not printed")
    try:
        return float(found.group(1))
    except ValueError:
        raise BenchError(f"{what}: {name} = {found.group(1)}") from None


# block simulations

def dac_levels(run):
    """vref against the DAC code at the corner, the term's refsel switch on."""
    lines = [
        "vdd2 vdd2 0 {vdd}",
        "vtap pad 0 {vdd}",
        "vsel sel 0 {vdd}",
    ]
    lines += [f"vr{bit} r{bit} 0 0" for bit in range(6)]
    lines += [
        "xdac r5 r4 r3 r2 r1 r0 vdac 0 vdd2 0 vrefdac",
        "xterm pad tap vref vdac sel vdd2 0 term",
        ".control",
        "save v(vref)",
        "let levels = vector(64)",
        "let index = 0",
        "while index < 64",
    ]
    for bit in range(6):
        lines += [
            f"let bitvalue = floor(index / {2 ** bit}) - 2 * floor(index / {2 ** (bit + 1)})",
            f"alter vr{bit} dc = $&bitvalue * {run.corner.vdd}",
        ]
    lines += [
        "op",
        "let levels[index] = v(vref)",
        "let index = index + 1",
        "end",
        "print levels > dac_levels.txt",
        ".endc",
    ]
    run.simulate("dac_levels", "\n".join(lines))
    path = os.path.join(run.work, "dac_levels.txt")
    values = []
    for line in open(path):
        words = line.split()
        if len(words) == 2 and re.match(r"^\d+$", words[0]):
            values.append(float(words[1]))
    if len(values) != 64:
        raise BenchError(f"dac_levels: read {len(values)} of 64 levels")
    return np.array(values)


def slicer_circuit():
    """The slicer deck's circuit: the receiver for the operating point, then ctle2 driving both
    slicers, or ctle2's output as a noiseless source, as its chain and quiet parameters select."""
    bench = open(os.path.join(ROOT, "benches", "slicer.sp")).read().replace("$ROOT", ROOT).split("\n")
    return "\n".join(bench[1:bench.index(".control")])


def slicer_deck(run, name, control):
    """Writes the slicer deck's circuit with control after it, for run.ngspice."""
    deck = os.path.join(run.work, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"{name}\n.include {run.header}\n.include {run.netlist}\n{slicer_circuit()}\n")
        handle.write("\n".join(control) + "\n.end\n")
    return deck


def trim_levels(run):
    """Slicer threshold at its inputs against the trim code: the trim ladder's gate
    difference at every code, scaled by thresholds found by bisection at codes 0, 64 and 127."""
    vdd = run.corner.vdd
    common = [
        "vdd2 vdd2 0 {vdd}",
        "vcm cm 0 0.475",
        "vx base 0 0",
        "ep ip cm base 0 0.5",
        "en in cm base 0 -0.5",
        "rp ip inp 1.5k",
        "rn in inn 1.5k",
        f"vck ck 0 pulse(0 {vdd} 50p 10p 10p 52.5p 125p)",
        "rck ck clk 50",
    ]
    common += [f"vt{bit} t{bit} 0 0" for bit in range(7)]
    common += ["xs inp inn clk t6 t5 t4 t3 t2 t1 t0 q qb vdd2 0 slicer"]

    def set_code(name):
        lines = []
        for bit in range(7):
            lines += [
                f"let bitvalue = floor({name} / {2 ** bit}) - 2 * floor({name} / {2 ** (bit + 1)})",
                f"alter vt{bit} dc = $&bitvalue * {vdd}",
            ]
        return lines

    # every vector is made before the first analysis, because one made later lives only in that analysis
    lines = common + [".control", "save v(xs.xlatch.gatep) v(xs.xlatch.gaten) v(q)",
                      "let gates = vector(128)", "let code = 0", "let bitvalue = 0", "let gain = 0",
                      "let guess = 0", "let guard = 0", "let halvings = 0", "let searching = 0",
                      "let lowrun = 0", "let highrun = 0", "let restart = 0", "let failed = 0",
                      "let low = 0", "let high = 0", "let count = 0", "let middle = 0", "let decision = 0",
                      "let threshold = 0", "while code < 128"]
    lines += set_code("code") + [
        "op",
        "let gates[code] = v(xs.xlatch.gatep) - v(xs.xlatch.gaten)",
        "let code = code + 1",
        "end",
        "print gates > trim_gates.txt",
    ]

    # gain from the pins to the gates, from one more operating point
    lines += ["let code = 64"] + set_code("code") + [
        "alter vx dc = 0.01",
        "op",
        "let gain = (gates[64] - v(xs.xlatch.gatep) + v(xs.xlatch.gaten)) / 0.01",
    ]

    # Each code takes 14 halvings between -0.4 and 0.4 V. The search starts from the cell of that
    # grid which holds the input where the gate difference is zero, with a guard for the pair's
    # own offset and the gain, halved as the search would halve it, so it ends in the same 49 uV
    # cell. An end of the cell that the halvings never left is run once to confirm that the
    # decision flips inside it, and the full span is searched when it does not. A gain under 0.3
    # gives no guess.
    for code in (0, 64, 127):
        lines += [f"let code = {code}"] + set_code("code") + [
            "let guess = gates[code] / max(gain, 0.3)",
            "let guard = 25e-6 + 0.003 * abs(guess)",
            "let low = -0.4", "let high = 0.4", "let halvings = 14", "let searching = gain gt 0.3",
            "while searching > 0",
            "let middle = (low + high) / 2",
            "let searching = 0",
            "if guess - guard > middle and halvings > 1",
            "let low = middle", "let halvings = halvings - 1", "let searching = 1",
            "end",
            "if guess + guard < middle and halvings > 1",
            "let high = middle", "let halvings = halvings - 1", "let searching = 1",
            "end",
            "end",
            "let lowrun = 0", "let highrun = 0",
            "if low < -0.399", "let lowrun = 1", "end",
            "if high > 0.399", "let highrun = 1", "end",
            "let count = 0",
            "while count < halvings or lowrun = 0 or highrun = 0",
            "if count < halvings",
            "let middle = (low + high) / 2",
            "else",
            "if lowrun = 0", "let middle = low", "else", "let middle = high", "end",
            "end",
            "alter vx dc = $&middle",
            "tran 1p 305p",
            "if time[length(time) - 1] < 304p", "let failed = failed + 1", "end",
            "let decision = -1",
            "meas tran decision find v(q) at=300p",
            "if decision < 0", "let failed = failed + 1", "end",
            "if count < halvings",
            f"if decision > {vdd / 2}",
            "let high = middle", "let highrun = 1",
            "else",
            "let low = middle", "let lowrun = 1",
            "end",
            "else",
            "let restart = 0",
            "if lowrun = 0",
            "let lowrun = 1",
            f"if decision > {vdd / 2}", "let restart = 1", "end",
            "else",
            "let highrun = 1",
            f"if decision < {vdd / 2}", "let restart = 1", "end",
            "end",
            "if restart > 0",
            f"echo \"threshold {code} outside its guessed cell, full search\"",
            "let low = -0.4", "let high = 0.4", "let lowrun = 1", "let highrun = 1",
            "let halvings = count + 15",
            "end",
            "end",
            "let count = count + 1",
            "end",
            "let threshold = (low + high) / 2",
            f"echo \"threshold {code} = $&threshold\"",
            f"echo \"source {code} = $&threshold\"",
        ]
    lines += ["echo \"failed checks = $&failed\""]
    lines += [".endc"]
    text = run.simulate("trim_levels", "\n".join(lines))
    return read_trim_levels(text, os.path.join(run.work, "trim_gates.txt"))


def read_trim_levels(text, gates_path):
    """The threshold at every code from the ladder's gate differences in gates_path and the
    thresholds and search inputs that the trim deck printed in text."""
    gates = []
    if not os.path.exists(gates_path):
        raise BenchError(f"trim_levels: {gates_path} was not written")
    for line in open(gates_path):
        words = line.split()
        if len(words) == 2 and re.match(r"^\d+$", words[0]):
            gates.append(float(words[1]))
    if len(gates) != 128:
        raise BenchError(f"trim_levels: read {len(gates)} of 128 ladder levels")
    gates = np.array(gates)
    failed = re.search(r"^failed checks = (\S+)", text, re.MULTILINE)
    if not failed or float(failed.group(1)) != 0:
        raise BenchError("trim_levels: a threshold run failed its checks")
    found = {}
    for code in (0, 64, 127):
        match = re.search(rf"^threshold {code} = (\S+)", text, re.MULTILINE)
        source = re.search(rf"^source {code} = (\S+)", text, re.MULTILINE)
        if not match or not source:
            raise BenchError(f"trim_levels: no threshold at code {code}")
        found[code] = float(match.group(1))
        if not np.isfinite(found[code]) or abs(float(source.group(1))) > 0.399:
            raise BenchError(f"trim_levels: the threshold at code {code} is outside the search span")
    if not found[0] < found[64] < found[127]:
        raise BenchError("trim_levels: the thresholds at codes 0, 64 and 127 do not rise with the code")
    slope, offset = np.polyfit([gates[code] for code in found], list(found.values()), 1)
    return slope * gates + offset

# blocks of the receiver's noise deck by instance path; lane 2's front end takes the
# replica high-pass loads on its outputs, and each bias row its 1 Mohm reference shunt
NOISE_BLOCKS = {
    "lane2_front": ("xrx.xfront", "xrx.xload1", "xrx.xload3", "xrx.xxtc.xlpf"),
    "lane1_front": ("xn1", "rr1"),
    "lane3_front": ("xn3", "rr3"),
    "hpf": ("xrx.xxtc.xhpf1", "xrx.xxtc.xhpf3"),
    "vga_adder": ("xrx.xxtc.xvga1", "xrx.xxtc.xvga3", "xrx.xxtc.xadd"),
    "ctle": ("xrx.xctle",),
    "slicer_load": ("xs0", "xs180"),
    "bias": ("xbias", "rr"),
}


def noise_blocks(text, total, blocks=NOISE_BLOCKS):
    """Integrated output noise of each block (V rms) from ngspice's per-device totals
    (onoise_total_<device> lines), summed in quadrature by instance path. A device's
    own noise sources print as <device>_<source> and are left out, because the
    device's line already holds them."""
    devices = {}
    for name, value in re.findall(r"^onoise_total_(\S+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            devices.setdefault(name, float(value))
        except ValueError:
            raise BenchError(f"receiver_noise: {name} prints {value}, not a number")
    totals = [name for name in devices if not any(name.startswith(other + "_") for other in devices)]
    if not totals:
        raise BenchError("receiver_noise: no per-device noise was printed")

    powers = dict.fromkeys(blocks, 0.0)
    found = dict.fromkeys(blocks, False)
    for name in totals:
        # subcircuit devices print as type.path, top-level ones by their own name
        path = name.split(".", 1)[1] if "." in name else name
        owners = [block for block, prefixes in blocks.items()
                  if any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes)]
        if len(owners) != 1:
            raise BenchError(f"receiver_noise: device {name} belongs to {len(owners)} blocks, not one")
        value = devices[name]
        if not np.isfinite(value) or value < 0:
            raise BenchError(f"receiver_noise: device {name} gives {value}")
        powers[owners[0]] += value ** 2
        found[owners[0]] = True
    missing = [block for block in blocks if not found[block]]
    if missing:
        raise BenchError(f"receiver_noise: no device of {', '.join(missing)}")
    summed = float(np.sqrt(sum(powers.values())))
    if abs(summed - total) > 0.01 * total:
        raise BenchError(f"receiver_noise: the blocks sum to {summed:.4g} V rms, not {total:.4g}")
    return {block: float(np.sqrt(power)) for block, power in powers.items()}


def receiver_noise(run, reference, codes):
    """rms noise at the slicer input, differential, from .noise of the receiver with its
    slicers as loads, integrated from 1 MHz to 50 GHz, and each block's share of it."""
    c = run.corner
    trim = " ".join(["hi"] + ["lo"] * 6)
    lines = [
        "vdd2 vdd2 0 {vdd}",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
        "ir 0 iref 20u", "rr iref 0 1meg",
        "xbias iref lo nbias pbias vcm vdd2 0 bias",
        f"vpad pad 0 dc {pad_mean(c)} ac 1",
        f"vpad1 pad1 0 {pad_mean(c)}",
        f"vpad3 pad3 0 {pad_mean(c)}",
        "ir1 0 iref1 20u", "rr1 iref1 0 1meg",
        "ir3 0 iref3 20u", "rr3 iref3 0 1meg",
        "xn1 pad1 n1p n1n iref1 0 vdd2 0 neighbour",
        "xn3 pad3 n3p n3n iref3 0 vdd2 0 neighbour",
        "xrx pad n1p n1n n3p n3n hi " + dac_pins(reference, "lo") + " lo " + code_pins(codes),
        "+ sp sn ap an cp cn nbias pbias vcm lo vdd2 0 receiver",
        f"xs0 cp cn lo {trim} q0 q0b vdd2 0 strongarm",
        f"xs180 cp cn lo {trim} q180 q180b vdd2 0 strongarm",
        ".options sparse",
        ".control",
        # one summary over the whole sweep gives each device's integrated noise
        "noise v(cp,cn) vpad dec 20 1e6 50e9 1",
        "setplot noise2",
        "let total = onoise_total",
        "echo \"noise_total = $&total\"",
        "print all",
        ".endc",
    ]
    text = run.simulate("receiver_noise", "\n".join(lines))
    found = re.search(r"^noise_total = (\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError("receiver_noise: the integrated noise was not printed")
    value = float(found.group(1))
    if not np.isfinite(value) or value <= 0:
        raise BenchError(f"receiver_noise: integrated noise {value} is not a positive number")
    return value, noise_blocks(text, value)


def tracking_poles(run):
    """Time constants of the term's tracking filter (refsel low) from its step response,
    fitted as two real poles."""
    lines = [
        "vdd2 vdd2 0 {vdd}",
        "vpad pad 0 pwl(0 {vdd} 5n {vdd} 5.02n {vdd - 0.02})",
        "vsel sel 0 0",
        "vdac vdac 0 {vdd}",
        "xterm pad tap vref vdac sel vdd2 0 term",
        ".control",
        "save v(tap) v(vref)",
        "tran 50p 505n",
        "wrdata tracking.txt v(tap) v(vref)",
        ".endc",
    ]
    run.simulate("tracking", "\n".join(lines))
    data = read_table(os.path.join(run.work, "tracking.txt"), 2)
    if data[-1, 0] < 504e-9:
        raise BenchError("tracking: the transient stopped early")
    after = data[:, 0] >= 5.02e-9
    times = data[after, 0] - 5.02e-9
    start, final = data[0, 3], data[-1, 3]
    if abs(final - start) < 1e-3:
        raise BenchError("tracking: vref did not follow the tap")
    response = (data[after, 3] - start) / (final - start)
    best = None
    for first in np.geomspace(2e-9, 200e-9, 60):
        for second in np.concatenate(([0.0], np.geomspace(0.2e-9, 100e-9, 50))):
            if second >= first:
                continue
            if second == 0:
                model = 1 - np.exp(-times / first)
            else:
                model = 1 - (first * np.exp(-times / first) - second * np.exp(-times / second)) / (first - second)
            error = float(np.max(np.abs(model - response)))
            if best is None or error < best[0]:
                best = (error, first, second)
    if best[0] > 0.05:
        raise BenchError(f"tracking: two real poles fit the step only within {best[0]:.3f}")
    return best[1], best[2]


def bias_settle(run):
    """Time from pd falling to nbias and pbias within 1% of their final levels."""
    lines = [
        "vdd2 vdd2 0 {vdd}",
        "ir 0 iref 20u", "rr iref 0 1meg",
        "vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.02n 0)",
        "xbias iref pd nbias pbias vcm vdd2 0 bias",
        ".control",
        "save v(nbias) v(pbias)",
        "tran 20p 1010n",
        "wrdata bias_settle.txt v(nbias) v(pbias)",
        ".endc",
    ]
    run.simulate("bias_settle", "\n".join(lines))
    data = read_table(os.path.join(run.work, "bias_settle.txt"), 2)
    if data[-1, 0] < 1009e-9:
        raise BenchError("bias_settle: the transient stopped early")
    times = data[:, 0]
    settled = 0.0
    for column in (1, 3):
        wave = data[:, column]
        final = wave[-1]
        outside = np.flatnonzero(np.abs(wave - final) > 0.01 * abs(final))
        if len(outside) == 0 or final == 0:
            raise BenchError("bias_settle: the bias did not move when pd fell")
        if times[outside[-1]] > 900e-9:
            raise BenchError("bias_settle: the bias is still moving 900 ns after pd fell")
        settled = max(settled, times[min(outside[-1] + 1, len(times) - 1)] - 10e-9)
    return settled


def pad_mean(corner):
    """The pad's data mean: the transmitter's mid level into the termination to vdd."""
    return corner.vdd - corner.txswing * 50 * corner.rscale / (corner.txres + 50 * corner.rscale)


def start_slicer_noise(run):
    """Starts the noise part of the slicer bench at the corner in the background: its .noise and
    sampling-weight runs, read against the clock edge that its sampling-instant runs find, give
    the slicer's own input-referred noise. The sampling instant and the gain run with ctle2 driving
    both slicers, and the noise runs with ctle2's output as a noiseless source at its operating
    point, because the receiver's .noise counts ctle2's own noise."""
    control = [
        ".control",
        "set noaskquit",
        "let failed = 0",
        "let half = 0",
        "let gategain = 0",
        f".include {os.path.join(ROOT, 'benches', 'slicer_drive.inc')}",
        "op",
        "let half = v(vdd) / 2",
        f".include {os.path.join(ROOT, 'benches', 'slicer_instant.inc')}",
        "alterparam stepsize = 0",
        "reset",
        "ac dec 50 1e8 1e12",
        "let gateacross = mag((v(xdut.xlatch.gatep) - v(xdut.xlatch.gaten)) / (v(inp) - v(inn)))",
        "let gategain = gateacross[0]",
        "if gategain < 0.3",
        "  let failed = failed + 1",
        "end",
        "alterparam quiet = 1",
        f".include {os.path.join(ROOT, 'benches', 'slicer_noise.inc')}",
        "if failed = 0",
        "  echo \"slicer_noise_mv = $&noisemv\"",
        "  echo \"slicer_noise_input_mv = $&inputmv\"",
        "  echo \"slicer_noise_pair_mv = $&pairmv\"",
        "  echo \"slicer_noise_gate_ktc_mv = $&gatenoisemv\"",
        "  echo \"slicer_aperture_ps = $&aperture\"",
        "else",
        "  echo \"slicer noise run failed: $&failed failed checks\"",
        "end",
        ".endc",
    ]
    deck = slicer_deck(run, "slicer_noise", control)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    started = pool.submit(run.ngspice, "slicer_noise", deck)
    pool.shutdown(wait=False)
    return started


SLICER_NOISE_FIGURES = ("slicer_noise_mv", "slicer_noise_input_mv", "slicer_noise_pair_mv",
                        "slicer_noise_gate_ktc_mv", "slicer_aperture_ps")


def finish_slicer_noise(started):
    """The slicer's input-referred noise in volts, and every figure of the noise run as printed."""
    code, log = started.result()
    text = open(log).read()
    broken = re.search(r"^\s*Error", text, re.MULTILINE) or "aborted" in text
    if code != 0 or broken:
        raise BenchError(f"the slicer's noise run failed, see {log}")
    figures = {}
    for name in SLICER_NOISE_FIGURES:
        figures[name] = printed(text, name, f"the slicer's noise run ({log})")
        if not np.isfinite(figures[name]) or figures[name] <= 0:
            raise BenchError(f"the slicer's noise run gave {name} = {figures[name]}")
    return figures["slicer_noise_mv"] * 1e-3, figures


def tap_mean(corner):
    """The tap's data mean, half way between vdd and the pad's mean."""
    return (corner.vdd + pad_mean(corner)) / 2


def dac_pins(code, low="0"):
    return " ".join("hi" if (code >> bit) & 1 else low for bit in range(5, -1, -1))


def receiver_ac(run, reference):
    """AC transfers of the receiver with the equaliser peaking and flat (cal high), the
    two decks run side by side and beside the DC transfers."""
    jobs = [receiver_ac_deck(run, reference, cal) for cal in (0, 1)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        transfers = pool.submit(dc_transfers, run)
        texts = run.simulate_all(jobs)
        curves = transfers.result()
    return [receiver_from_tables(run, cal, text, curves) for cal, text in zip((0, 1), texts)]


def receiver_ac_deck(run, reference, cal):
    """AC transfer from the pads of lanes 1 to 3 to the adder output and the slicer input,
    with vref from the DAC at code reference and the equaliser flat when cal is set."""
    c = run.corner
    body = [
        "vdd2 vdd2 0 {vdd}",
        "vdd1 vdd1 0 {vdd}",
        "vdd3 vdd3 0 {vdd}",
        f"vp1 pad1 0 dc {pad_mean(c)} ac 0",
        f"vp2 pad2 0 dc {pad_mean(c)} ac 0",
        f"vp3 pad3 0 dc {pad_mean(c)} ac 0",
        "ir1 0 iref1 20u", "rr1 iref1 0 1meg",
        "ir2 0 iref2 20u", "rr2 iref2 0 1meg",
        "ir3 0 iref3 20u", "rr3 iref3 0 1meg",
        "xn1 pad1 n1p n1n iref1 0 vdd1 0 neighbour",
        "xn3 pad3 n3p n3n iref3 0 vdd3 0 neighbour",
        "va2 a2 0 0", "va1 a1 0 0", "va0 a0 0 0",
        "vb2 b2 0 0", "vb1 b1 0 0", "vb0 b0 0 0",
        "vtrim0 t6 0 {vdd}", "vtrim1 t0 0 0",
        "vhi hi 0 {vdd}",
        f"vcal cal 0 {c.vdd if cal else 0}",
        "xbias iref2 0 nbias pbias vcm vdd2 0 bias",
        "xrx pad2 n1p n1n n3p n3n hi " + dac_pins(reference) + " cal a2 a1 a0 b2 b1 b0",
        "+ sp sn ap an cp cn nbias pbias vcm 0 vdd2 0 receiver",
        "* both latches as the equaliser's load, clock low; the sr latches are left out",
        "* because their two stable states slow every operating point",
        "xs0 cp cn 0 t6 t0 t0 t0 t0 t0 t0 q0 q0b vdd2 0 strongarm",
        "xs180 cp cn 0 t6 t0 t0 t0 t0 t0 t0 q180 q180b vdd2 0 strongarm",
        ".control",
        "save v(ap) v(an) v(cp) v(cn) v(sp) v(sn) v(n1p) v(n1n) v(n3p) v(n3n)",
        "op",
        "let sdc = v(cp) - v(cn)",
        "let adc = v(ap) - v(an)",
        "echo \"slicer_dc = $&sdc\"",
        "echo \"adder_dc = $&adc\"",
    ]
    for code in range(8):
        bits = [(code >> 2) & 1, (code >> 1) & 1, code & 1]
        for name, bit in zip(("va2", "va1", "va0", "vb2", "vb1", "vb0"), bits + bits):
            body.append(f"alter {name} dc = {c.vdd if bit else 0}")
        for lane in (1, 2, 3):
            for other in (1, 2, 3):
                body.append(f"alter vp{other} acmag = {1 if other == lane else 0}")
            body.append("ac dec 20 1e6 60e9")
            sdc = {1: "v(n1p,n1n)", 2: "v(sp,sn)", 3: "v(n3p,n3n)"}[lane]
            body.append(f"wrdata rx_{cal}_{code}_{lane}.txt v(ap,an) v(cp,cn) {sdc}")
    body += [".endc"]
    return f"receiver_ac_{cal}", "\n".join(body)


def receiver_from_tables(run, cal, text, curves):
    slicer_dc = float(re.search(r"slicer_dc = (\S+)", text).group(1))
    adder_dc = float(re.search(r"adder_dc = (\S+)", text).group(1))
    adder, slicer, sdc = {}, {}, {}
    freqs = None
    for code in range(8):
        adder[code] = []
        slicer[code] = []
        sdc[code] = []
        for lane in (1, 2, 3):
            data = read_table(os.path.join(run.work, f"rx_{cal}_{code}_{lane}.txt"), 3)
            freqs = data[:, 0]
            adder[code].append(data[:, 1] + 1j * data[:, 2])
            slicer[code].append(data[:, 4] + 1j * data[:, 5])
            sdc[code].append(data[:, 7] + 1j * data[:, 8])
        adder[code] = np.array(adder[code]).T
        slicer[code] = np.array(slicer[code]).T
        sdc[code] = np.array(sdc[code]).T
    receiver = lanemodel.Receiver(freqs, adder, slicer, slicer_dc, adder_dc)
    receiver.sdc = sdc
    receiver.sdc_curve, receiver.after_curve = curves
    return receiver


def dc_transfers(run):
    """Large-signal transfers at the corner: the SDC's differential output against
    tap - vref, with vref at the tap's data mean, and the equaliser's output
    against its input about the adder's output common mode, slicers as the load."""
    c = run.corner
    common = [
        "vdd2 vdd2 0 {vdd}",
        "ir 0 iref 20u", "rr iref 0 1meg",
        "xbias iref 0 nbias pbias vcm vdd2 0 bias",
        "vz z 0 0",
        "vhi hi 0 {vdd}",
    ]
    body = "\n".join(common + [
        f"vref ref 0 {tap_mean(c)}",
        "vx in ref 0",
        "xsdc in ref sp sn nbias 0 vdd2 0 sdc",
        "xxtc sp sn z z z z ap an z z z z z z nbias pbias vcm 0 vdd2 0 xtc",
        ".control",
        "save v(ap) v(an) v(sp) v(sn)",
        "op",
        "let cm = (v(ap) + v(an)) / 2",
        "echo \"adder_cm = $&cm\"",
        "dc vx -0.3 0.3 0.005",
        "wrdata sdc_dc.txt v(sp,sn)",
        ".endc",
    ])
    text = run.simulate("sdc_dc", body)
    found = re.search(r"adder_cm = (\S+)", text)
    if not found:
        raise BenchError("sdc_dc: the adder's output common mode was not printed")
    adder_cm = float(found.group(1))
    sdc = read_table(os.path.join(run.work, "sdc_dc.txt"), 1)

    body = "\n".join(common + [
        f"vcm_in mid 0 {adder_cm}",
        "vx inp mid 0",
        "ex inn mid inp mid -1",
        "xctle inp inn cp cn nbias z z vdd2 0 ctle2",
        "xs0 cp cn z hi z z z z z z q0 q0b vdd2 0 strongarm",
        "xs1 cp cn z hi z z z z z z q1 q1b vdd2 0 strongarm",
        ".control",
        "save v(cp) v(cn)",
        "dc vx -0.4 0.4 0.005",
        "wrdata ctle_dc.txt v(cp,cn)",
        ".endc",
    ])
    run.simulate("ctle_dc", body)
    ctle = read_table(os.path.join(run.work, "ctle_dc.txt"), 1)
    return (sdc[:, 0], sdc[:, 1]), (2 * ctle[:, 0], ctle[:, 1])


def flip_search(decide, early, late, rounds=SEARCH_ROUNDS, count=SEARCH_POINTS):
    """Narrows early..late around the instant at which the decision turns from high to low.
    decide takes a round's instants and returns their decisions, so a round runs side by side."""
    for _ in range(rounds):
        points = [early + (late - early) * (index + 1) / (count + 1) for index in range(count)]
        decisions = list(decide(points))
        if len(decisions) != len(points):
            raise BenchError(f"timing: {len(decisions)} decisions for {len(points)} instants")

        # the span closes on the first point that decides low
        flip = decisions.index(False) if False in decisions else len(points)
        if flip > 0:
            early = points[flip - 1]
        if flip < len(points):
            late = points[flip]
    return early, late


def clock_buffer(instance, supply, ground):
    """One of the lane's clock buffers as spice/clocks.sp places it, on the given supply."""
    for line in open(os.path.join(ROOT, "spice", "clocks.sp")):
        words = line.split()
        if words and words[0] == instance:
            ports = {"vdd": supply, "vss": ground}
            return " ".join(ports.get(word, word) for word in words)
    raise BenchError(f"spice/clocks.sp places no {instance}")


def ck4_after_s0(ui):
    return 1.5 * ui + HALF_SETUP


def ck2_after_s0(ui):
    return ck4_after_s0(ui) + 3 * ui + DEMUX_CLOCK_TO_Q


SLICER_DRIVE_FIGURES = ("addercommon", "adderres", "biasvoltage", "failed")
slicer_drives = {}
slicer_drive_lock = threading.Lock()


def slicer_drive(run):
    """The adder's output common mode and resistance and nbias at the corner, from the slicer
    deck's operating point of the receiver, run once for each run folder."""
    with slicer_drive_lock:
        if run.work not in slicer_drives:
            control = [".control", "set noaskquit", "let failed = 0",
                       f".include {os.path.join(ROOT, 'benches', 'slicer_drive.inc')}"]
            control += [f"echo \"{name} = $&{name}\"" for name in SLICER_DRIVE_FIGURES]
            control += [".endc"]
            code, log = run.ngspice("slicer_drive", slicer_deck(run, "slicer_drive", control))
            text = open(log).read()
            if code != 0 or re.search(r"^\s*Error", text, re.MULTILINE) or "aborted" in text:
                raise BenchError(f"ngspice failed on slicer_drive (see {log})")
            slicer_drives[run.work] = read_slicer_drive(text)
    return slicer_drives[run.work]


def read_slicer_drive(text):
    figures = {name: printed(text, name, "slicer_drive") for name in SLICER_DRIVE_FIGURES}
    if figures.pop("failed") != 0:
        raise BenchError("slicer_drive: the operating point failed its checks")
    if not all(np.isfinite(value) and value > 0 for value in figures.values()):
        raise BenchError(f"slicer_drive: {figures}")
    return {"common": figures["addercommon"], "resistance": figures["adderres"], "nbias": figures["biasvoltage"]}


def pin_delay(decks):
    """Delay from the step at ctle2's input to the zero crossing at the slicer pins, from the
    (step time, printed text) pairs of one search round; each deck must print its crossing."""
    delays = []
    for step_time, text in decks:
        found = re.search(r"^crossing = (\S+)", text, re.MULTILINE)
        if not found:
            raise BenchError("timing: the pins' crossing was not printed")
        delay = float(found.group(1)) - step_time
        if not 0 < delay < 60e-12:
            raise BenchError(f"timing: the pins cross {delay * 1e12:.2f} ps after the step")
        delays.append(delay)
    if not delays:
        raise BenchError("timing: no search deck")
    return float(np.mean(delays))


def clock_timing(run, rate=RATES[0]):
    """Bench slicer clock edge to the slicer's sampling instant and to its output, and the
    demux clock buffers' delays, with the buffers, slicers and demux as in the lane,
    ctle2 driving both slicers from the adder's operating point at the corner, and every
    clock at its frequency for rate (8, 4 and 2 GHz at 16 Gb/s)."""
    vdd = run.corner.vdd
    drive = slicer_drive(run)
    period = 2 / rate
    edge = 10e-12
    first_edge = 150e-12
    target = first_edge + 2 * period
    # the run ends before the next clock edge and off the 0.25 ps step grid, because ngspice failed
    # to converge on the last step of runs that ended on the grid (ff with the halved clocks)
    stop = target + period - 15.1e-12

    def clock(name, node, hertz, at):
        half = 0.5 / hertz
        return (f"v{name} {name}_src 0 pulse(0 {vdd} {at - edge / 2:.4e} {edge} {edge} "
                f"{half - edge:.4e} {2 * half:.4e})\nr{name} {name}_src {node} 50")

    def deck(step_time, full):
        low = drive["common"] - STEP_AMPLITUDE / 2
        high = drive["common"] + STEP_AMPLITUDE / 2
        lines = [
            "vdd2 vdd2 0 {vdd}",
            clock("c8a", "ck8a", rate / 2, first_edge),
            clock("c8b", "ck8b", rate / 2, first_edge + period / 2),
            "ven en 0 {vdd}",
        ]
        if full:
            lines += [
                clock("c4", "ck4", rate / 4, first_edge),
                clock("c2", "ck2", rate / 8, first_edge),
                "xclocks ck8a ck8b ck4 ck2 en c0 c180 k4 k4b k2 k2b vdd2 0 clocks",
            ]
        else:
            # the search needs the two slicers' buffers alone; the demux buffers would sit idle and unloaded
            lines += [clock_buffer("xclk0", "vdd2", "0"), clock_buffer("xclk180", "vdd2", "0")]
        lines += [
            f"vip ipsrc 0 pwl(0 {low} {step_time:.5e} {low} {step_time + 5e-12:.5e} {high})",
            f"vin insrc 0 pwl(0 {high} {step_time:.5e} {high} {step_time + 5e-12:.5e} {low})",
            f"rip ipsrc ap {drive['resistance']:.6g}",
            f"rin insrc an {drive['resistance']:.6g}",
            "cwap ap 0 {wirecap}",
            "cwan an 0 {wirecap}",
            f"vnbias nbias 0 {drive['nbias']:.6g}",
            "xctle ap an cp cn nbias 0 0 vdd2 0 ctle2",
            "vt6 t6 0 {vdd}",
            "vt0 t0 0 0",
            "xs0 cp cn c0 t6 t0 t0 t0 t0 t0 t0 q0 q0b vdd2 0 slicer",
            "xs180 cp cn c180 t6 t0 t0 t0 t0 t0 t0 q180 q180b vdd2 0 slicer",
        ]
        probes = ["v(ck8a)", "v(q0)", "v(cp)", "v(cn)"]
        measures = [
            f"meas tran edge when v(ck8a)={vdd / 2} rise=3",
            "let pins = v(cp) - v(cn)",
            f"meas tran crossing when pins=0 rise=1 from={step_time:.5e}",
            "echo \"crossing = $&crossing\"",
        ]
        if full:
            probes += ["v(k4)", "v(ck4)", "v(k2)", "v(ck2)"]
            lines += [
                "xdm q0 q180 k4 k4b k2 k2b d0 d1 d2 d3 d4 d5 d6 d7 vdd2 0 demux",
            ]
            measures += [
                f"meas tran qrise when v(q0)={vdd / 2} rise=1 from={target:.5e}",
                f"meas tran k4rise when v(k4)={vdd / 2} rise=2",
                f"meas tran c4rise when v(ck4)={vdd / 2} rise=2",
                f"meas tran k2rise when v(k2)={vdd / 2} rise=1",
                f"meas tran c2rise when v(ck2)={vdd / 2} rise=1",
                "let k4 = k4rise - c4rise",
                "let k2 = k2rise - c2rise",
                "echo \"qrise = $&qrise\"",
                "echo \"k4delay = $&k4\"",
                "echo \"k2delay = $&k2\"",
            ]
        lines += [".control", "save " + " ".join(probes), f"tran 0.25p {stop:.5e}"] + measures + [
            "let last = length(v(q0)) - 1",
            "let final = v(q0)[last]",
            "echo \"final = $&final\"",
            "echo \"edge = $&edge\"",
            ".endc",
        ]
        return "\n".join(lines)

    def figure(text, key):
        return printed(text, key, "timing")

    def decided(text):
        return figure(text, "final") > vdd / 2

    early = target - SEARCH_BEFORE
    late = target + SEARCH_AFTER
    prefix = "timing" if rate == RATES[0] else f"timing_{rate / 1e9:g}g"

    # the full deck at the early end is slow, so it runs beside the rounds and is checked after them
    rounds = []
    late_decision = []

    def decide(points):
        jobs = [(f"{prefix}_{len(rounds)}_{index}", deck(point, False)) for index, point in enumerate(points)]
        if not rounds:
            jobs.insert(0, (f"{prefix}_late", deck(late, False)))
        texts = run.simulate_all(jobs)
        if not rounds:
            late_decision.append(decided(texts.pop(0)))
        rounds.append(list(zip(points, texts)))
        return [decided(text) for text in texts]

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        full = pool.submit(run.simulate, f"{prefix}_early", deck(early, True))
        early, late = flip_search(decide, early, late)
        early_text = full.result()
    decided_late = late_decision[0]
    if not decided(early_text) or decided_late:
        raise BenchError("the slicer's decision does not flip inside the search span")

    bench_edge = figure(early_text, "edge")
    # the pins cross zero a ctle2 delay after the step at its input, read in the last round's decks
    sample = (early + late) / 2 + pin_delay(rounds[-1])
    return {
        "sample_after_edge": sample - bench_edge,
        "q_after_edge": figure(early_text, "qrise") - bench_edge,
        "ck4_delay": figure(early_text, "k4delay"),
        "ck2_delay": figure(early_text, "k2delay"),
    }


# model

def build_model(run, reference):
    """The lane model with the equaliser peaking, and the receiver with it flat."""
    with run.timed("model_channel"):
        line = board.fit_tan_delta(board.Channel.build())
    receiver, flat = receiver_ac(run, reference)
    low = np.argmin(np.abs(receiver.freqs - 100e6))
    if receiver.slicer[0][low, 1].real <= 0:
        raise BenchError("the receiver inverts lane 2's data between pad and slicer")
    return lanemodel.LaneModel(line, run.corner, receiver), flat


def choose_codes(model, bits):
    duration = len(bits[0]) * UI
    settle = 30 * UI
    ratios = {}
    for neighbour, lane in ((1, 0), (3, 2)):
        ratios[neighbour] = model.residual_ratios(neighbour, bits[lane], STEP, duration, settle)
    codes = (int(np.argmin(ratios[1])), int(np.argmin(ratios[3])))
    return codes, ratios


def eye_count(sent):
    """Bits of the eye in a run of sent bits: those after the settling bits, less the
    latency search's span and four more at the end."""
    return sent - FIRST_COUNTED - MAX_LATENCY - 4


def model_eye(model, bits, codes, rate=RATES[0]):
    ui = 1 / rate
    duration = len(bits[0]) * ui
    times, _ = lanemodel.transmitter(bits[1], model.corner, STEP, duration, ui)
    sources = [lanemodel.transmitter(lane_bits, model.corner, STEP, duration, ui)[1] for lane_bits in bits]
    wave = model.replay(sources, STEP, "slicer", codes)
    count = eye_count(len(bits[1]))
    found = measure.eye(times, wave, bits[1], ui, model.corner.txedge / 2, FIRST_COUNTED, count, MAX_LATENCY)
    return times, wave, found


# the model around the logic

def link_file(folder, rate):
    return os.path.join(folder, f"link_{int(round(rate / 1e9))}g.npz")


def link_from_blocks(rate):
    """A fresh lane model at rate from the block simulations saved by this bench's run;
    the logic's testbench calls it once per case."""
    folder = os.environ.get("LANE_LINK_DIR")
    if not folder or not os.path.exists(link_file(folder, rate)):
        raise BenchError(f"no saved lane model at {rate / 1e9:g} Gb/s; LANE_LINK_DIR is {folder}")
    noisy = os.environ.get("LANE_LINK_NOISY", "0") == "1"
    return lanelink.Link(lanelink.load_params(link_file(folder, rate)), seed=1, noisy=noisy)


def measure_blocks(run, timing=True, slicer=False, clock_rate=RATES[0], clocks=True):
    """Every block simulation that the model takes at the corner. With timing set, the model's
    sampling instant goes into the 16 Gb/s link, and with clocks also set the clock timing runs
    with the clocks of clock_rate. With slicer set, the slicer's own noise joins the receiver's
    in the model's noise."""
    slicer_run = start_slicer_noise(run) if slicer else None
    bits = lanemodel.stimulus(TX_BITS)

    # blocks that need nothing from the model run beside the chain from the dac
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        beside = {"trims": pool.submit(trim_levels, run), "poles": pool.submit(tracking_poles, run),
                  "settle": pool.submit(bias_settle, run)}
        timed = pool.submit(clock_timing, run, clock_rate) if timing and clocks else None
        levels = dac_levels(run)
        # the AC operating point takes the DAC code nearest the tap's data mean
        start = int(np.argmin(np.abs(levels - tap_mean(run.corner))))
        model, flat = build_model(run, start)
        with run.timed("model_codes"):
            codes, ratios = choose_codes(model, bits)
        receiver, receiver_blocks = receiver_noise(run, start, codes)
        blocks = {
            "bits": bits,
            "levels": levels,
            "model": model,
            "cal_receiver": flat,
            "model_codes": codes,
            "model_ratios": ratios,
            "receiver_noise": receiver,
            "receiver_noise_blocks": receiver_blocks,
        }
        blocks.update({name: future.result() for name, future in beside.items()})
        if timed:
            blocks["timing"] = timed.result()
    blocks["slicer_noise"], blocks["slicer_figures"] = (finish_slicer_noise(slicer_run) if slicer_run
                                                        else (0.0, {}))
    blocks["noise"] = float(np.hypot(blocks["receiver_noise"], blocks["slicer_noise"]))
    sample = None
    if timing:
        with run.timed("model_eye"):
            _, _, eye = model_eye(model, bits, codes)
        sample = run.corner.txedge / 2 + eye.latency * UI + eye.phase
    responses, params = {}, {}
    for rate in RATES:
        responses[rate] = lanelink.build_responses(model, rate, cal_receiver=blocks["cal_receiver"], codes=codes)
        params[rate] = lanelink.build_params(
            responses[rate], trim_levels=blocks["trims"], dac_levels=levels, tracking_tau=blocks["poles"],
            noise_rms=blocks["noise"], jitter_rms=JITTER_RMS, settle_ns=blocks["settle"] * 1e9,
            slicer_dc=model.receiver.slicer_dc,
            sample_times=(sample, sample) if sample is not None and rate == RATES[0] else None,
            codes=codes, after_curve=model.receiver.after_curve)
        lanelink.save_params(link_file(run.work, rate), params[rate])
    blocks["responses"] = responses
    blocks["params"] = params
    os.environ["LANE_LINK_DIR"] = run.work
    return blocks


def train_on_model(run, tests=("lane_training",), noisy=False, check=True, folder=None):
    """The logic trained on the lane model in Icarus, with or without the model's noise and
    jitter, in its own folder so that trainings can run side by side; fails the bench when
    it does not train and check is set."""
    # the simulator imports the factory by module name, which must not be __main__
    import lane
    folder = os.path.join(run.work, folder or ("logic_noisy" if noisy else "logic"))
    results = harness.run_training(lane.link_from_blocks, folder, list(tests),
                                   {"LANE_LINK_NOISY": "1" if noisy else "0"})
    for test in ("lane_training", "lane_rate_switch"):
        trained = results.get(test)
        if check and trained is not None and not trained["trained"]:
            raise BenchError(f"{test}: the logic did not hold trained codes on the model: step "
                             f"{trained['state']}, flags 0x{trained['flags']:03x}")
    return results


def model_figures(blocks, trained):
    codes = (trained["vga1"], trained["vga3"])
    trims = (trained["trim0"], trained["trim180"])
    figures = estimate.figures(blocks["responses"], blocks["params"], codes, trims, trained["vref"])
    figures["train_us"] = trained["train_us"]
    return figures


def wake_figures(wake):
    figures = {}
    worst = 0.0
    for tag in ("16g", "8g"):
        for length in ("short", "long"):
            value = wake.get(f"wake_ns_{tag}_{length}")
            value = WAKE_FAILED_NS if value is None else value
            figures[f"wake_ns_{tag}_{length}"] = value
            worst = max(worst, value)
    figures["wake_ns"] = worst
    return figures


# the transistor lane

def run_bits(corner, mode):
    """Bits of the four transmitters in a transistor lane run."""
    long_window = mode == "lane" and corner.name in EYE_CORNERS
    return lanemodel.stimulus(EYE_BITS if long_window else TX_BITS)


def bench_source(name, node, points):
    """A behavioural source that follows points (time, value) linearly and then holds. ngspice
    sets no breakpoint at its corners, which at every edge of a pulse or pwl source cut the time
    step to a tenth and cost a fifth of the lane run's time points."""
    pairs = ", ".join(f"{time:.6e}, {value:.6f}" for time, value in points)
    return f"b{name} {node} 0 v = pwl(time, {pairs})"


def clock_points(hertz, at, vdd, duration):
    """Corners of a bench clock with 10 ps edges whose rising edges cross vdd / 2 at
    at + n / hertz, low before its first edge, up to duration."""
    period = 1 / hertz
    edge = 10e-12
    first = (at - edge / 2) % period
    points = [(0.0, 0.0)]
    for start in np.arange(first, duration + period, period):
        points += [(start, 0.0), (start + edge, vdd), (start + period / 2, vdd), (start + period / 2 + edge, 0.0)]
    return points[1:] if first == 0 else points


def clock_source(name, node, hertz, at, vdd, duration):
    points = clock_points(hertz, at, vdd, duration)
    return bench_source(name, f"{name}_src", points) + f"\nr{name} {name}_src {node} 50"


HELD = {"high": "{vdd}", "low": "{vdd - 2 * txswing}"}


def line_rig(run, bits, ui=UI):
    """Bench transmitters, pads and the coupled channel, the neighbours' front ends and
    lane 4's bench termination. A lane whose bits are None sits at its mid level, and one
    whose bits are a key of HELD sits at that data level."""
    c = run.corner
    lines = [
        "vdd2 vdd2 0 {vdd}",
        "vdd1 vdd1 0 {vdd}",
        "vdd3 vdd3 0 {vdd}",
        "vdd4 vdd4 0 {vdd}",
    ]
    for lane, lane_bits in enumerate(bits, start=1):
        if lane_bits is None:
            lines.append(f"vtx{lane} tx{lane} 0 {{vdd - txswing}}")
        elif isinstance(lane_bits, str):
            lines.append(f"vtx{lane} tx{lane} 0 {HELD[lane_bits]}")
        else:
            lines.append(bench_source(f"tx{lane}", f"tx{lane}", lanemodel.pwl_points(lane_bits, c, ui)))
        lines.append(f"rtx{lane} tx{lane} n{lane} {{txres}}")
        lines.append(f"cnear{lane} n{lane} 0 {{padcap}}")
        lines.append(f"cfar{lane} f{lane} 0 {{padcap}}")
    lines += [
        f".include {os.path.join(ROOT, 'build', 'channel', 'channel.sp')}",
        "xch n1 n2 n3 n4 f1 f2 f3 f4 channel",
        "rterm4 f4 vdd4 50",
        "ir1 0 iref1 20u", "rr1 iref1 0 1meg",
        "ir2 0 iref2 20u", "rr2 iref2 0 1meg",
        "ir3 0 iref3 20u", "rr3 iref3 0 1meg",
        "xn1 f1 n1p n1n iref1 0 vdd1 0 neighbour",
        "xn3 f3 n3p n3n iref3 0 vdd3 0 neighbour",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
    ]
    return lines


def code_pins(codes):
    return " ".join("hi" if (code >> shift) & 1 else "lo" for code in codes for shift in (2, 1, 0))


def lane_deck(run, bits, codes, trims, reference, clocks, duration, rate=RATES[0]):
    c = run.corner
    lines = line_rig(run, bits, 1 / rate)
    for name, period_at in (("c8a", clocks["ck8a"]), ("c8b", clocks["ck8b"])):
        lines.append(clock_source(name, "ck" + name[1:], rate / 2, period_at, c.vdd, duration))
    lines.append(clock_source("c4", "ck4", rate / 4, clocks["ck4"], c.vdd, duration))
    lines.append(clock_source("c2", "ck2", rate / 8, clocks["ck2"], c.vdd, duration))

    trim = " ".join("hi" if (code >> bit) & 1 else "lo" for code in trims for bit in range(6, -1, -1))
    lines += [
        "x2 f2 n1p n1n n3p n3n ck8a ck8b ck4 ck2 iref2 lo hi hi lo " + dac_pins(reference, "lo"),
        "+ " + code_pins(codes),
        "+ " + trim,
        "+ d0 d1 d2 d3 d4 d5 d6 d7 vdd2 0 lane2",
        ".options klu",
        ".control",
        "save v(x2.cp) v(x2.cn) v(x2.k2) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)",
        "+ v(x2.xrx.xfront.vref) v(x2.xrx.xfront.tap) vdd2#branch",
        f"tran {STEP:.3e} {duration:.5e} 0 {MAX_STEP:.1e}",
        "wrdata lane_slicer.txt v(x2.cp) v(x2.cn)",
        "wrdata lane_demux.txt v(x2.k2) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)",
        "wrdata lane_supply.txt vdd2#branch v(x2.xrx.xfront.vref) v(x2.xrx.xfront.tap)",
        ".endc",
    ]
    return "\n".join(lines)


def xtalk_deck(run, neighbour, code, reference, bits, duration, name, victim=None):
    """One neighbour's PRBS through the channel into the receiver at its VGA code, the
    victim at its mid level or held at the data level victim, lanes 1, 3 and 4 otherwise
    quiet at their mid levels, both slicers on the equaliser as loads."""
    quiet = [None] * 4
    quiet[1] = victim
    quiet[neighbour - 1] = bits[neighbour - 1]
    lines = line_rig(run, quiet)
    codes = (code, 0) if neighbour == 1 else (0, code)
    trim = " ".join(["hi"] + ["lo"] * 6)
    lines += [
        "xbias iref2 lo nbias pbias vcm vdd2 0 bias",
        "xrx f2 n1p n1n n3p n3n hi " + dac_pins(reference, "lo") + " lo " + code_pins(codes),
        "+ sp sn ap an cp cn nbias pbias vcm lo vdd2 0 receiver",
        f"xs0 cp cn lo {trim} q0 q0b vdd2 0 strongarm",
        f"xs180 cp cn lo {trim} q180 q180b vdd2 0 strongarm",
        ".options klu",
        ".control",
        "save v(ap) v(an)",
        f"tran {STEP:.3e} {duration:.5e} 0 {MAX_STEP:.1e}",
        f"wrdata {name}.txt v(ap) v(an)",
        ".endc",
    ]
    return "\n".join(lines)


def xtalk_run(run, codes, reference):
    """Residual at the adder output for each neighbour at its code against that VGA off,
    with the victim at its mid level and held at each data level."""
    bits = lanemodel.stimulus(XTALK_BITS)
    duration = XTALK_BITS * UI
    jobs = {}
    for victim in XTALK_VICTIM:
        for neighbour, code in ((1, codes[0]), (3, codes[1])):
            for trial in (code, 0):
                name = xtalk_name(neighbour, trial, victim)
                jobs[name] = xtalk_deck(run, neighbour, trial, reference, bits, duration, name, victim)
    run.simulate_all(list(jobs.items()))
    swings = {name: xtalk_swing(os.path.join(run.work, name + ".txt"), duration) for name in jobs}
    return residual_figures(swings, codes)


XTALK_VICTIM = (None, "high", "low")


def xtalk_name(neighbour, trial, victim):
    return f"xtalk_{neighbour}_{trial}" + (f"_{victim}" if victim else "")


def xtalk_swing(path, duration):
    """Peak-to-peak of the adder's differential output after the settling bits."""
    data = read_table(path, 2)
    if data[-1, 0] < duration * 0.999:
        raise BenchError(f"{path}: ngspice stopped at {data[-1, 0]:.3e} s, short of {duration:.3e} s")
    window = data[:, 0] >= XTALK_SETTLE * UI
    return float(np.ptp(data[window, 1] - data[window, 3]))


def residual_figures(swings, codes):
    """Residual ratios from the swings by run name: each neighbour at its code over the same
    neighbour with its VGA off, at the mid level (residual_ratio) and the worse of the two
    data levels (residual_ratio_data)."""
    figures = {}
    for victim in XTALK_VICTIM:
        tag = f"_{victim}" if victim else ""
        for neighbour, code in ((1, codes[0]), (3, codes[1])):
            on = swings[xtalk_name(neighbour, code, victim)]
            off = swings[xtalk_name(neighbour, 0, victim)]
            if off <= 0:
                raise BenchError(f"xtalk: no crosstalk from lane {neighbour} with its VGA off{tag}")
            figures[f"residual_ratio_{neighbour}{tag}"] = on / off
            figures[f"residual_{neighbour}{tag}_mv"] = on * 1e3
            figures[f"residual_off_{neighbour}{tag}_mv"] = off * 1e3
    figures["residual_ratio"] = max(figures["residual_ratio_1"], figures["residual_ratio_3"])
    figures["residual_ratio_data"] = max(figures[f"residual_ratio_{neighbour}_{victim}"]
                                         for neighbour in (1, 3) for victim in XTALK_VICTIM if victim)
    return figures


def received_bits(data, vdd):
    times = data[:, 0]
    clock = data[:, 1]
    high = clock > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:])
    words = []
    for index in rises:
        # interpolate the crossing, then sample a little before it
        t0, t1 = times[index], times[index + 1]
        v0, v1 = clock[index], clock[index + 1]
        crossing = t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)
        instant = crossing - 5e-12
        if instant <= times[0]:
            continue
        word = [int(np.interp(instant, times, data[:, 3 + 2 * bit]) > vdd / 2) for bit in range(8)]
        words.append(word)
    return np.array(words, dtype=np.int8).ravel(), len(words)


def lane_run(run, model, bits, codes, trims, reference, reference_eye, timing, rate=RATES[0]):
    c = run.corner
    ui = 1 / rate
    duration = len(bits[1]) * ui
    # slicer 0 takes even bits: its clock edge comes early by the clock-to-sampling delay
    sample = c.txedge / 2 + reference_eye.latency * ui + reference_eye.phase
    clocks = bench_clocks(sample, timing, ui)
    run.simulate("lane", lane_deck(run, bits, codes, trims, reference["code"], clocks, duration, rate))
    cpu = cpu_per_bit(run.usage, "lane", len(bits[1]))
    with run.timed("lane_measure"):
        figures = measure_lane(run, model, bits, codes, reference["level"], duration, rate)
    figures["sample_phase_ps"] = (sample % (2 * ui)) * 1e12
    figures["lane_cpu_s_per_bit"] = cpu
    # the bench's sampling instant against the centre of the transistor eye, within one UI
    offset = (sample - figures.pop("eye_centre_s") + ui / 2) % ui - ui / 2
    figures["sample_offset_ps"] = abs(offset) * 1e12
    return figures


def measure_lane(run, model, bits, codes, dac_level, duration, rate=RATES[0]):
    c = run.corner
    ui = 1 / rate
    slicer = read_table(os.path.join(run.work, "lane_slicer.txt"), 2)
    demux = read_table(os.path.join(run.work, "lane_demux.txt"), 9)
    supply = read_table(os.path.join(run.work, "lane_supply.txt"), 3)
    for name, data in (("slicer", slicer), ("demux", demux), ("supply", supply)):
        if data[-1, 0] < duration * 0.999:
            raise BenchError(f"ngspice stopped at {data[-1, 0]:.3e} s, short of {duration:.3e} s ({name})")

    times = slicer[:, 0]
    differential = slicer[:, 1] - slicer[:, 3]
    start = c.txedge / 2
    count = eye_count(len(bits[1]))
    eye = measure.eye(times, differential, bits[1], ui, start, FIRST_COUNTED, count, MAX_LATENCY)

    received, words = received_bits(demux, c.vdd)
    alignment = measure.align(received, bits[1], 8 * 12)
    first_time = start + (FIRST_COUNTED + eye.latency) * ui
    # bits counted: those that left the transmitter after the first counted one
    counted_from = FIRST_COUNTED
    errors = int(np.count_nonzero(
        received[alignment.latency + counted_from:alignment.latency + alignment.compared]
        != bits[1][counted_from:alignment.compared]))
    compared = alignment.compared - counted_from

    supply_times = supply[:, 0]
    reference = supply[:, 3]
    window_end = start + (FIRST_COUNTED + eye.latency + count) * ui
    # vref comes from the DAC: it must sit at the DAC's own level and stay there
    reference_offset = float(np.interp(first_time, supply_times, reference)) - dac_level
    if abs(reference_offset) > REFERENCE_LIMIT:
        raise BenchError(f"vref is {reference_offset * 1e3:.2f} mV from the DAC level at the first counted bit")
    window = (supply_times >= first_time) & (supply_times <= window_end)
    reference_drift = float(np.ptp(reference[window]))
    if reference_drift > REFERENCE_LIMIT:
        raise BenchError(f"vref moves {reference_drift * 1e3:.2f} mV over the counted bits")

    # current into the lane is minus the source's branch current
    power = measure.average_power(supply_times, -supply[:, 1], c.vdd, first_time, window_end)
    power += 20e-6 * c.vdd

    model_wave = model.replay([lanemodel.transmitter(lane_bits, c, STEP, duration, ui)[1] for lane_bits in bits],
                              STEP, "slicer", codes)
    model_times = np.arange(len(model_wave)) * STEP
    replayed = measure.eye_at(model_times, model_wave, bits[1], ui, start, eye)
    return {
        "errors": errors,
        "bits": compared,
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ui": eye.width_ui,
        "eye_bits": eye.count,
        "energy_pj": power / rate * 1e12,
        "model_eye_error": measure.agreement(replayed, eye),
        "model_eye_height_mv": replayed.height * 1e3,
        "vref_offset_mv": reference_offset * 1e3,
        "vref_drift_mv": reference_drift * 1e3,
        "latency_bits": alignment.latency,
        "words": words,
        "eye_phase_ps": eye.phase * 1e12,
        "eye_centre_ps": ((start + eye.phase) % ui) * 1e12,
        "eye_centre_s": start + eye.phase,
    }


# eye width on the long window

def equaliser_stage(freqs, zero, peaking):
    """A zero at zero and a pole at zero * peaking, unity gain at dc."""
    freqs = np.asarray(freqs, dtype=float)
    if not zero > 0 or not peaking > 0:
        raise BenchError(f"equaliser stage: zero {zero} Hz, peaking {peaking}")
    return (1 + 1j * freqs / zero) / (1 + 1j * freqs / (zero * peaking))


def own_peaking(model, flat):
    """The equaliser's own peaking: lane 2's path to the slicer with cal low over that with
    cal high, on the model's frequencies."""
    if not np.array_equal(model.receiver.freqs, flat.freqs):
        raise BenchError("the receiver with the equaliser flat is on other frequencies")
    return model.receiver.slicer[0][:, 1] / flat.slicer[0][:, 1]


def peaking_stage(peaking, share):
    """A stage that leaves the equaliser's own peaking at share of it in dB, phase scaled alike."""
    if not share > 0:
        raise BenchError(f"peaking share {share}")
    if not np.all(np.isfinite(peaking)) or np.any(peaking == 0):
        raise BenchError("the equaliser's own peaking holds a zero or a value that is not a number")
    return np.abs(peaking) ** (share - 1) * np.exp(1j * (share - 1) * np.unwrap(np.angle(peaking)))


def equalised(model, stage):
    """The lane model with stage (on the receiver's frequencies) in every path to the slicer,
    ahead of the equaliser's large-signal curve."""
    receiver = copy.copy(model.receiver)
    stage = np.asarray(stage)[:, None]
    receiver.slicer = {code: table * stage for code, table in model.receiver.slicer.items()}
    return lanemodel.LaneModel(model.line, model.corner, receiver, model.cache)


def widest(eyes):
    """Key of the widest eye in eyes (key: measure.Eye), the higher eye on a tie."""
    if not eyes:
        raise BenchError("width scan: no eye to choose from")
    for key, eye in eyes.items():
        if not (np.isfinite(eye.width_ui) and np.isfinite(eye.height)):
            raise BenchError(f"width scan: the eye at {key} is not a number")
    return max(eyes, key=lambda key: (eyes[key].width_ui, eyes[key].height))


def code_scan(model, bits):
    """The model's eye on the long window at every pair of VGA codes (lane 1, lane 3)."""
    return {(first, third): model_eye(model, bits, (first, third))[2] for first in range(8) for third in range(8)}


def residual_pair(ratios, codes):
    """The model's residual ratios of lanes 1 and 3 at codes, and the worse of the two."""
    first, third = float(ratios[1][codes[0]]), float(ratios[3][codes[1]])
    return first, third, max(first, third)


def at_8g(response, freqs):
    return float(20 * np.log10(np.abs(np.interp(8e9, freqs, np.abs(response)))))


def code_grid(eyes, field, scale, form):
    lines = ["   lane 1 \\ lane 3  " + "  ".join(f"{third:>6}" for third in range(8))]
    for first in range(8):
        row = [form.format(getattr(eyes[(first, third)], field) * scale) for third in range(8)]
        lines.append(f"   {first:>15}  " + "  ".join(f"{value:>6}" for value in row))
    return lines


def eye_line(name, codes, eye, ratios):
    first, third, _ = residual_pair(ratios, codes)
    return (f"{name}: codes {codes[0]}, {codes[1]}, {eye.width_ui:.3f} UI, {eye.height * 1e3:.1f} mV, "
            f"residual {first:.3f} / {third:.3f}")


def width_report(scan, trained, ratios, stages, shares, own_db, rescans):
    """Text of the width scan: the code grids and residuals, the two equaliser scans at the
    widest codes, and the codes again with the widest setting of each."""
    count = scan[trained].count
    best = widest(scan)
    window = f"bits {FIRST_COUNTED} to {FIRST_COUNTED + count - 1} of {WIDTH_BITS} ({count} counted)"
    lines = [f"lane model at the corner, eye at the slicer input on {window}", "",
             "eye width (UI) by VGA code"]
    lines += code_grid(scan, "width_ui", 1, "{:.3f}")
    lines += ["", "eye height (mV) by VGA code"]
    lines += code_grid(scan, "height", 1e3, "{:.1f}")
    lines += ["", f"model residual at the adder by code, mid level, against {RESIDUAL_LIMIT:.2f}",
              "   code     " + "  ".join(f"{code:>6}" for code in range(8)),
              "   lane 1   " + "  ".join(f"{float(value):>6.3f}" for value in ratios[1]),
              "   lane 3   " + "  ".join(f"{float(value):>6.3f}" for value in ratios[3]), "",
              eye_line("trained", trained, scan[trained], ratios), eye_line("widest", best, scan[best], ratios)]

    gains = sorted({key[1] for key in stages})
    lines += ["", f"eye width (UI) with a zero and pole stage added, codes {best[0]}, {best[1]}",
              "   zero (GHz) \\ gain over dc  " + "  ".join(f"{gain:>6.2f}" for gain in gains)]
    for zero in sorted({key[0] for key in stages}):
        lines.append(f"   {zero / 1e9:>27.2f}  " + "  ".join(f"{stages[(zero, gain)].width_ui:>6.3f}"
                                                            for gain in gains))
    lines += ["", f"eye with the equaliser's own peaking scaled in dB, codes {best[0]}, {best[1]} "
              f"(its peaking at 8 GHz, cal low over cal high, is {own_db:.1f} dB)",
              "   share  peaking at 8 GHz (dB)  width (UI)  height (mV)"]
    for share, eye in sorted(shares.items()):
        lines.append(f"   {share:>5.2f}  {share * own_db:>21.1f}  {eye.width_ui:>10.3f}  {eye.height * 1e3:>11.1f}")

    for name, (setting, eyes) in rescans.items():
        again = widest(eyes)
        lines += ["", f"eye width (UI) by VGA code with {name} ({setting})"]
        lines += code_grid(eyes, "width_ui", 1, "{:.3f}")
        lines += ["", eye_line("trained", trained, eyes[trained], ratios),
                  eye_line("widest", again, eyes[again], ratios)]
    return "\n".join(lines) + "\n"


def width_scan(run, blocks, trained):
    """Eye width of the lane model on the long window at every VGA code pair, then with a zero
    and pole stage added and with the equaliser's own peaking scaled, each at the widest pair,
    then every pair again with the widest setting of each."""
    model = blocks["model"]
    ratios = blocks["model_ratios"]
    bits = lanemodel.stimulus(WIDTH_BITS)
    freqs = model.receiver.freqs
    with run.timed("width_codes"):
        scan = code_scan(model, bits)
    best = widest(scan)

    with run.timed("width_equaliser"):
        stages = {(zero, gain): model_eye(equalised(model, equaliser_stage(freqs, zero, gain)), bits, best)[2]
                  for zero in WIDTH_ZEROS for gain in WIDTH_GAINS}
        peaking = own_peaking(model, blocks["cal_receiver"])
        shares = {share: model_eye(equalised(model, peaking_stage(peaking, share)), bits, best)[2]
                  for share in WIDTH_SHARES}
    stage = widest(stages)
    share = widest(shares)
    own_db = at_8g(peaking, freqs)
    with run.timed("width_codes_equalised"):
        rescans = {
            "the zero and pole stage": (f"zero {stage[0] / 1e9:.2f} GHz, gain over dc {stage[1]:.2f}",
                                        code_scan(equalised(model, equaliser_stage(freqs, *stage)), bits)),
            "the equaliser's peaking scaled": (f"share {share:.2f}, {share * own_db:.1f} dB at 8 GHz",
                                               code_scan(equalised(model, peaking_stage(peaking, share)), bits)),
        }
    with open(os.path.join(run.work, "width_scan.txt"), "w") as handle:
        handle.write(width_report(scan, trained, ratios, stages, shares, own_db, rescans))

    figures = {}
    tables = [("trained", trained, scan), ("widest", best, scan)]
    for name, (_, eyes) in zip(("stage", "scaled"), rescans.values()):
        tables += [(f"{name}_trained", trained, eyes), (f"{name}_widest", widest(eyes), eyes)]
    for name, codes, eyes in tables:
        figures.update({
            f"width_{name}_vga1_code": int(codes[0]),
            f"width_{name}_vga3_code": int(codes[1]),
            f"width_{name}_ui": float(eyes[codes].width_ui),
            f"width_{name}_height_mv": float(eyes[codes].height) * 1e3,
            f"width_{name}_residual": residual_pair(ratios, codes)[2],
        })
    figures.update({
        "width_stage_zero_ghz": stage[0] / 1e9,
        "width_stage_gain_db": float(20 * np.log10(stage[1])),
        "width_own_peaking_db": own_db,
        "width_peaking_share": share,
        "width_pairs_open": int(sum(eye.width_ui >= WIDTH_LIMIT for eye in scan.values())),
    })
    return figures


# worst-case stimulus

def bench_instant(corner, eye, ui=UI):
    """The bench's sampling instant of the first bit sent, from the model's eye."""
    return corner.txedge / 2 + eye.latency * ui + eye.phase


def bench_clocks(sample, timing, ui=UI):
    """Instants of the bench clocks for a sampling instant of the first bit, as the lane run
    places them."""
    ck8a = sample - timing["sample_after_edge"]
    s0_change = ck8a + timing["q_after_edge"]
    return {
        "ck8a": ck8a,
        "ck8b": ck8a + ui,
        "ck4": s0_change + ck4_after_s0(ui) - timing["ck4_delay"],
        "ck2": s0_change + ck2_after_s0(ui) - timing["ck2_delay"],
    }


def worst_cases(blocks, trained, sample, phases=("centre",)):
    """Worst cases of the model by peak distortion at the bench's sampling instant sample
    (and at the phases either side of it), on the trained codes and reference."""
    params = blocks["params"][RATES[0]]
    if np.ptp(params.sample_times) > 1e-15:
        raise BenchError("the model's two slicers sample at different instants")
    codes = (trained["vga1"], trained["vga3"])
    found = estimate.margins(params, codes, trained["vref"], sample - params.sample_times[0])
    return {phase: found[phase] for phase in phases}


def worst_model_figures(blocks, trained):
    """Peak-distortion eye at the bench's sampling instant, the margins 0.175 UI either side, and
    the eye's width across the UI with its centre against the instant."""
    codes = (trained["vga1"], trained["vga3"])
    _, _, eye = model_eye(blocks["model"], blocks["bits"], codes)
    sample = bench_instant(blocks["model"].corner, eye)
    found = worst_cases(blocks, trained, sample, ("early", "centre", "late"))
    params = blocks["params"][RATES[0]]
    across = estimate.peak_eye(params, codes, trained["vref"], sample - params.sample_times[0])
    return {
        "eye_height_pd_mv": found["centre"].height * 1e3,
        "eye_margin_early_mv": found["early"].height * 1e3,
        "eye_margin_late_mv": found["late"].height * 1e3,
        "eye_width_pd_ui": across.width_ui,
        "eye_centre_pd_ps": across.centre_ui * params.ui * 1e12,
    }


def long_window_figures(blocks, figures):
    """The long window's eye at 16 Gb/s and its noise quotient under the total noise at the slicer."""
    height = figures["long_eye_mv_16g"]
    noise = blocks["noise"] * 1e3
    return {
        "eye_height_long_mv": height,
        "eye_width_long_ui": figures["long_width_ui_16g"],
        "noise_total_mv": noise,
        "q_long": estimate.noise_quotient(height, noise),
    }


def worst_stimulus(sequence, slicer, decided, sample, ui=UI):
    """Bits of the four transmitters for one worst-case sequence and the index of lane 2's
    decided bit. Lane 2's lead-in is a word of the sequence's first bit inverted and a word
    of that bit, so that the demux words align, with one bit more when the decided bit
    would otherwise fall to the other slicer (slicer 0 takes the even bits). Bits follow
    the sequence until the demux has read the decided bit."""
    first = int(sequence[1][0])
    lead = 2 * 8 + (slicer - decided) % 2
    target = lead + decided
    count = max(target + int(np.ceil(sample / ui)) + DEMUX_READ_BITS, lead + sequence.shape[1])
    bits = []
    for lane, row in enumerate(lanemodel.stimulus(count)):
        row = row.copy()
        if lane == 1:
            row[:lead] = [1 - first] * (lead - 8) + [first] * 8
        row[lead:lead + sequence.shape[1]] = sequence[lane]
        bits.append(row)
    return bits, target


def worst_latency(received, sent, skip=()):
    """Latency of the demux words in bits, a whole number of words because the bench clocks
    start a word with the first bit sent, compared on every bit sent but those in skip. The
    best latency may miss at most measure.ALIGNMENT_LIMIT of its bits, and every other one
    must miss WORST_ALIGN_LEAD bits more than the best's share would, so that a stream too
    regular to align fails. Latencies that leave fewer than WORST_ALIGN_BITS bits to compare
    are not tried."""
    received, sent = (np.asarray(stream) for stream in (received, sent))
    for stream in (received, sent):
        if stream.ndim != 1 or not np.all((stream == 0) | (stream == 1)):
            raise BenchError("a bit stream of the worst-case run holds values other than 0 and 1")
    scores = []
    for latency in range(0, 8 * 12 + 1, 8):
        count = min(len(received) - latency, len(sent))
        if count < WORST_ALIGN_BITS:
            break
        keep = np.ones(count, dtype=bool)
        keep[[index for index in skip if 0 <= index < count]] = False
        errors = int(np.count_nonzero(received[latency:latency + count][keep] != sent[:count][keep]))
        scores.append((errors / max(int(keep.sum()), 1), errors, int(keep.sum()), latency))
    if len(scores) < 2:
        raise BenchError("the worst-case run is too short to align the demux words")
    scores.sort()
    share, errors, compared, latency = scores[0]
    if errors > measure.ALIGNMENT_LIMIT * compared:
        raise BenchError(f"no alignment of the demux words: {errors} errors in {compared} bits")
    for _, other, count, other_latency in scores[1:]:
        if other - share * count < WORST_ALIGN_LEAD:
            raise BenchError(f"the demux words align at {latency} and {other_latency} bits "
                             f"({errors} and {other} errors)")
    return latency


def run_folder(run, name):
    """A copy of run that works in its own folder under run's, for a run beside others."""
    folder = copy.copy(run)
    folder.work = os.path.join(run.work, name)
    os.makedirs(folder.work, exist_ok=True)
    shutil.copy(os.path.join(run.work, ".spiceinit"), folder.work)
    return folder


def worst_run(run, blocks, trained, timing, phases=("centre",)):
    """The worst one and worst zero of each phase through the transistor lane, side by side and
    each in its own folder, with the clocks and the reading moved by the phase from the bench's
    sampling instant."""
    c = run.corner
    codes = (trained["vga1"], trained["vga3"])
    trims = (trained["trim0"], trained["trim180"])
    with run.timed("model_eye_trained"):
        _, _, reference_eye = model_eye(blocks["model"], blocks["bits"], codes)
    sample = bench_instant(c, reference_eye)
    found = worst_cases(blocks, trained, sample, phases)
    base = sample - blocks["params"][RATES[0]].sample_times[0]

    jobs = []
    for phase, worst in found.items():
        instant = sample + worst.shift - base
        for kind in ("one", "zero"):
            slicer = worst.one_slicer if kind == "one" else worst.zero_slicer
            bits, target = worst_stimulus(getattr(worst, kind), slicer, worst.decided, instant)
            duration = len(bits[1]) * UI
            deck = lane_deck(run, bits, codes, trims, trained["vref"], bench_clocks(instant, timing), duration)
            jobs.append({"name": f"worst_{phase}_{kind}", "phase": phase, "kind": kind, "bits": bits,
                         "target": target, "instant": instant + target * UI, "duration": duration, "deck": deck})

    def simulate(job):
        folder = run_folder(run, job["name"])
        folder.simulate(job["name"], job["deck"])
        return folder

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        folders = list(pool.map(simulate, jobs))

    slicer_dc = blocks["model"].receiver.slicer_dc
    figures = {}
    written = {}
    right = 1
    replayed = {}
    for job, folder in zip(jobs, folders):
        level, decided = worst_measure(folder.work, job, c.vdd)
        with run.timed("model_replay_worst"):
            replayed[job["name"]] = replay_level(blocks["model"], job["bits"], codes, job["instant"])
        worst = found[job["phase"]]
        suffix = "" if job["phase"] == "centre" else f"_{job['phase']}"
        figures[f"worst_{job['kind']}{suffix}_mv"] = level * 1e3
        figures[f"model_worst_{job['kind']}{suffix}_mv"] = (getattr(worst, job["kind"] + "_level") + slicer_dc) * 1e3
        figures[f"worst_{job['kind']}{suffix}_decided"] = int(decided == (job["kind"] == "one"))
        figures[f"worst_{job['kind']}{suffix}_cpu_s_per_bit"] = cpu_per_bit(run.usage, job["name"], len(job["bits"][1]))
        right &= figures[f"worst_{job['kind']}{suffix}_decided"]
        written[job["name"]] = {"target": job["target"], "bits": ["".join(map(str, row)) for row in job["bits"]]}
    for phase, worst in found.items():
        suffix = "" if phase == "centre" else f"_{phase}"
        figures[f"eye_height_worst{suffix}_mv"] = figures[f"worst_one{suffix}_mv"] - figures[f"worst_zero{suffix}_mv"]
        figures[f"model_eye_height_worst{suffix}_mv"] = worst.height * 1e3
        figures[f"model_replay_eye_height_worst{suffix}_mv"] = (replayed[f"worst_{phase}_one"]
                                                                 - replayed[f"worst_{phase}_zero"]) * 1e3
    figures["worst_decided_right"] = right
    figures["sample_phase_ps"] = (sample % (2 * UI)) * 1e12
    with open(os.path.join(run.work, "worst_bits.json"), "w") as handle:
        json.dump(written, handle, indent=1)
    figures["worst_bits"] = "; ".join(f"{name} bit {entry['target']}: " + " ".join(
        f"lane{lane} {row}" for lane, row in enumerate(entry["bits"], start=1)) for name, entry in written.items())
    return figures


def replay_level(model, bits, codes, instant):
    """The model's replay of a run at the slicer input, read at instant. Like the lane bench's
    model eye, it leaves out the reference DAC's offset from the tap's mean."""
    duration = len(bits[1]) * UI
    sources = [lanemodel.transmitter(row, model.corner, STEP, duration)[1] for row in bits]
    wave = model.replay(sources, STEP, "slicer", codes)
    times = np.arange(len(wave)) * STEP
    if not times[0] <= instant <= times[-1] or not np.all(np.isfinite(wave)):
        raise BenchError(f"the model's replay holds no level at {instant:.4e} s")
    return float(np.interp(instant, times, wave))


def worst_measure(folder, job, vdd):
    """The slicer input's differential level at the decided bit's sampling instant, and lane 2's
    decision on that bit at the demux."""
    slicer = read_table(os.path.join(folder, "lane_slicer.txt"), 2)
    demux = read_table(os.path.join(folder, "lane_demux.txt"), 9)
    for name, data in (("slicer", slicer), ("demux", demux)):
        if data[-1, 0] < job["duration"] * 0.999:
            raise BenchError(f"{job['name']}: ngspice stopped at {data[-1, 0]:.3e} s, short of "
                             f"{job['duration']:.3e} s ({name})")
    level = float(np.interp(job["instant"], slicer[:, 0], slicer[:, 1] - slicer[:, 3]))
    received, _ = received_bits(demux, vdd)
    latency = worst_latency(received, job["bits"][1], [job["target"]])
    if job["target"] + latency >= len(received):
        raise BenchError(f"{job['name']}: the demux had not read bit {job['target']} when the run ended")
    return level, int(received[job["target"] + latency])


def main():
    modes = ("model", "lane", "xtalk", "lane_8g", "width_scan") + tuple(WORST_PHASES)
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        sys.exit(__doc__)
    mode = sys.argv[1]
    try:
        run = Run(XTALK_WORKERS if mode == "xtalk" else WORKERS)
        # training runs without noise, so only the model bench needs the slicer's own noise
        # the 8 Gb/s run takes the codes trained at 16 Gb/s and held after the switch to 8 Gb/s
        rate = RATES[1] if mode == "lane_8g" else RATES[0]
        # only the transistor lane runs take the clock-to-sampling delay
        blocks = measure_blocks(run, timing=mode not in ("xtalk", "width_scan"), slicer=mode == "model",
                                clock_rate=rate,
                                clocks=mode in ("lane", "lane_8g") + tuple(WORST_PHASES))
        with run.timed("training", children=True):
            if mode == "lane_8g":
                trained = train_on_model(run, ("lane_rate_switch",))["lane_rate_switch"]
            else:
                trained = train_on_model(run)["lane_training"]
        codes = (trained["vga1"], trained["vga3"])
        trims = (trained["trim0"], trained["trim180"])
        model = blocks["model"]
        figures = {
            "vga1_code": codes[0],
            "vga3_code": codes[1],
            "trim0_code": trims[0],
            "trim180_code": trims[1],
            "vref_code": trained["vref"],
            "model_vga1_code": blocks["model_codes"][0],
            "model_vga3_code": blocks["model_codes"][1],
            "model_residual_1": float(blocks["model_ratios"][1][codes[0]]),
            "model_residual_3": float(blocks["model_ratios"][3][codes[1]]),
            "receiver_noise_mv": blocks["receiver_noise"] * 1e3,
        }
        figures.update({f"receiver_noise_{block}_mv": value * 1e3
                        for block, value in blocks["receiver_noise_blocks"].items()})
        if mode == "lane_8g":
            figures["rate_register"] = trained["rate_register"]
            figures["codes_held"] = int(all(trained[name] == trained["trained_16g"][name]
                                            for name in ("vga1", "vga3", "trim0", "trim180", "vref")))
        if mode == "model":
            figures.update(blocks["slicer_figures"])
            # wake and the noisy training run in Icarus beside the estimate
            with run.timed("wake_and_noisy_training", children=True):
                with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                    wake = pool.submit(train_on_model, run, ("lane_wake",), folder="logic_wake")
                    noisy = pool.submit(train_on_model, run, noisy=True, check=False)
                    with run.timed("estimate"):
                        figures.update(model_figures(blocks, trained))
                        figures.update(long_window_figures(blocks, figures))
                        figures.update(worst_model_figures(blocks, trained))
                    figures.update(wake_figures(wake.result()["lane_wake"]))
                    noisy = noisy.result()["lane_training"]
            figures["trained_with_noise"] = int(noisy["trained"])
            figures["noisy_training_flags"] = noisy["flags"]
        elif mode == "xtalk":
            figures.update(xtalk_run(run, codes, trained["vref"]))
        elif mode == "width_scan":
            figures.update(width_scan(run, blocks, codes))
        elif mode in WORST_PHASES:
            figures["clk_to_sample_ps"] = blocks["timing"]["sample_after_edge"] * 1e12
            figures.update(worst_run(run, blocks, trained, blocks["timing"], WORST_PHASES[mode]))
        else:
            timing = blocks["timing"]
            bits = run_bits(run.corner, mode)
            # the model's eye at the trained codes, which may differ from the model's own optimum
            with run.timed("model_eye_trained"):
                _, _, reference_eye = model_eye(model, bits, codes, rate)
            figures.update({
                "clk_to_sample_ps": timing["sample_after_edge"] * 1e12,
                "clk_to_q_ps": timing["q_after_edge"] * 1e12,
                "model_lane_eye_mv": reference_eye.height * 1e3,
            })
            reference = {"code": trained["vref"], "level": float(blocks["levels"][trained["vref"]])}
            figures.update(lane_run(run, model, bits, codes, trims, reference, reference_eye, timing, rate))
        run.save_usage()
        with open(os.path.join(run.work, "figures.json"), "w") as handle:
            json.dump(figures, handle, indent=2)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    except (BenchError, measure.MeasureError, lanelink.LinkError, harness.HarnessError, KeyError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
