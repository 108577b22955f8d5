#!/usr/bin/env python3
"""Residual crosstalk at the adder output against VGA code, for each neighbour.

usage: vga_optimum.py [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, where benches/xtc_residual.sp writes the
canceller's transfers at the corner that the SIGNOFF_* variables name.
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import channel as board  # noqa: E402
from model import lane as lanemodel  # noqa: E402
from model.measure import prbs  # noqa: E402

CODES = range(8)
NEIGHBOURS = {1: 0, 3: 2}
VICTIM = 1
ORDERS = {1: 9, 3: 11}
SAMPLES_PER_UI = 16
# the tap sits halfway between pad and vdd, and the SDC ahead of the canceller is taken at gain 1
TAP = 0.5
SDC_GAIN = 1.0
MIN_ROWS = 20


class InputError(ValueError):
    pass


def read_transfer(path):
    """Frequencies and complex transfer from a wrdata file of one AC vector."""
    if not os.path.exists(path):
        raise InputError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: {error}") from error
    if data.shape[0] < MIN_ROWS or data.shape[1] != 3:
        raise InputError(f"{path}: expected at least {MIN_ROWS} rows of frequency, real and imaginary part")
    freqs = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise InputError(f"{path}: frequencies must be positive and increasing, values finite")
    return freqs, data[:, 1] + 1j * data[:, 2]


def read_canceller(folder):
    """Main path M(f) and the VGA paths V[lane][code](f) on one frequency grid."""
    freqs, main = read_transfer(os.path.join(folder, "main_code0.txt"))
    paths = {}
    for lane in NEIGHBOURS:
        paths[lane] = []
        for code in CODES:
            grid, transfer = read_transfer(os.path.join(folder, f"lane{lane}_code{code}.txt"))
            if len(grid) != len(freqs) or not np.allclose(grid, freqs, rtol=1e-9):
                raise InputError(f"lane{lane}_code{code}.txt is on another frequency grid")
            paths[lane].append(transfer)
        paths[lane] = np.array(paths[lane])
    return freqs, main, paths


def resample(freqs, values, grid):
    """Complex transfer on the FFT grid; zero above the measured band."""
    result = np.interp(grid, freqs, values.real) + 1j * np.interp(grid, freqs, values.imag)
    result[grid > freqs[-1]] = 0
    return result


def aggressor_spectrum(order, corner):
    """One period of a PRBS from a bench transmitter, as an open-circuit deviation from
    its mid level, with each edge txedge long. Returns the FFT grid, spectrum and length."""
    bits = prbs(order, (1 << order) - 1)
    step = lanemodel.UI / SAMPLES_PER_UI
    count = len(bits) * SAMPLES_PER_UI
    times = np.arange(count) * step
    index = np.arange(count) // SAMPLES_PER_UI
    levels = np.where(bits > 0, corner.txswing, -corner.txswing)
    previous = np.roll(levels, 1)
    fraction = np.clip((times - index * lanemodel.UI) / corner.txedge, 0, 1)
    deviation = previous[index] + (levels[index] - previous[index]) * fraction
    return np.fft.rfftfreq(count, step), np.fft.rfft(deviation), count


def residual_spans(through, crosstalk, main, vga, spectrum, count):
    """Peak-to-peak adder output for each VGA transfer in vga (codes, f):
    Y = TAP * SDC_GAIN * X * (crosstalk * M + through * V)."""
    spans = []
    for transfer in vga:
        output = TAP * SDC_GAIN * spectrum * (crosstalk * main + through * transfer)
        wave = np.fft.irfft(output, n=count)
        spans.append(np.ptp(wave))
    return np.array(spans)


def continuous_optimum(through, crosstalk, main, vga, spectrum, count, resolution=0.01):
    """Optimum of a code taken as continuous: V(c) = A + c B, fitted to the measured codes."""
    codes = np.arange(vga.shape[0], dtype=float)
    design = np.vstack([np.ones_like(codes), codes]).T
    solution, *_ = np.linalg.lstsq(design, vga, rcond=None)
    offset, slope = solution
    trial = np.arange(0, codes[-1] + resolution / 2, resolution)
    spans = residual_spans(through, crosstalk, main, offset + trial[:, None] * slope, spectrum, count)
    best = int(np.argmin(spans))
    return trial[best], spans[best]


def analyse(freqs, main, paths, channel_transfer, corner):
    """Residual ratio against code, best code, continuous optimum and rounding cost per neighbour."""
    figures = {}
    for lane, index in NEIGHBOURS.items():
        grid, spectrum, count = aggressor_spectrum(ORDERS[lane], corner)
        channel = channel_transfer(grid)
        through = channel[:, index, index]
        crosstalk = channel[:, VICTIM, index]
        main_grid = resample(freqs, main, grid)
        vga = np.array([resample(freqs, transfer, grid) for transfer in paths[lane]])
        spans = residual_spans(through, crosstalk, main_grid, vga, spectrum, count)
        if spans[0] <= 0:
            raise InputError(f"lane {lane}: no residual with the VGA off")
        ratios = spans / spans[0]
        best = 1 + int(np.argmin(ratios[1:]))
        optimum, span = continuous_optimum(through, crosstalk, main_grid, vga, spectrum, count)
        for code in CODES:
            figures[f"n{lane}_residual_ratio_code{code}"] = ratios[code]
        figures[f"n{lane}_best_code"] = best
        figures[f"n{lane}_residual_ratio"] = ratios[best]
        figures[f"n{lane}_optimum_code"] = optimum
        figures[f"n{lane}_rounding_cost"] = ratios[best] - span / spans[0]
    return figures


def channel_for(corner):
    line = board.fit_tan_delta(board.Channel.build())

    def transfer(grid):
        result = np.zeros((len(grid), 4, 4), dtype=complex)
        live = grid > 0
        result[live] = line.far_end(grid[live], source=corner.txres, load=50.0 * corner.rscale,
                                    near_cap=corner.padcap, far_cap=corner.padcap)
        result[~live] = line.far_end(np.array([1e6]), source=corner.txres,
                                     load=50.0 * corner.rscale)[0].real
        return result
    return transfer


def main():
    if len(sys.argv) > 2:
        sys.exit(__doc__)
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("vga_optimum: no folder given and SIGNOFF_DIR is not set")
    try:
        corner = lanemodel.Corner.from_environment(os.environ)
        freqs, main_path, paths = read_canceller(folder)
        figures = analyse(freqs, main_path, paths, channel_for(corner), corner)
    except (InputError, KeyError) as error:
        sys.exit(f"vga_optimum: {error}")
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")


if __name__ == "__main__":
    main()
