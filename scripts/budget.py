#!/usr/bin/env python3
"""Noise, jitter and power budget of lane 2 at 16 Gb/s from one signoff run folder.

usage: budget.py [RUNDIR]   (default build/signoff/lane/spec)

Each eye is judged by its worst-case Q, with the eye taken as a diamond of
height h and width w:

    slope    s = h / (w * UI / 2)
    jitter   sigma_t = rss(bench clock jitter of the model, clock buffer jitter)
    Q        = (h / 2 - s * sigma_t) / sigma_v
    rate     = erfc(Q / sqrt 2) / 2, for a bit that meets the inner eye

sigma_v is the model's noise at the slicer input. The rate is that of a bit
on the inner eye at the centre phase, not a mean over the patterns as in the
model's count of errors.
"""

import json
import math
import os
import re
import sys

CORNERS = ("tt", "ss", "ff")
RATE = 16e9
UI_PS = 1e12 / RATE


class BudgetError(Exception):
    pass


def read_figures(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise BudgetError(f"{path} is missing")
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not JSON: {error}")


def figure(figures, name, path):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{path} has no number {name} (found {value!r})")
    return float(value)


def printed(path, name):
    """The one value printed as 'name = number' in a bench log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise BudgetError(f"{path} is missing")
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BudgetError(f"{path} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError(f"{path} prints {name} = {found[0]}, not a number")
    if not math.isfinite(value):
        raise BudgetError(f"{path} prints {name} = {found[0]}")
    return value


def tail(q):
    return 0.5 * math.erfc(q / math.sqrt(2))


def eye_q(height_mv, width_ui, jitter_ps, noise_mv):
    if height_mv <= 0 or width_ui <= 0:
        return -math.inf
    slope = height_mv / (width_ui * UI_PS / 2)
    return (height_mv / 2 - slope * jitter_ps) / noise_mv


def corner_budget(run, corner):
    model_path = os.path.join(run, "model", corner, "figures.json")
    lane_path = os.path.join(run, "lane", corner, "figures.json")
    clock_path = os.path.join(run, "clkbuf", corner, "run.log")
    model = read_figures(model_path)
    lane = read_figures(lane_path)

    row = {
        "receiver_noise_mv": figure(model, "receiver_noise_mv", model_path),
        "slicer_noise_mv": figure(model, "slicer_noise_mv", model_path),
        "noise_mv": figure(model, "noise_mv", model_path),
        "bench_jitter_ps": figure(model, "jitter_ps", model_path),
        "clock_jitter_ps": printed(clock_path, "clkbuf_jitter_fs") / 1e3,
        "energy_pj": figure(lane, "energy_pj", lane_path),
        "errors": figure(model, "errors_16g", model_path),
        "bits": figure(model, "bits_16g", model_path),
    }
    if row["noise_mv"] <= 0 or row["bits"] <= 0:
        raise BudgetError(f"{model_path} gives no noise or no bits")
    row["jitter_ps"] = math.hypot(row["bench_jitter_ps"], row["clock_jitter_ps"])
    row["power_mw"] = row["energy_pj"] * 1e-12 * RATE * 1e3
    row["model_q"] = eye_q(figure(model, "long_eye_mv_16g", model_path),
                           figure(model, "long_width_ui_16g", model_path), row["jitter_ps"], row["noise_mv"])
    row["lane_q"] = eye_q(figure(lane, "eye_height_mv", lane_path),
                          figure(lane, "eye_width_ui", lane_path), row["jitter_ps"], row["noise_mv"])
    return row


def budget(run):
    return {corner: corner_budget(run, corner) for corner in CORNERS}


def worst_corner(rows):
    return min(rows, key=lambda corner: rows[corner]["model_q"])


def table(rows):
    lines = [
        "| | " + " | ".join(rows) + " |",
        "|---|" + "---:|" * len(rows),
    ]

    def line(label, values):
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    def numbers(label, key, form):
        line(label, [format(rows[corner][key], form) for corner in rows])

    numbers("receiver noise (mV rms)", "receiver_noise_mv", ".2f")
    numbers("slicer noise (mV rms)", "slicer_noise_mv", ".2f")
    numbers("noise at the slicer (mV rms)", "noise_mv", ".2f")
    numbers("bench clock jitter (ps rms)", "bench_jitter_ps", ".3f")
    numbers("clock buffer jitter (ps rms)", "clock_jitter_ps", ".3f")
    numbers("total jitter (ps rms)", "jitter_ps", ".3f")
    numbers("energy (pJ/bit)", "energy_pj", ".3f")
    numbers("power (mW)", "power_mw", ".2f")
    line("model errors", [f"{rows[corner]['errors']:.0f} in {rows[corner]['bits']:.0f}" for corner in rows])
    numbers("Q, model long eye", "model_q", ".2f")
    line("rate, model long eye", [f"{tail(rows[corner]['model_q']):.1e}" for corner in rows])
    numbers("Q, transistor eye", "lane_q", ".2f")
    line("rate, transistor eye", [f"{tail(rows[corner]['lane_q']):.1e}" for corner in rows])
    return "\n".join(lines)


def main():
    if len(sys.argv) > 2 or (len(sys.argv) == 2 and sys.argv[1].startswith("-")):
        sys.exit(__doc__)
    run = sys.argv[1] if len(sys.argv) == 2 else "build/signoff/lane/spec"
    try:
        rows = budget(run)
    except BudgetError as error:
        sys.exit(f"budget: {error}")
    print(table(rows))
    print()
    print(f"worst corner by the model's Q: {worst_corner(rows)}")


if __name__ == "__main__":
    main()
