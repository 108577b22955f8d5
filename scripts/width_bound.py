#!/usr/bin/env python3
"""Widest eye of lane 2 at ss over the lane run's long window with behavioural blocks
(model/behaviour.py, as scripts/targets.py sets them) and with an ideal receiver.

usage: width_bound.py

The window is that of benches/lane.py's width scan. The behavioural receiver takes the
canceller pole at 2.5 GHz at tt, VGA units that put each neighbour's best gain at code
5.5, limits at 10% compression and a CTLE of two zeros and two 15 GHz poles; its codes
and both zeros are scanned. The ideal receiver takes each pole, the first zero on the
pole (as the bound of scripts/targets.py does) or at 1.35 GHz and the second from a grid,
and VGA gains on a grid about those of the smallest residual.
"""

import os
import sys
import time
from dataclasses import replace

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import targets  # noqa: E402
from model import behaviour  # noqa: E402
from model import link  # noqa: E402
from model import measure  # noqa: E402
from lane import FIRST_COUNTED, MAX_LATENCY, WIDTH_BITS, WIDTH_LIMIT, eye_count, widest  # noqa: E402

PLANNED_POLE = 2.5e9
FIRST_ZEROS = np.array([1.0, 1.35, 1.7, 2.0, 2.5]) * 1e9
SECOND_ZEROS = np.array([3.0, 4.0, 5.0, 6.0, 8.0, 12.0]) * 1e9
# the ideal receiver's first zero, on the pole or here; its VGA gains over those of the
# smallest residual, lane 1's and lane 3's, then a finer grid about the widest
IDEAL_FIRST_ZERO = 1.35e9
GAIN_STEPS = {1: np.round(np.arange(0.8, 2.01, 0.1), 2), 3: np.round(np.arange(0.7, 1.51, 0.1), 2)}
FINE_STEPS = np.arange(-0.04, 0.041, 0.02)


class Window:
    """Slicer waveforms of the behavioural receiver over the long window: the part with
    both VGAs off and the part that a gain of one on each neighbour's VGA adds."""

    def __init__(self, lane, blocks, found):
        receiver = lane.receiver(blocks)
        self.lane = lane
        self.parts = []
        for gains in ((0.0, 0.0), (1.0, 0.0), (0.0, 1.0)):
            response = behaviour.slicer_response(lane.pulses, receiver, gains, found)
            self.parts.append(sum(
                link._convolve(2.0 * np.asarray(bits, dtype=float) - 1.0, response[index], link.OVERSAMPLE)
                for index, bits in enumerate(lane.bits)))
        self.parts[1] = self.parts[1] - self.parts[0]
        self.parts[2] = self.parts[2] - self.parts[0]
        self.times = np.arange(len(self.parts[0])) * lane.pulses.step

    def eye(self, gains):
        wave = self.parts[0] + gains[0] * self.parts[1] + gains[1] * self.parts[2]
        count = eye_count(len(self.lane.bits[1]))
        return measure.eye(self.times, wave, self.lane.bits[1], self.lane.pulses.ui, self.lane.corner.txedge / 2,
                           FIRST_COUNTED, count, MAX_LATENCY)


def planned(lane):
    """The behavioural receiver at the planned pole: units, codes' residuals, and the eye at
    every pair of codes and CTLE zeros."""
    blocks = behaviour.Blocks(pole=PLANNED_POLE)
    best = targets.neighbour_gains(lane, lane.receiver(blocks))
    units = {neighbour: best[neighbour][0] / targets.MID_CODE for neighbour in (1, 3)}
    residuals = {neighbour: [behaviour.residual(best[neighbour][2], best[neighbour][3], code * units[neighbour])
                             for code in range(8)] for neighbour in (1, 3)}
    blocks = replace(blocks, unit1=units[1], unit3=units[3])
    swings = behaviour.limits(lane.pulses, lane.receiver(blocks))
    blocks = replace(blocks, sdc_limit=swings.sdc_swing / behaviour.TANH_TENTH,
                     adder_limit=swings.adder_swing / behaviour.TANH_TENTH)
    found = behaviour.limits(lane.pulses, lane.receiver(blocks))
    eyes = {}
    for first in FIRST_ZEROS:
        for second in SECOND_ZEROS:
            window = Window(lane, replace(blocks, ctle_zeros=(first, second)), found)
            for code1 in range(8):
                for code3 in range(8):
                    eyes[(first, second, code1, code3)] = window.eye((code1 * units[1], code3 * units[3]))
    return {"blocks": blocks, "units": units, "residuals": residuals, "eyes": eyes}


def ideal(lane, pole):
    """The ideal receiver at one pole: the eye at the gains of the smallest residual with the
    zeros of the widest eye there, and the widest eye over the gain grid and zeros, refined
    about the widest gains. Fails when the widest gains lie on the grid's edge."""
    blocks = behaviour.Blocks(pole=pole, ideal=True)
    receiver = lane.receiver(blocks)
    best = targets.neighbour_gains(lane, receiver)
    optimum = (best[1][0], best[3][0])
    found = behaviour.limits(lane.pulses, receiver)
    firsts = (blocks.scaled_pole(lane.corner), IDEAL_FIRST_ZERO)
    windows = {(first, second): Window(lane, replace(blocks, ctle_zeros=(first, second)), found)
               for first in firsts for second in SECOND_ZEROS}
    at_optimum = {zeros: window.eye(optimum) for zeros, window in windows.items()}
    eyes = {}
    for zeros, window in windows.items():
        for step1 in GAIN_STEPS[1]:
            for step3 in GAIN_STEPS[3]:
                eyes[(zeros, step1, step3)] = window.eye((step1 * optimum[0], step3 * optimum[1]))
    zeros, step1, step3 = widest(eyes)
    for step, grid in ((step1, GAIN_STEPS[1]), (step3, GAIN_STEPS[3])):
        if step in (grid[0], grid[-1]):
            raise measure.MeasureError(f"at the pole {pole / 1e9:g} GHz the widest gains lie on the grid's edge")
    for fine1 in FINE_STEPS:
        for fine3 in FINE_STEPS:
            key = (zeros, step1 + fine1, step3 + fine3)
            eyes[key] = windows[zeros].eye((key[1] * optimum[0], key[2] * optimum[1]))
    chosen = widest(eyes)
    gains = (chosen[1] * optimum[0], chosen[2] * optimum[1])
    residuals = (behaviour.residual(best[1][2], best[1][3], gains[0]),
                 behaviour.residual(best[3][2], best[3][3], gains[1]))
    return {"optimum": optimum, "optimum_residuals": (best[1][1], best[3][1]), "at_optimum": at_optimum,
            "chosen": chosen, "eye": eyes[chosen], "gains": gains, "residuals": residuals}


def ghz(value):
    return f"{value / 1e9:.2f}"


def planned_report(lane, result):
    eyes = result["eyes"]
    count = next(iter(eyes.values())).count
    lines = [f"Behavioural receiver at ss, pole {ghz(PLANNED_POLE)} GHz at tt "
             f"({ghz(result['blocks'].scaled_pole(lane.corner))} at ss), eye over bits {FIRST_COUNTED} to "
             f"{FIRST_COUNTED + count - 1} of {WIDTH_BITS}", "",
             f"VGA units {result['units'][1]:.3f} (lane 1) and {result['units'][3]:.3f} (lane 3)",
             "| code | " + " | ".join(str(code) for code in range(8)) + " |",
             "|---|" + "---|" * 8]
    for neighbour in (1, 3):
        lines.append(f"| residual lane {neighbour} | "
                     + " | ".join(f"{value:.3f}" for value in result["residuals"][neighbour]) + " |")
    lines += ["", "widest eye over the codes at each pair of CTLE zeros (UI, mV, codes)", "",
              "| first zero (GHz) | " + " | ".join(ghz(second) for second in SECOND_ZEROS) + " |",
              "|---|" + "---|" * len(SECOND_ZEROS)]
    for first in FIRST_ZEROS:
        cells = []
        for second in SECOND_ZEROS:
            own = {key: eye for key, eye in eyes.items() if key[:2] == (first, second)}
            key = widest(own)
            cells.append(f"{own[key].width_ui:.3f}, {own[key].height * 1e3:.0f}, {key[2]}/{key[3]}")
        lines.append(f"| {ghz(first)} | " + " | ".join(cells) + " |")
    key = widest(eyes)
    eye = eyes[key]
    residual = (result["residuals"][1][key[2]], result["residuals"][3][key[3]])
    lines += ["", f"widest: zeros {ghz(key[0])} and {ghz(key[1])} GHz, codes {key[2]}, {key[3]}, "
              f"{eye.width_ui:.3f} UI, {eye.height * 1e3:.1f} mV, residual {residual[0]:.3f} / {residual[1]:.3f}"]
    closing = {key: eye for key, eye in eyes.items()
               if max(result["residuals"][1][key[2]], result["residuals"][3][key[3]]) <= targets.RESIDUAL_LIMIT}
    if closing:
        key = widest(closing)
        eye = closing[key]
        lines.append(f"widest with both residuals at most {targets.RESIDUAL_LIMIT}: zeros {ghz(key[0])} and "
                     f"{ghz(key[1])} GHz, codes {key[2]}, {key[3]}, {eye.width_ui:.3f} UI, "
                     f"{eye.height * 1e3:.1f} mV")
    lines.append(f"code pairs and zeros at or above {WIDTH_LIMIT} UI: "
                 f"{sum(eye.width_ui >= WIDTH_LIMIT for eye in eyes.values())} of {len(eyes)}")
    return lines


def bound_report(lane, rows):
    rc = lane.corner.rscale * lane.corner.cscale
    lines = ["Ideal receiver at ss on the same window: first-order filters, the first CTLE zero on the pole or at "
             f"{ghz(IDEAL_FIRST_ZERO)} GHz, output poles of 15 GHz, continuous VGA gains", "",
             "| pole at tt (GHz) | at ss | gains at the smallest residual | residual | width there (UI) | "
             "widest (UI, mV) | zeros (GHz) | gains over those of the smallest residual | residual there |",
             "|---|---|---|---|---|---|---|---|---|"]
    for pole, row in rows:
        there = widest(row["at_optimum"])
        zeros = row["chosen"][0]
        lines.append(
            f"| {ghz(pole)} | {ghz(pole / rc)} | {row['optimum'][0]:.3f}, {row['optimum'][1]:.3f} | "
            f"{row['optimum_residuals'][0]:.3f} / {row['optimum_residuals'][1]:.3f} | "
            f"{row['at_optimum'][there].width_ui:.3f} | {row['eye'].width_ui:.3f}, {row['eye'].height * 1e3:.0f} | "
            f"{ghz(zeros[0])}, {ghz(zeros[1])} | {row['chosen'][1]:.2f}, {row['chosen'][2]:.2f} | "
            f"{row['residuals'][0]:.3f} / {row['residuals'][1]:.3f} |")
    return lines


def main():
    if len(sys.argv) != 1:
        sys.exit(__doc__)
    started = time.process_time()
    lane = targets.Lane(WIDTH_BITS)
    lines = planned_report(lane, planned(lane))
    lines += [""] + bound_report(lane, [(pole, ideal(lane, pole)) for pole in targets.BOUND_POLES])
    lines += ["", f"{time.process_time() - started:.0f} CPU seconds"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
