import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import tune_ctle  # noqa: E402
from model import lane as lanemodel  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")
CORNER = lanemodel.Corner("tt", 0.7, 1.0, 1.0, 0.4, 15e-12, 50.0, 150e-15)


def flat(gain, delay=0.0):
    return lambda freqs: gain * np.exp(-2j * np.pi * freqs * delay)


class EyeTest(unittest.TestCase):

    def setUp(self):
        self.bits = measure.prbs(7, 200)

    def test_flat_path_gives_full_swing_and_open_width(self):
        times, wave = tune_ctle.slicer_wave(flat(2.0), self.bits, CORNER)
        height, width = tune_ctle.eye_figures(times, wave, self.bits, CORNER)
        self.assertAlmostEqual(height, 1.6, delta=0.02)
        self.assertGreater(width, 0.97)

    def test_width_does_not_depend_on_delay(self):
        # 300 ps puts the eye centre across the end of the phase grid
        pole = lambda f: 1 / (1 + 1j * f / 5e9)
        figures = []
        for delay in (0.0, 300e-12):
            times, wave = tune_ctle.slicer_wave(lambda f: pole(f) * flat(1.0, delay)(f), self.bits, CORNER)
            figures.append(tune_ctle.eye_figures(times, wave, self.bits, CORNER))
        # a 5 GHz pole smears the crossings over about 8% of the UI
        self.assertGreater(figures[0][1], 0.85)
        self.assertLess(figures[0][1], 0.95)
        self.assertAlmostEqual(figures[0][0], figures[1][0], delta=0.005)
        self.assertAlmostEqual(figures[0][1], figures[1][1], delta=0.01)

    def test_half_gain_halves_height(self):
        times, wave = tune_ctle.slicer_wave(flat(1.0), self.bits, CORNER)
        height, _ = tune_ctle.eye_figures(times, wave, self.bits, CORNER)
        self.assertAlmostEqual(height, 0.8, delta=0.01)

    def test_inverted_path_fails(self):
        times, wave = tune_ctle.slicer_wave(flat(-2.0), self.bits, CORNER)
        with self.assertRaises(tune_ctle.ClosedEye):
            tune_ctle.eye_figures(times, wave, self.bits, CORNER)

    def test_short_waveform_fails_as_garbled(self):
        times, wave = tune_ctle.slicer_wave(flat(1.0), self.bits, CORNER)
        with self.assertRaises(MeasureError) as caught:
            tune_ctle.eye_figures(times[:500], wave[:500], self.bits, CORNER)
        self.assertNotIsInstance(caught.exception, tune_ctle.ClosedEye)

    def test_single_pole_narrows_eye(self):
        times, wave = tune_ctle.slicer_wave(lambda f: 1 / (1 + 1j * f / 3e9), self.bits, CORNER)
        height, width = tune_ctle.eye_figures(times, wave, self.bits, CORNER)
        self.assertLess(height, 0.75)
        self.assertLess(width, 0.7)


class StagesTest(unittest.TestCase):

    def test_known_table(self):
        freqs, first, second = tune_ctle.read_stages(os.path.join(CASES, "ctle_stages.txt"), 1)
        self.assertEqual(len(freqs), 10)
        self.assertTrue(np.allclose(first[0], 2.0))
        self.assertTrue(np.allclose(second[0], -0.5 + 1j))

    def test_garbled_tables_fail(self):
        for name in ("ctle_stages_nan.txt", "ctle_stages_short.txt", "ctle_stages_order.txt",
                     "ctle_stages_shifted.txt", "missing.txt"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                tune_ctle.read_stages(os.path.join(CASES, name), 1)

    def test_wrong_setting_count_fails(self):
        with self.assertRaises(MeasureError):
            tune_ctle.read_stages(os.path.join(CASES, "ctle_stages.txt"), 2)

    def test_zero_capacitance(self):
        self.assertAlmostEqual(tune_ctle.capacitance(1.5e9, 3e3), 35.4e-15, delta=0.1e-15)


class ChooseTest(unittest.TestCase):

    def test_widest_eye_that_keeps_height_in_both_orders(self):
        tall = {"setting": "tall", "ss": (0.100, 0.30)}
        kept = {"setting": "kept", "ss": (0.095, 0.35)}
        low = {"setting": "low", "ss": (0.050, 0.50)}
        for rows in ([tall, kept, low], [low, kept, tall]):
            self.assertEqual(tune_ctle.choose(rows)["setting"], "kept")

    def test_no_open_eye_fails(self):
        rows = [{"setting": "a", "ss": (0.0, 0.0)}, {"setting": "b", "ss": (0.0, 0.0)}]
        with self.assertRaises(MeasureError):
            tune_ctle.choose(rows)

    def test_taller_wins_when_other_falls_short(self):
        tall = {"setting": "tall", "ss": (0.100, 0.30)}
        short = {"setting": "short", "ss": (0.075, 0.40)}
        for rows in ([tall, short], [short, tall]):
            self.assertEqual(tune_ctle.choose(rows)["setting"], "tall")


if __name__ == "__main__":
    unittest.main()
