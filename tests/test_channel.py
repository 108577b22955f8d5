import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import channel as board  # noqa: E402

# largest deviation of the ladder's far-end pulses from the exact response, as a
# share of the through pulse's peak; the ladder's worst point is the through
# pulse's rising edge, which it reaches about 1.5 ps early
PULSE_TOLERANCE = 0.08

UI = 62.5e-12
EDGE = 15e-12
START = 100e-12
STEP = 0.5e-12


def band(freqs):
    """Common band limit of both responses: flat to 25 GHz, raised cosine to 40 GHz."""
    return np.where(freqs < 25e9, 1.0,
                    np.where(freqs < 40e9, 0.5 * (1 + np.cos(np.pi * (freqs - 25e9) / 15e9)), 0.0))


def pulse_deck(ladder_path, out_path):
    rise = START + EDGE
    fall = START + EDGE + UI - EDGE
    return f"""ladder pulse
.include {ladder_path}
vs src 0 pwl(0 0 {START} 0 {rise} 1 {fall} 1 {fall + EDGE} 0)
rs src n2 50
rn1 n1 0 50
rn3 n3 0 50
rn4 n4 0 50
rf1 f1 0 50
rf2 f2 0 50
rf3 f3 0 50
rf4 f4 0 50
x1 n1 n2 n3 n4 f1 f2 f3 f4 channel
.control
set num_threads=1
tran {STEP} 2.4n 0 {STEP / 2}
linearize v(f1) v(f2) v(f3) v(f4)
wrdata {out_path} v(f1) v(f2) v(f3) v(f4)
.endc
.end
"""


class ChannelTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.line = board.fit_tan_delta(board.Channel.build())
        cls.ladder = board.Ladder.synthesise(cls.line)

    def test_loss_is_fitted(self):
        self.assertAlmostEqual(self.line.loss_db(), board.LOSS_TARGET_DB, delta=board.LOSS_TOLERANCE_DB)

    def test_width_gives_fifty_ohm(self):
        self.assertAlmostEqual(board.line_impedance(self.line.section), 50.0, delta=0.1)

    def test_far_end_coupling_is_inverted_and_falls_with_spacing(self):
        near = self.line.fext_ps(1, 0)
        far = self.line.fext_ps(1, 2)
        self.assertGreater(near, 20)
        self.assertGreater(far, 0.3 * near)
        self.assertLess(far, 0.7 * near)

    def test_ladder_pulse_matches_exact_response(self):
        with tempfile.TemporaryDirectory() as work:
            ladder_path = os.path.join(work, "channel.sp")
            with open(ladder_path, "w") as handle:
                handle.write(self.ladder.spice())
            out_path = os.path.join(work, "pulse.txt")
            deck = os.path.join(work, "pulse.sp")
            with open(deck, "w") as handle:
                handle.write(pulse_deck(ladder_path, out_path))
            result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=work)
            self.assertEqual(result.returncode, 0, result.stderr[-2000:])
            data = np.loadtxt(out_path)
        times = data[:, 0]
        ladder = data[:, [1, 3, 5, 7]]
        self.assertGreater(times[-1], 2.39e-9, "ngspice stopped short")

        count = 2 ** 14
        freqs = np.fft.rfftfreq(count, STEP)
        spectrum = UI * np.sinc(freqs * UI) * np.sinc(freqs * EDGE) * np.exp(-2j * np.pi * freqs * (START + EDGE / 2 + UI / 2))
        window = band(freqs)
        exact_h = np.zeros((len(freqs), 4, 4), dtype=complex)
        live = (freqs > 0) & (window > 0)
        exact_h[live] = self.line.far_end(freqs[live])
        grid = np.arange(count) * STEP
        peak = None
        errors = []
        for sensed in (1, 0, 2, 3):
            exact = np.fft.irfft(exact_h[:, sensed, 1] * spectrum * window, n=count) / STEP
            simulated = np.interp(grid, times, ladder[:, sensed], right=0.0)
            simulated = np.fft.irfft(np.fft.rfft(simulated) * window, n=count)
            if peak is None:
                peak = exact.max()
            errors.append(np.abs(simulated - exact)[grid < 2.3e-9].max() / peak)
        print("ladder pulse error, lines 2 1 3 4 (share of through peak):",
              " ".join(f"{error:.3f}" for error in errors))
        for sensed, error in zip((2, 1, 3, 4), errors):
            with self.subTest(line=sensed):
                self.assertLess(error, PULSE_TOLERANCE)


if __name__ == "__main__":
    unittest.main()
