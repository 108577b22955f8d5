#!/usr/bin/env python3
"""Block targets of lane 2 from the behavioural receiver (model/behaviour.py) closed at
ss on the project's channel, and the peak-distortion bound of an ideal receiver.

usage: targets.py [--bound]

At each pole the VGA units put each neighbour's best gain at code 5.5, so the
rounded code is half a unit off, and the residual is the worse of codes 5 and 6.
The noise densities of the SDC, the filters, the adder and the CTLE are the split
that reaches q_long = 7 with the least power (Cost in model/behaviour.py), and
the adder gain and the CTLE's zeros are taken from a grid for the least power.
The pole chosen is the one that closes with the least power, or else the one of
the fewest failures. The bound takes the CTLE's second zero from a grid for the
widest peak-distortion eye. --bound prints only the bound.
"""

import itertools
import os
import sys
import time
from dataclasses import replace

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import behaviour  # noqa: E402
from model import channel as board  # noqa: E402
from model import estimate  # noqa: E402
from model import lane as lanemodel  # noqa: E402
from model import link  # noqa: E402
from model import measure  # noqa: E402
from lane import FIRST_COUNTED, MAX_LATENCY, TX_BITS, eye_count  # noqa: E402

POLES = np.array([2.0, 2.25, 2.5, 2.75, 3.0]) * 1e9
BOUND_POLES = np.array([2.0, 2.5, 3.0, 4.0, 6.0, 10.0]) * 1e9
FIRST_ZEROS = np.array([1.2, 1.35, 1.5]) * 1e9
SECOND_ZEROS = np.array([4.0, 5.0, 6.0]) * 1e9
ADDER_GAINS = (1.5, 2.0, 2.5)
LF_GAIN = 2.5
BOUND_ZEROS = np.array([2.0, 3.0, 4.0, 5.0, 6.0, 8.0]) * 1e9
MID_CODE = 5.5
CODES_AROUND = (5, 6)
LONG_BITS = 1 << 20
SHORT_BITS = 1 << 16

RESIDUAL_LIMIT = 0.28
SHORT_WIDTH = 0.36
SHORT_HEIGHT = 60e-3
Q_LONG = 7.0
COMPRESSION_LIMIT = 0.10

# energy rows of the plan at tt and 0.70 V (W), the rest of lane 2 held at its rows
PLAN_POWER = {"sdc": 2.0e-3, "vga_adder": 3.0e-3, "ctle": 2.5e-3}
REST_POWER = 2.8e-3 + 0.8e-3 + 1.0e-3 + 1.5e-3 + 0.4e-3
ENERGY_LIMIT = 1.0e-12
POWER_VDD = 0.70
PLAN_ROWS = {"sdc": "SDC", "vga_adder": "VGAs and adder", "ctle": "CTLE"}


def corner(name):
    found, celsius = lanemodel.limits_corner(os.path.join(ROOT, "signoff", "lane.limits.toml"), name)
    return found, celsius + 273.15


class Lane:
    """The channel's pulses at ss and the stimulus and patterns of every window."""

    def __init__(self, bits=TX_BITS):
        self.corner, self.kelvin = corner("ss")
        line = board.fit_tan_delta(board.Channel.build())
        self.model = lanemodel.LaneModel(line, self.corner, receiver=None)
        self.pulses = behaviour.tap_pulses(self.model)
        self.bits = lanemodel.stimulus(bits)
        self.patterns = {}

    def receiver(self, blocks):
        return behaviour.Receiver(blocks, self.corner, self.kelvin)

    def window(self, count):
        if count not in self.patterns:
            self.patterns[count] = estimate.Patterns(count)
        return self.patterns[count]

    def short_eye(self, response):
        """Noise-free eye of the lane run's stimulus and window for responses (lanes, t)."""
        wave = sum(link._convolve(2.0 * np.asarray(bits, dtype=float) - 1.0, response[lane], link.OVERSAMPLE)
                   for lane, bits in enumerate(self.bits))
        times = np.arange(len(wave)) * self.pulses.step
        count = eye_count(len(self.bits[1]))
        return measure.eye(times, wave, self.bits[1], self.pulses.ui, self.corner.txedge / 2, FIRST_COUNTED,
                           count, MAX_LATENCY)

    def long_eye(self, responses, codes, count=LONG_BITS):
        return estimate.long_eye(responses, codes, count, patterns=self.window(count))


def neighbour_gains(lane, receiver):
    """Best continuous gain of each neighbour's VGA and the residual at it."""
    found = {}
    for neighbour in (1, 3):
        through, cancel = behaviour.neighbour_waves(lane.pulses, receiver, neighbour)
        gain, best = behaviour.best_gain(through, cancel)
        found[neighbour] = (gain, best, through, cancel)
    return found


def widest_ctle(lane, blocks, gains, found, firsts, seconds):
    """CTLE zeros of the widest peak-distortion eye, and that eye."""
    best = None
    for first in firsts:
        for second in seconds:
            trial = replace(blocks, ctle_zeros=(first, second))
            response = behaviour.slicer_response(lane.pulses, lane.receiver(trial), gains, found)
            height, width = behaviour.peak_distortion_eye(response, lane.pulses.ui, lane.pulses.step)
            if best is None or (width, height) > best[1]:
                best = (trial, (width, height))
    return best


def filter_density(blocks, lane):
    """Differential noise density of the filter's two shunt resistors at ss."""
    return np.sqrt(2 * 4 * behaviour.BOLTZMANN * lane.kelvin * blocks.resistance(lane.corner))


def densities(blocks, lane):
    return {"sdc": blocks.sdc_noise, "filters": filter_density(blocks, lane), "vga_adder": blocks.adder_noise,
            "ctle": blocks.ctle_noise}


def sized(blocks, lane, chosen):
    """blocks with the noise densities chosen, the filter's as its resistance."""
    resistance = chosen["filters"] ** 2 / (8 * behaviour.BOLTZMANN * lane.kelvin * lane.corner.rscale)
    return replace(blocks, sdc_noise=chosen["sdc"], filter_resistance=resistance,
                   adder_noise=chosen["vga_adder"], ctle_noise=chosen["ctle"])


def least_power(blocks, lane, codes, noise, allowed):
    """Noise densities that hold the receiver's noise at the slicer to allowed (V rms) with
    the least power. Each block's power is P_i = c_i / e_i^2 and its noise at the slicer
    k_i e_i, so e_i^2 = allowed^2 sqrt(c_i) / (k_i sum_j k_j sqrt(c_j)). Returns the
    sized blocks and their power, or None when allowed is zero."""
    if allowed <= 0:
        return None
    now = densities(blocks, lane)
    at_slicer = {
        "sdc": np.sqrt(noise["lane2_sdc"] ** 2 + noise["lane1_front"] ** 2 + noise["lane3_front"] ** 2),
        "filters": np.hypot(noise["lpf"], noise["hpf"]),
        "vga_adder": noise["vga_adder"],
        "ctle": noise["ctle"],
    }
    powers = behaviour.block_powers(blocks, lane.kelvin, codes, POWER_VDD)
    k = {name: at_slicer[name] / now[name] for name in now}
    c = {name: powers[name] * now[name] ** 2 for name in now}
    spread = sum(k[name] * np.sqrt(c[name]) for name in now)
    chosen = {name: np.sqrt(allowed ** 2 * np.sqrt(c[name]) / (k[name] * spread)) for name in now}
    return sized(blocks, lane, chosen), spread ** 2 / allowed ** 2


def evaluate(lane, blocks, gains, found, count):
    """Eyes, noise and the least power of one set of blocks over a long window of count bits."""
    receiver = lane.receiver(blocks)
    responses = behaviour.responses(lane.pulses, receiver, [gains[0]], [gains[1]], found)
    short = lane.short_eye(responses.combined((0, 0)))
    long = lane.long_eye(responses, (0, 0), count)
    height = long.height - 2 * blocks.offset
    allowed = np.sqrt(max((height / 2 / Q_LONG) ** 2 - blocks.slicer_noise ** 2, 0.0))
    return short, long, height, allowed


def close(lane, pole):
    """The lane closed at one pole (tt): targets, figures and the failures, each with its
    shortfall."""
    blocks = behaviour.Blocks(pole=pole)
    receiver = lane.receiver(blocks)
    best = neighbour_gains(lane, receiver)
    units, codes, residuals = {}, {}, {}
    for neighbour, (gain, _, through, cancel) in best.items():
        units[neighbour] = gain / MID_CODE
        around = {code: behaviour.residual(through, cancel, code * units[neighbour]) for code in CODES_AROUND}
        codes[neighbour] = min(around, key=around.get)
        residuals[neighbour] = max(around.values())
    blocks = replace(blocks, unit1=units[1], unit3=units[3])
    gains = (codes[1] * units[1], codes[3] * units[3])
    code_pair = (codes[1], codes[3])

    # limits at 10% compression on the peak linear swing
    swings = behaviour.limits(lane.pulses, lane.receiver(blocks))
    blocks = replace(blocks, sdc_limit=swings.sdc_swing / behaviour.TANH_TENTH,
                     adder_limit=swings.adder_swing / behaviour.TANH_TENTH)
    found = behaviour.limits(lane.pulses, lane.receiver(blocks))

    # adder gain and zeros of the least power over the shorter long window, among those
    # whose short eye opens, with the CTLE holding the tap-to-slicer gain at low frequency
    trials = []
    for adder_gain, first, second in itertools.product(ADDER_GAINS, FIRST_ZEROS, SECOND_ZEROS):
        ratio = adder_gain / blocks.adder_gain
        trial = replace(blocks, adder_gain=adder_gain, unit1=ratio * blocks.unit1, unit3=ratio * blocks.unit3,
                        adder_limit=ratio * blocks.adder_limit, ctle_zeros=(first, second),
                        ctle_gain=LF_GAIN / (blocks.sdc_gain * adder_gain))
        trial_gains = (ratio * gains[0], ratio * gains[1])
        short, _, _, allowed = evaluate(lane, trial, trial_gains, found, SHORT_BITS)
        least = least_power(trial, lane, code_pair, lane.receiver(trial).noise(trial_gains), allowed)
        opens = short.width_ui >= SHORT_WIDTH and short.height >= SHORT_HEIGHT
        trials.append((not opens, np.inf if least is None else least[1], -allowed, trial, trial_gains))
    blocks, gains = min(trials, key=lambda item: item[:3])[3:]

    short, long, height, allowed = evaluate(lane, blocks, gains, found, LONG_BITS)
    noise = lane.receiver(blocks).noise(gains)
    result = {
        "pole": pole, "blocks": blocks, "codes": code_pair, "gains": gains, "residuals": residuals,
        "found": found, "short": short, "long": long, "failures": [], "noise": noise, "powers": None,
    }
    failures = result["failures"]
    for neighbour in (1, 3):
        if residuals[neighbour] > RESIDUAL_LIMIT:
            failures.append(f"lane {neighbour} residual {residuals[neighbour]:.3f} over {RESIDUAL_LIMIT} "
                            f"by {residuals[neighbour] - RESIDUAL_LIMIT:.3f}")
    if short.width_ui < SHORT_WIDTH:
        failures.append(f"short-window width {short.width_ui:.3f} UI under {SHORT_WIDTH} "
                        f"by {SHORT_WIDTH - short.width_ui:.3f} UI")
    if short.height < SHORT_HEIGHT:
        failures.append(f"short-window height {short.height * 1e3:.1f} mV under {SHORT_HEIGHT * 1e3:.0f} "
                        f"by {(SHORT_HEIGHT - short.height) * 1e3:.1f} mV")
    least = least_power(blocks, lane, code_pair, noise, allowed)
    if least is None:
        q = height / 2 / blocks.slicer_noise
        failures.append(f"q_long {q:.2f} with a noiseless receiver, under {Q_LONG} by {Q_LONG - q:.2f}")
        return result

    blocks = least[0]
    noise = lane.receiver(blocks).noise(gains)
    powers = behaviour.block_powers(blocks, lane.kelvin, code_pair, POWER_VDD)
    receiver_rms = np.sqrt(sum(value ** 2 for value in noise.values()))
    total = np.hypot(receiver_rms, blocks.slicer_noise)
    energy = (sum(powers.values()) + REST_POWER) / lanemodel.RATE
    result.update(blocks=blocks, noise=noise, powers=powers, receiver_rms=receiver_rms, total=total,
                  q_long=height / 2 / total, energy=energy)
    for name, row in PLAN_ROWS.items():
        spent = row_power(powers, name)
        if spent > PLAN_POWER[name]:
            failures.append(f"{row} needs {spent * 1e3:.2f} mW, over the plan's {PLAN_POWER[name] * 1e3:.1f} mW "
                            f"by {(spent - PLAN_POWER[name]) * 1e3:.2f} mW")
    if energy > ENERGY_LIMIT:
        failures.append(f"energy {energy * 1e12:.3f} pJ/bit over {ENERGY_LIMIT * 1e12:.1f} "
                        f"by {(energy - ENERGY_LIMIT) * 1e12:.3f} pJ/bit")
    return result


def row_power(powers, name):
    """Power of one row of the plan's energy table. The SDC's row holds its filter drive."""
    return powers[name] + (powers["filters"] if name == "sdc" else 0.0)


def ghz(value):
    return f"{value / 1e9:.2f}"


def pole_table(lane, results):
    rc = lane.corner.rscale * lane.corner.cscale
    lines = ["| pole at tt (GHz) | at ss | residual lane 1 / 3 | codes | short eye (UI, mV) | "
             "long eye (UI, mV) | power of SDC, adder and CTLE (mW) | closes |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        power = "-" if result["powers"] is None else f"{sum(result['powers'].values()) * 1e3:.2f}"
        lines.append(
            f"| {ghz(result['pole'])} | {ghz(result['pole'] / rc)} | {result['residuals'][1]:.3f} / "
            f"{result['residuals'][3]:.3f} | {result['codes'][0]}, {result['codes'][1]} | "
            f"{result['short'].width_ui:.3f}, {result['short'].height * 1e3:.1f} | "
            f"{result['long'].width_ui:.3f}, {result['long'].height * 1e3:.1f} | {power} | "
            f"{'yes' if not result['failures'] else 'no'} |")
    return "\n".join(lines)


def target_table(lane, result):
    b = result["blocks"]
    corner = lane.corner
    found = result["found"]
    receiver = lane.receiver(b)
    rc = corner.rscale * corner.cscale
    powers = result["powers"] or {}
    nv = 1e9

    def power(name):
        return f"{row_power(powers, name) * 1e3:.2f} ({PLAN_POWER[name] * 1e3:.1f})" if powers else "-"

    peaking = abs(receiver.ctle(np.array([8e9]))[0])
    resistor = np.sqrt(2 * 4 * behaviour.BOLTZMANN * lane.kelvin * b.resistance(corner))
    rows = [
        ("SDC", f"{b.sdc_gain:.2f}", f"bandwidth {ghz(b.sdc_bandwidth)}",
         f"{found.sdc_swing * 1e3:.0f}", f"{b.sdc_noise * nv:.2f}", power("sdc")),
        ("lpf and hpf", "1", f"pole {ghz(b.pole)} at tt, {ghz(b.scaled_pole(corner))} at ss",
         "-", f"{resistor * nv:.2f} ({b.filter_resistance:.0f} ohm and {b.capacitance() * 1e15:.0f} fF at tt)",
         "in the SDC" if powers else "-"),
        ("VGA 1", f"{b.unit1:.3f} a unit, code {result['codes'][0]}", "-", "-", "in the adder", "in the adder"),
        ("VGA 3", f"{b.unit3:.3f} a unit, code {result['codes'][1]}", "-", "-", "in the adder", "in the adder"),
        ("adder", f"{b.adder_gain:.2f}", f"output pole {ghz(b.adder_pole)}",
         f"{found.adder_swing * 1e3:.0f}", f"{b.adder_noise * nv:.2f}", power("vga_adder")),
        ("CTLE", f"{b.ctle_gain:.2f} at dc, {peaking:.2f} at 8 GHz",
         f"zeros {ghz(b.ctle_zeros[0])}, {ghz(b.ctle_zeros[1])}, poles {ghz(b.ctle_poles[0])}, "
         f"{ghz(b.ctle_poles[1])}", "-", f"{b.ctle_noise * nv:.2f} at its input, "
         f"{b.ctle_noise * peaking * nv:.1f} out at 8 GHz", power("ctle")),
        ("slicer", "-", "-", "-", f"{b.slicer_noise * 1e3:.1f} mV rms, offset {b.offset * 1e3:.0f} mV", "(0.8)"),
    ]
    lines = ["| block at ss | gain | pole or zero (GHz) | swing at 10% compression (mV) | "
             "noise density at its output (nV/rtHz) | power (mW, plan) |",
             "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines.append("")
    lines.append(f"pole {ghz(result['pole'])} GHz at tt ({ghz(result['pole'] / rc)} at ss), "
                 f"tap-to-slicer gain {receiver.lf_gain():.2f} at low frequency")
    lines.append(f"residual at the adder, worse of codes 5 and 6: lane 1 {result['residuals'][1]:.3f}, "
                 f"lane 3 {result['residuals'][3]:.3f}")
    lines.append(f"short-window eye ({TX_BITS} bits of the lane run, {eye_count(TX_BITS)} "
                 f"counted): {result['short'].width_ui:.3f} UI, {result['short'].height * 1e3:.1f} mV")
    lines.append(f"long-window eye ({LONG_BITS} bits): {result['long'].width_ui:.3f} UI, "
                 f"{result['long'].height * 1e3:.1f} mV")
    if result["powers"] is not None:
        noise = result["noise"]
        lines.append("noise at the slicer (mV rms): " + ", ".join(
            f"{name} {value * 1e3:.2f}" for name, value in noise.items())
            + f", receiver {result['receiver_rms'] * 1e3:.2f}, with the slicer {result['total'] * 1e3:.2f}")
        lines.append(f"q_long {result['q_long']:.2f} (half of the long-window height less twice the offset, "
                     f"over the total noise), energy {result['energy'] * 1e12:.3f} pJ/bit with the plan's other rows")
        lines.append(f"power at gm/Id {behaviour.GM_PER_AMP:.0f} /V, noise factor {behaviour.GAMMA:.1f} and "
                     f"{POWER_VDD:.2f} V")
    return "\n".join(lines)


def choose(results):
    """The result of the fewest failures, and of those the least power."""
    def power(result):
        return np.inf if result["powers"] is None else sum(result["powers"].values())
    return min(results, key=lambda result: (len(result["failures"]), power(result)))


def targets(lane):
    results = [close(lane, pole) for pole in POLES]
    print("Lane 2 closed at ss with behavioural blocks, by pole")
    print()
    print(pole_table(lane, results))
    print()
    chosen = choose(results)
    if not chosen["failures"]:
        print(f"Block targets at the pole chosen, {ghz(chosen['pole'])} GHz at tt (least power of those that close)")
    else:
        print(f"No pole closes. Block targets at {ghz(chosen['pole'])} GHz at tt, the fewest failures "
              "and then the least power")
    print()
    print(target_table(lane, chosen))
    for result in results:
        for failure in result["failures"]:
            print(f"fails at {ghz(result['pole'])} GHz: {failure}")


def bound_row(lane, pole):
    """Eye widths of an ideal receiver at one pole, with and without lane 4."""
    blocks = behaviour.Blocks(pole=pole, ideal=True)
    receiver = lane.receiver(blocks)
    best = neighbour_gains(lane, receiver)
    gains = (best[1][0], best[3][0])
    found = behaviour.limits(lane.pulses, receiver)
    wp = blocks.scaled_pole(lane.corner)
    blocks, _ = widest_ctle(lane, blocks, gains, found, [wp], BOUND_ZEROS)
    responses = behaviour.responses(lane.pulses, lane.receiver(blocks), [gains[0]], [gains[1]], found)
    quiet = link.Responses(responses.rate, responses.step, responses.slicer.copy(), responses.adder,
                           responses.lf_gain, 0.0, 0.0, 0.0)
    quiet.slicer[:, :, :, 3] = 0.0
    row = {"gains": gains, "zero": blocks.ctle_zeros[1]}
    for name, table in (("with", responses), ("without", quiet)):
        response = table.combined((0, 0))
        row[f"pd_{name}"] = behaviour.peak_distortion_eye(response, lane.pulses.ui, lane.pulses.step)[1]
        for count in (SHORT_BITS, LONG_BITS):
            row[f"{count}_{name}"] = lane.long_eye(table, (0, 0), count).width_ui
    return row


def bound(lane):
    rc = lane.corner.rscale * lane.corner.cscale
    print("Eye width (UI) of an ideal receiver at ss: first-order filters, continuous VGA gains at the "
          "smallest residual, CTLE zeros at the pole and at the widest peak-distortion eye, output poles "
          "of 15 GHz, with lane 4 / without lane 4")
    print()
    print("| pole at tt (GHz) | at ss | VGA gains 1, 3 | second zero (GHz) | peak distortion | "
          f"{SHORT_BITS} bits | {LONG_BITS} bits |")
    print("|---|---|---|---|---|---|---|")
    for pole in BOUND_POLES:
        row = bound_row(lane, pole)
        print(f"| {ghz(pole)} | {ghz(pole / rc)} | {row['gains'][0]:.3f}, {row['gains'][1]:.3f} | "
              f"{ghz(row['zero'])} | {row['pd_with']:.3f} / {row['pd_without']:.3f} | "
              f"{row[f'{SHORT_BITS}_with']:.3f} / {row[f'{SHORT_BITS}_without']:.3f} | "
              f"{row[f'{LONG_BITS}_with']:.3f} / {row[f'{LONG_BITS}_without']:.3f} |")


def main():
    if len(sys.argv) > 2 or (len(sys.argv) == 2 and sys.argv[1] != "--bound"):
        sys.exit(__doc__)
    started = time.process_time()
    lane = Lane()
    if len(sys.argv) == 1:
        targets(lane)
        print()
    bound(lane)
    print()
    print(f"{time.process_time() - started:.0f} CPU seconds")


if __name__ == "__main__":
    main()
