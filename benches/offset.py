#!/usr/bin/env python3

import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402

SEEDS = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16)
LEVELS = ["frontend", "xtc", "ctle2", "receiver", "slicer"]
SLICERS = ("q0", "q180")
PROCESSES = 8

# trim search, as rtl/offset_cal.sv runs it
CODE_BITS = 7
NO_TRIM = 64
TOP_CODE = 2 ** CODE_BITS - 1

# slicer clocks and the cycles that decide each step
PERIOD = 125e-12
FIRST_EDGE = {"q0": 20e-12, "q180": 20e-12 + PERIOD / 2}
FLUSHED = 1
COUNTED = 2
# q is read this long after the bench edge, after the sr latch has taken the decision
READ_AFTER = 100e-12
STEP = 1e-12
# at 3 ps and more the largest step aborts some runs with a time step too small at iref
MAX_STEP = 2e-12
# a q that sits between these fractions of vdd at the read is no decision
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8
# codes read beyond a pair that does not flip, to bound the residual that the logic leaves
WALKED = 5


class OffsetError(RuntimeError):
    pass


# devices of the path

def joined_lines(text):
    lines = []
    for raw in text.split("\n"):
        # a braced expression may hold spaces, so it is kept as one word
        line = re.sub(r"\{[^}]*\}", "{}", raw.strip())
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(texts):
    """Subcircuit name -> its ASAP7 devices and its instances (name, subcircuit)."""
    found = {}
    current = None
    for text in texts:
        for line in joined_lines(text):
            words = line.lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise OffsetError(f"a .subckt line without a name: {line}")
                current = {"devices": [], "instances": []}
                if words[1] in found:
                    raise OffsetError(f"subcircuit {words[1]} is defined twice")
                found[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                if words[0].startswith("n"):
                    current["devices"].append(words[0])
                elif words[0].startswith("x"):
                    current["instances"].append(instance(words))
    return found


def read_included(path, seen=None):
    """The file's text and those of the files it includes, depth first."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.exists(path):
        raise OffsetError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    texts = [text]
    for line in text.split("\n"):
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            name = words[1].strip().strip("'\"")
            texts += read_included(os.path.join(os.path.dirname(path), name), seen)
    return texts


def instance(words):
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes:
        raise OffsetError(f"instance {words[0]} names no subcircuit")
    return words[0], nodes[-1]


def top_instances(body):
    """The deck's own subcircuit instances, outside any .subckt and before .control."""
    found = []
    depth = 0
    for line in joined_lines(body):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".control":
            break
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            found.append(instance(words))
    return found


def device_paths(subcircuits, instances):
    """ngspice names (n.x1.x2.n3) of every ASAP7 device under the instances."""
    paths = []

    def walk(prefix, name):
        if name not in subcircuits:
            raise OffsetError(f"subcircuit {name} (under {prefix or 'the deck'}) is not in the netlists")
        for device in subcircuits[name]["devices"]:
            paths.append(f"n.{prefix}.{device}")
        for child, child_name in subcircuits[name]["instances"]:
            walk(f"{prefix}.{child}", child_name)

    for child, name in instances:
        walk(child, name)
    if len(set(paths)) != len(paths):
        raise OffsetError("two devices of the path share a name")
    return sorted(paths)


def draw_mismatch(paths, seed, sigma):
    if not paths:
        raise OffsetError("the path has no device to draw for")
    if not sigma > 0:
        raise OffsetError(f"vthsigma is {sigma}")
    values = np.random.default_rng(seed).normal(0.0, sigma, len(paths))
    return dict(zip(paths, values))


def read_shown(path):
    """Device -> delvtrand from the output of ngspice's show n : delvtrand."""
    if not os.path.exists(path):
        raise OffsetError(f"{path} was not written")
    shown = {}
    names = None
    with open(path) as handle:
        lines = handle.readlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif words[0] == "delvtrand":
            if names is None or len(words) - 1 != len(names):
                raise OffsetError(f"{path}: a delvtrand row does not match its device row")
            for name, value in zip(names, words[1:]):
                shown[name.lower()] = float(value)
            names = None
    if not shown:
        raise OffsetError(f"{path} lists no device")
    return shown


def check_mismatch(drawn, shown):
    """Every device in the simulation must carry the value drawn for it, and every
    device drawn for must be in the simulation."""
    missing = sorted(set(shown) - set(drawn))
    if missing:
        raise OffsetError(f"{len(missing)} devices got no mismatch, first {missing[0]}")
    absent = sorted(set(drawn) - set(shown))
    if absent:
        raise OffsetError(f"{len(absent)} devices drawn for are not in the simulation, first {absent[0]}")
    for name, value in drawn.items():
        if abs(shown[name] - value) > 1e-6 * max(1.0, abs(value)) + 1e-9:
            raise OffsetError(f"{name} carries delvtrand {shown[name]}, drawn {value}")


# decisions

def read_edges(slicer):
    return [FIRST_EDGE[slicer] + cycle * PERIOD for cycle in range(FLUSHED, FLUSHED + COUNTED)]


def stop_time():
    return max(read_edges(slicer)[-1] for slicer in SLICERS) + READ_AFTER + 10e-12


def read_decisions(path, vdd):
    """Ones counted and samples taken for each slicer from a wrdata table of v(q0) and v(q180)."""
    data = lane.read_table(path, len(SLICERS))
    if data[-1, 0] < stop_time() * 0.999:
        raise OffsetError(f"{path}: ngspice stopped at {data[-1, 0]:.3e} s, short of {stop_time():.3e} s")
    found = {}
    for index, slicer in enumerate(SLICERS):
        ones = 0
        edges = read_edges(slicer)
        for edge in edges:
            value = float(np.interp(edge + READ_AFTER, data[:, 0], data[:, 1 + 2 * index]))
            if LOGIC_LOW * vdd < value < LOGIC_HIGH * vdd:
                raise OffsetError(f"{path}: {slicer} is {value:.3f} V at {edge + READ_AFTER:.3e} s, no decision")
            ones += value > vdd / 2
        found[slicer] = (ones, len(edges))
    return found


def keeps(ones, samples):
    """The balance rule of offset_cal: a trial bit stays when ones are more than half."""
    return 2 * ones > samples


# search

def search(decide, keys):
    """Successive approximation from the top bit down. decide takes {key: code} and gives
    {key: True when the slicer reads ones}. Returns the codes and every decision taken."""
    kept = {key: 0 for key in keys}
    taken = {key: {} for key in keys}
    for bit in range(CODE_BITS - 1, -1, -1):
        trials = {key: kept[key] | (1 << bit) for key in keys}
        decisions = decide(trials)
        for key in keys:
            if key not in decisions:
                raise OffsetError(f"no decision for {key} at code {trials[key]}")
            taken[key][trials[key]] = bool(decisions[key])
            if decisions[key]:
                kept[key] = trials[key]
    return kept, taken


def neighbours(code):
    """The code pair whose decisions must differ at a search result."""
    if not 0 <= code <= TOP_CODE:
        raise OffsetError(f"code {code} is outside the trim")
    return (code, code + 1) if code < TOP_CODE else (code - 1, code)


def settle(code, low_ones, high_ones, levels):
    """Offset before trim and residual after it, in volts at the slicer input, from the
    search result and the decisions at the pair around it. levels is the threshold at every code."""
    if len(levels) != TOP_CODE + 1:
        raise OffsetError(f"{len(levels)} trim levels, not {TOP_CODE + 1}")
    low, high = neighbours(code)
    offset = (levels[low] + levels[high]) / 2 - levels[NO_TRIM]
    bracketed = bool(low_ones) and not high_ones and code == low
    end = code in (0, TOP_CODE)
    # the logic flags a search that ends at an end code, so the lane would not train
    if bracketed and not end:
        residual = abs(levels[high] - levels[low])
    else:
        residual = max(abs(levels[low] - levels[NO_TRIM]), abs(levels[high] - levels[NO_TRIM]))
    return {
        "code": code,
        "offset": float(offset),
        "residual": float(residual),
        "bracketed": bracketed,
        "end": end,
    }


def walk_codes(code, low_ones, high_ones):
    """Codes read past an unbracketed pair, away from the search result, until WALKED codes."""
    if code in (0, TOP_CODE) or bool(low_ones) != bool(high_ones):
        return []
    if low_ones:
        return [step for step in range(code + 2, code + 2 + WALKED) if step <= TOP_CODE]
    return [step for step in range(code - 1, code - 1 - WALKED, -1) if step >= 0]


def walked_residual(code, decisions, levels):
    """Bound on the residual at code from decisions at codes around it, or None when no
    pair of adjacent codes reads ones below and zeros above."""
    bounds = [max(abs(levels[low] - levels[code]), abs(levels[low + 1] - levels[code]))
              for low, ones in decisions.items()
              if ones and decisions.get(low + 1) is False]
    return max(bounds) if bounds else None


def summary(results):
    """Figures over every seed and slicer. results maps (seed, slicer) to settle's output."""
    if not results:
        raise OffsetError("no result to sum up")
    offsets = np.array([result["offset"] for result in results.values()])
    seeds = sorted({seed for seed, _ in results})
    return {
        "residual_mv": max(result["residual"] for result in results.values()) * 1e3,
        "seeds": len(seeds),
        "spread_mv": float(np.max(np.abs(offsets))) * 1e3,
        "sigma_mv": float(np.sqrt(np.mean(offsets ** 2))) * 1e3,
        "end_code_seeds": len({seed for (seed, _), result in results.items() if result["end"]}),
        "unbracketed": sum(not result["bracketed"] for result in results.values()),
        "walked_residual_mv": max(result.get("walked", result["residual"]) for result in results.values()) * 1e3,
    }


# decks

def trim_sources(slicer, code, vdd):
    return [f"v{slicer}t{bit} {slicer}t{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(CODE_BITS)]


def set_trim(slicer, code, vdd):
    return [f"alter v{slicer}t{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(CODE_BITS)]


def circuit(run, codes, reference):
    """Lane 2 parked: pad at vdd through the transmitter's resistance, refsel, cal and pd low,
    the neighbours' inputs at 0 V, where the high-pass filters block their level."""
    vdd = run.corner.vdd
    lines = [
        "vdd2 vdd2 0 {vdd}",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
        "ir 0 iref 20u", "rr iref 0 1meg",
        "xbias iref lo nbias pbias vcm vdd2 0 bias",
        "vtx tx 0 {vdd}",
        "rtx tx pad {txres}",
        "cpad pad 0 {padcap}",
        "xrx pad lo lo lo lo lo " + lane.dac_pins(reference, "lo") + " lo " + lane.code_pins(codes),
        "+ sp sn ap an cp cn nbias pbias vcm lo vdd2 0 receiver",
    ]
    for slicer in SLICERS:
        delay = FIRST_EDGE[slicer] - 5e-12
        lines += [
            f"vc{slicer} c{slicer}_src 0 pulse(0 {vdd} {delay:.4e} 10p 10p {PERIOD / 2 - 10e-12:.4e} {PERIOD:.4e})",
            f"rc{slicer} c{slicer}_src c{slicer} 50",
        ]
        lines += trim_sources(slicer, NO_TRIM, vdd)
        pins = " ".join(f"{slicer}t{bit}" for bit in range(CODE_BITS - 1, -1, -1))
        lines.append(f"x{slicer} cp cn c{slicer} {pins} {slicer} {slicer}b vdd2 0 slicer")
    # source stepping finds the parked operating point in a second, gmin stepping takes four
    lines.append(".options gminsteps=0")
    return "\n".join(lines)


def deck(run, name, base, mismatch, settings):
    """One seed: its mismatch, then a transient for each (code of q0, code of q180)."""
    vdd = run.corner.vdd
    lines = [base, ".control"]
    lines += [f"alter @{path}[delvtrand] = {value:.9e}" for path, value in mismatch.items()]
    lines.append(f"show n : delvtrand > {name}_show.txt")
    for index, pair in enumerate(settings):
        for slicer, code in zip(SLICERS, pair):
            lines += set_trim(slicer, code, vdd)
        lines += [
            f"tran {STEP:.1e} {stop_time():.4e} 0 {MAX_STEP:.1e}",
            f"wrdata {name}_{index}.txt v(q0) v(q180)",
        ]
    lines.append(".endc")
    return "\n".join(lines)


class Bench:
    def __init__(self, run, codes, reference, processes=PROCESSES):
        self.run = run
        self.sigma = float(os.environ.get("SIGNOFF_VTHSIGMA", "nan"))
        self.files = [run.header, run.netlist] + [os.path.join(ROOT, "spice", level + ".sp") for level in LEVELS]
        self.base = circuit(run, codes, reference)
        texts = []
        for path in self.files:
            texts += read_included(path)
        self.paths = device_paths(read_subcircuits(texts), top_instances(self.base))
        self.mismatch = {seed: draw_mismatch(self.paths, seed, self.sigma) for seed in SEEDS}
        self.processes = processes
        self.round = 0

    def simulate(self, settings):
        """Runs each seed's settings, at most self.processes ngspice runs at once, and
        returns {seed: [decisions of each setting]}."""
        self.round += 1
        includes = "\n".join(f".include {path}" for path in self.files)
        waiting = list(settings)
        running = []
        failed = []
        while waiting or running:
            while waiting and len(running) < self.processes:
                seed = waiting.pop(0)
                name = f"offset_{self.round}_seed{seed:02d}"
                path = os.path.join(self.run.work, name + ".sp")
                body = deck(self.run, name, self.base, self.mismatch[seed], settings[seed])
                with open(path, "w") as handle:
                    handle.write(f"{name}\n{includes}\n{body}\n.end\n")
                log = open(os.path.join(self.run.work, name + ".log"), "w")
                process = subprocess.Popen(["ngspice", "-b", path], cwd=self.run.work, stdout=log,
                                           stderr=subprocess.STDOUT)
                running.append((seed, name, log, process))
            seed, name, log, process = running.pop(0)
            process.wait()
            log.close()
            with open(log.name) as handle:
                text = handle.read()
            if process.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE) or "aborted" in text:
                failed.append(f"{name} (see {log.name})")
        if failed:
            raise OffsetError("ngspice failed on " + ", ".join(failed))
        found = {}
        for seed in settings:
            name = f"offset_{self.round}_seed{seed:02d}"
            check_mismatch(self.mismatch[seed], read_shown(os.path.join(self.run.work, name + "_show.txt")))
            found[seed] = [read_decisions(os.path.join(self.run.work, f"{name}_{index}.txt"), self.run.corner.vdd)
                           for index in range(len(settings[seed]))]
        return found

    def decide(self, trials):
        settings = {seed: [(trials[(seed, "q0")], trials[(seed, "q180")])] for seed in SEEDS}
        found = self.simulate(settings)
        return {(seed, slicer): keeps(*found[seed][0][slicer]) for seed in SEEDS for slicer in SLICERS}

    def confirm(self, codes):
        """Both slicers at their search results, then both at the code above (below for 127)."""
        pairs = {key: neighbours(code) for key, code in codes.items()}
        settings = {seed: [tuple(pairs[(seed, slicer)][side] for slicer in SLICERS) for side in (0, 1)]
                    for seed in SEEDS}
        found = self.simulate(settings)
        return {(seed, slicer): [keeps(*found[seed][side][slicer]) for side in (0, 1)]
                for seed in SEEDS for slicer in SLICERS}

    def walk(self, codes, confirmed):
        """Decisions of each unbracketed slicer at the codes beyond its pair, the other
        slicer held at its search result. Returns {key: {code: decision}} with the pair included."""
        decisions = {}
        settings = {}
        owners = {}
        for (seed, slicer), code in codes.items():
            low, high = neighbours(code)
            decisions[(seed, slicer)] = {low: confirmed[(seed, slicer)][0], high: confirmed[(seed, slicer)][1]}
            for step in walk_codes(code, *confirmed[(seed, slicer)]):
                pair = tuple(step if other == slicer else codes[(seed, other)] for other in SLICERS)
                settings.setdefault(seed, []).append(pair)
                owners.setdefault(seed, []).append((slicer, step))
        if settings:
            found = self.simulate(settings)
            for seed, steps in owners.items():
                for index, (slicer, step) in enumerate(steps):
                    decisions[(seed, slicer)][step] = keeps(*found[seed][index][slicer])
        return decisions


def main():
    try:
        run = lane.Run()
        blocks = lane.measure_blocks(run, timing=False)
        trained = lane.train_on_model(run)["lane_training"]
        codes = (trained["vga1"], trained["vga3"])
        processes = min(PROCESSES, int(os.environ.get("OFFSET_PROCESSES", PROCESSES)))
        bench = Bench(run, codes, trained["vref"], processes)
        keys = [(seed, slicer) for seed in SEEDS for slicer in SLICERS]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        found, _ = search(bench.decide, keys)
        confirmed = bench.confirm(found)
        results = {key: settle(found[key], *confirmed[key], blocks["trims"]) for key in keys}
        walked = bench.walk(found, confirmed)
        for key, result in results.items():
            bound = walked_residual(found[key], walked[key], blocks["trims"])
            if bound is not None and not result["end"]:
                result["walked"] = bound
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(run.work, "offset_seeds.txt"), "w") as handle:
            for (seed, slicer), result in results.items():
                handle.write(f"seed {seed} {slicer} code {result['code']} offset_mv {result['offset'] * 1e3:.3f} "
                             f"residual_mv {result['residual'] * 1e3:.3f} bracketed {int(result['bracketed'])} "
                             f"walked_mv {result.get('walked', float('nan')) * 1e3:.3f}\n")
        figures = summary(results)
        figures["vga1_code"] = codes[0]
        figures["vga3_code"] = codes[1]
        figures["devices"] = len(bench.paths)
        figures["simulation_cpu_min"] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
        for key, value in figures.items():
            print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
        if figures["seeds"] != len(SEEDS):
            raise OffsetError(f"{figures['seeds']} of {len(SEEDS)} seeds ran")
    except (OffsetError, lane.BenchError, lane.measure.MeasureError, lane.lanelink.LinkError,
            lane.harness.HarnessError, KeyError, ValueError) as error:
        print(f"offset bench error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
