#!/usr/bin/env python3
"""Choose the CTLE degeneration against lane 2's channel, the low-pass and the adder.

usage: tune_ctle.py [--corners tt ss] [--bits N]

Every pair of stage settings is simulated as a cascade, because stage 2's
degeneration moves its input load on stage 1. The other blocks are ideal, and
the canceller runs at the gains that null the crosstalk at low frequency.
"""

import argparse
import itertools
import os
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model import channel as board  # noqa: E402
from model import lane as lanemodel  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

UI = lanemodel.UI
STEP = 1e-12
TAP = 0.5
SDC_GAIN = 1.0
LPF_POLE = 2.5e9
ADDER_GAIN = 1.6
MAX_LATENCY = 24
SETTLE_BITS = 40
QUIET = 40e-9
BAND = 60e9
HEIGHT_KEPT = 0.8

class ClosedEye(MeasureError):
    pass


# grid: zero frequency and rdeg of each stage
STAGE1 = [(zero, rdeg) for zero in (1.2e9, 1.5e9, 1.9e9) for rdeg in (1.0e3, 1.5e3, 2.0e3)]
STAGE2 = [(zero, rdeg) for zero in (4.0e9, 5.0e9, 6.0e9) for rdeg in (0.5e3, 0.7e3, 0.9e3)]


def capacitance(zero, rdeg):
    return round(1 / (2 * np.pi * rdeg * zero) * 1e16) / 1e16


def corners(limits):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return {row["name"]: row for row in table["corner"]}


def lane_corner(row):
    params = row["params"]
    return lanemodel.Corner(row["name"], row["vdd"], params["rscale"], params["cscale"],
                            params["txswing"], params["txedge"], params["txres"], params["padcap"])


# ngspice runs

def deck(row, settings):
    params = row["params"]
    model = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "models", "ngspice",
                         f"7nm_{row['process'].upper()}.pm")
    lines = [f"ctle stage transfers at {row['name']}", f".include {model}", f".temp {row['temp']}",
             f".param vdd={row['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines += [f".include {os.path.join(ROOT, 'build', 'cells', 'ctle.spice')}",
              f".include {os.path.join(ROOT, 'spice', 'ctle2.sp')}",
              "vsup vdd 0 {vdd}", "vgnd vss 0 0", "vpd pd 0 0", "vcal cal 0 0",
              "iref vdd nbias 20u", "nref nbias nbias vss vss nmos_slvt l=20n nfin=1 m=2",
              "vcm cm 0 {vdd - 0.225 * rscale}", "vdif dif 0 dc 0 ac 1",
              "edp drvp cm dif 0 0.5", "edn drvn cm dif 0 -0.5",
              "rsp drvp inp {1k * rscale}", "rsn drvn inn {1k * rscale}"]
    for index, ((zero1, rdeg1), (zero2, rdeg2)) in enumerate(settings):
        lines += [f"x{index} inp inn op{index} on{index} nbias cal pd vdd vss ctle2 "
                  f"rdeg1={rdeg1:g} cdeg1={capacitance(zero1, rdeg1):g} "
                  f"rdeg2={rdeg2:g} cdeg2={capacitance(zero2, rdeg2):g}",
                  f"clp{index} op{index} vss 3f", f"cln{index} on{index} vss 3f"]
    lines += [".option sparse", ".control", f"ac dec 40 1e6 {BAND:g}"]
    probes = " ".join(f"v(x{index}.midp,x{index}.midn) v(op{index},on{index})"
                      for index in range(len(settings)))
    lines += [f"wrdata stages.txt v(inp,inn) {probes}", "echo tune_ctle_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_stages(path, count):
    """Stage transfers from a wrdata table, which repeats the frequency before the real
    and imaginary parts of every vector: freqs, stage 1 and stage 2 per setting."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    columns = 3 * (1 + 2 * count)
    if table.ndim != 2 or table.shape[1] != columns or table.shape[0] < 10:
        raise MeasureError(f"{path} is not a table of {columns} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    freqs = table[:, 0]
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    if not np.all(table[:, 0::3] == freqs[:, None]):
        raise MeasureError(f"{path}: the vectors are not on one frequency column")
    vin = table[:, 1] + 1j * table[:, 2]
    first, second = [], []
    for index in range(count):
        mid = table[:, 6 * index + 4] + 1j * table[:, 6 * index + 5]
        out = table[:, 6 * index + 7] + 1j * table[:, 6 * index + 8]
        first.append(mid / vin)
        second.append(out / mid)
    return freqs, first, second


def measure_stages(row, settings, osdi):
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, ".spiceinit"), "w") as handle:
            handle.write(f"set num_threads=1\nosdi {osdi}\n")
        with open(os.path.join(work, "run.sp"), "w") as handle:
            handle.write(deck(row, settings))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
        if result.returncode != 0 or "tune_ctle_done" not in result.stdout:
            raise MeasureError(f"ngspice did not finish at {row['name']}:\n{result.stdout[-2000:]}")
        return read_stages(os.path.join(work, "stages.txt"), len(settings))


# model of the path

def resample(freqs, measured_freqs, transfer):
    """Interpolated transfer, zero beyond the measured band."""
    result = (np.interp(freqs, measured_freqs, transfer.real)
              + 1j * np.interp(freqs, measured_freqs, transfer.imag))
    result[freqs > measured_freqs[-1]] = 0
    return result


def front_end(freqs, line, corner, driven=1):
    """One transmitter (lanes 0 to 3) to the adder output, per volt of open-circuit swing.

    Lane 2's pad passes the low-pass, and the pads of lanes 1 and 3 pass their
    high-pass paths at the gain k = 2 pi fp beta that cancels their crosstalk on
    lane 2, as trained VGAs would. For the victim this adds back the share of its
    energy that couples onto the neighbours."""
    pads = np.empty((len(freqs), 3), dtype=complex)
    live = freqs > 0
    pads[live] = line.far_end(freqs[live], source=corner.txres, load=50.0 * corner.rscale,
                              near_cap=corner.padcap, far_cap=corner.padcap)[:, :3, driven]
    pads[~live] = line.far_end(np.array([1e6]), source=corner.txres,
                               load=50.0 * corner.rscale)[0, :3, driven].real
    pole = LPF_POLE / (corner.rscale * corner.cscale)
    lowpass = 1 / (1 + 1j * freqs / pole)
    highpass = (1j * freqs / pole) * lowpass
    gains = [2 * np.pi * pole * line.fext_ps(1, aggressor) * 1e-12 for aggressor in (0, 2)]
    total = pads[:, 1] * lowpass + highpass * (gains[0] * pads[:, 0] + gains[1] * pads[:, 2])
    return total * TAP * SDC_GAIN * ADDER_GAIN


def source_spectrum(bits, corner):
    """Times, frequencies and spectrum of a bench transmitter's swing about its mid level,
    padded with quiet time so that the wrap-around of the FFT stays quiet."""
    duration = len(bits) * UI
    times, source = lanemodel.transmitter(bits, corner, STEP, duration)
    size = 1 << int(np.ceil(np.log2(len(times) + QUIET / STEP)))
    deviation = np.zeros(size)
    deviation[:len(times)] = source - (corner.vdd - corner.txswing)
    return times, np.fft.rfftfreq(size, STEP), np.fft.rfft(deviation)


def wave_of(spectrum, freqs, path_values, count):
    # the lines' exact response is not evaluated above the measured band
    band = freqs <= BAND
    full = np.zeros(len(freqs), dtype=complex)
    full[band] = spectrum[band] * path_values
    return np.fft.irfft(full, n=2 * (len(freqs) - 1))[:count]


def slicer_wave(path, bits, corner):
    """Slicer input for PRBS bits through a path given as a function of frequency."""
    times, freqs, spectrum = source_spectrum(bits, corner)
    return times, wave_of(spectrum, freqs, path(freqs[freqs <= BAND]), len(times))


def eye_figures(times, wave, bits, corner):
    """Height (V) and width (UI) of the victim's eye, counted after the settling bits."""
    count = len(bits) - SETTLE_BITS - MAX_LATENCY - 2
    start = corner.txedge / 2
    found = measure.eye(times, wave, bits, UI, start, SETTLE_BITS, count, MAX_LATENCY)
    if found.height <= 0:
        raise ClosedEye("the eye is closed or inverted")

    # The phase grid of one latency ends at a whole UI and closes an eye that straddles
    # it, which can only shorten the width. Measure again centred and keep the wider.
    start += found.phase - UI / 2
    centred = measure.eye(times, wave, bits, UI, start, SETTLE_BITS, count, MAX_LATENCY)
    return found.height, max(found.width_ui, centred.width_ui)


def choose(rows, corner="ss"):
    """Widest eye at the corner among rows whose height there is within 20% of the best height."""
    best_height = max(row[corner][0] for row in rows)
    if not best_height > 0:
        raise MeasureError(f"no setting opens the eye at {corner}")
    kept = [row for row in rows if row[corner][0] >= HEIGHT_KEPT * best_height]
    return max(kept, key=lambda row: row[corner][1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--bits", type=int, default=400)
    args = parser.parse_args()

    with open(os.path.join(ROOT, "signoff", "lane.toml"), "rb") as handle:
        osdi = os.path.expandvars(tomllib.load(handle)["spice"]["osdi"][0])
    table = corners(os.path.join(ROOT, "signoff", "lane.limits.toml"))
    line = board.fit_tan_delta(board.Channel.build())
    stimulus = lanemodel.stimulus(args.bits)
    victim = stimulus[1]
    settings = list(itertools.product(STAGE1, STAGE2))
    cases = ("victim", "lanes")

    results = {}
    for name in args.corners:
        row = table[name]
        corner = lane_corner(row)
        freqs, first, second = measure_stages(row, settings, osdi)

        # adder output spectra of the victim alone and of all four lanes
        adder = {}
        for driven, bits in enumerate(stimulus):
            times, grid, spectrum = source_spectrum(bits, corner)
            band = grid[grid <= BAND]
            part = spectrum[:len(band)] * front_end(band, line, corner, driven)
            adder["lanes"] = adder.get("lanes", 0) + part
            if driven == 1:
                adder["victim"] = part

        at8 = np.argmin(np.abs(freqs - 8e9))
        for index, setting in enumerate(settings):
            ctle = first[index] * second[index]
            equaliser = resample(band, freqs, ctle)
            entry = results.setdefault(setting, {"setting": setting})
            for case in cases:
                padded = np.zeros(len(grid), dtype=complex)
                padded[:len(band)] = adder[case]
                wave = wave_of(padded, grid, equaliser, len(times))
                try:
                    figures = eye_figures(times, wave, victim, corner)
                except ClosedEye:
                    figures = (0.0, 0.0)
                entry[f"{name}_{case}"] = figures
            entry[name] = entry[f"{name}_lanes"]
            entry[f"{name}_ctle"] = (20 * np.log10(abs(ctle[at8]) / abs(ctle[0])), abs(ctle[at8]))

    heading = "zero1_ghz rdeg1 cdeg1_ff zero2_ghz rdeg2 cdeg2_ff"
    for name in args.corners:
        heading += f" {name}_peaking_db {name}_gain_8g"
        for case in cases:
            heading += f" {name}_{case}_height_mv {name}_{case}_width_ui"
    print(heading)
    rows = list(results.values())
    for row in rows:
        (zero1, rdeg1), (zero2, rdeg2) = row["setting"]
        text = (f"{zero1 / 1e9:.1f} {rdeg1:g} {capacitance(zero1, rdeg1) * 1e15:.1f} "
                f"{zero2 / 1e9:.1f} {rdeg2:g} {capacitance(zero2, rdeg2) * 1e15:.1f}")
        for name in args.corners:
            text += " {:.2f} {:.2f}".format(*row[f"{name}_ctle"])
            for case in cases:
                height, width = row[f"{name}_{case}"]
                text += f" {height * 1e3:.1f} {width:.3f}"
        print(text)

    chosen = choose(rows, "ss" if "ss" in args.corners else args.corners[0])
    (zero1, rdeg1), (zero2, rdeg2) = chosen["setting"]
    print(f"chosen: rdeg1={rdeg1:g} cdeg1={capacitance(zero1, rdeg1) * 1e15:.1f}f "
          f"rdeg2={rdeg2:g} cdeg2={capacitance(zero2, rdeg2) * 1e15:.1f}f")
    for name in args.corners:
        peaking, gain = chosen[f"{name}_ctle"]
        text = f"{name}: peaking_db = {peaking:.2f}, gain_8g = {gain:.2f}"
        for case in cases:
            height, width = chosen[f"{name}_{case}"]
            text += f", {case}_height_mv = {height * 1e3:.1f}, {case}_width_ui = {width:.3f}"
        print(text)


if __name__ == "__main__":
    main()
