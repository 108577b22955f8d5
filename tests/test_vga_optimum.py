import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import vga_optimum  # noqa: E402
from model import lane as lanemodel  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BETA = 30e-12
POLE = 2 * np.pi * 2.5e9


def corner():
    return lanemodel.Corner("tt", 0.7, 1.0, 1.0, 0.4, 15e-12, 50.0, 150e-15)


def ideal_canceller(optimum, sign=1.0):
    """Main path 1/(1 + s/wp); each VGA path code * g * (s/wp)/(1 + s/wp), with g chosen so that
    code `optimum` cancels crosstalk of -s BETA on a flat through path."""
    freqs = np.logspace(7, 11, 201)
    s = 2j * np.pi * freqs
    main = 1 / (1 + s / POLE)
    gain = sign * BETA * POLE / optimum
    paths = {lane: np.array([code * gain * (s / POLE) / (1 + s / POLE) for code in range(8)])
             for lane in (1, 3)}
    return freqs, main, paths


def ideal_channel(grid):
    transfer = np.zeros((len(grid), 4, 4), dtype=complex)
    s = 2j * np.pi * grid
    for line in range(4):
        transfer[:, line, line] = 0.5
    transfer[:, 1, 0] = -s * BETA * 0.5
    transfer[:, 1, 2] = -s * BETA * 0.5
    return transfer


class KnownAnswer(unittest.TestCase):
    def test_optimum_at_code_five(self):
        freqs, main, paths = ideal_canceller(5.0)
        figures = vga_optimum.analyse(freqs, main, paths, ideal_channel, corner())
        for lane in (1, 3):
            self.assertEqual(figures[f"n{lane}_best_code"], 5)
            self.assertAlmostEqual(figures[f"n{lane}_optimum_code"], 5.0, delta=0.05)
            self.assertLess(figures[f"n{lane}_residual_ratio"], 0.05)
            # one code away leaves a fifth of the crosstalk
            self.assertAlmostEqual(figures[f"n{lane}_residual_ratio_code4"], 0.2, delta=0.03)
            self.assertAlmostEqual(figures[f"n{lane}_residual_ratio_code0"], 1.0)

    def test_low_and_high_optimum(self):
        for optimum in (2.0, 6.0):
            freqs, main, paths = ideal_canceller(optimum)
            figures = vga_optimum.analyse(freqs, main, paths, ideal_channel, corner())
            self.assertEqual(figures["n1_best_code"], int(optimum))
            self.assertAlmostEqual(figures["n1_optimum_code"], optimum, delta=0.05)

    def test_half_coupling_moves_optimum(self):
        freqs, main, paths = ideal_canceller(5.0)
        doubled = {lane: 2 * value for lane, value in paths.items()}
        figures = vga_optimum.analyse(freqs, main, doubled, ideal_channel, corner())
        self.assertAlmostEqual(figures["n1_optimum_code"], 2.5, delta=0.05)

    def test_wrong_sign_never_cancels(self):
        freqs, main, paths = ideal_canceller(5.0, sign=-1.0)
        figures = vga_optimum.analyse(freqs, main, paths, ideal_channel, corner())
        self.assertGreater(figures["n1_residual_ratio_code1"], 1.0)
        self.assertAlmostEqual(figures["n1_optimum_code"], 0.0, delta=0.01)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_all(self):
        freqs = np.logspace(7, 11, 41)
        for name in ["main_code0"] + [f"lane{lane}_code{code}" for lane in (1, 3) for code in range(8)]:
            np.savetxt(os.path.join(self.folder, name + ".txt"),
                       np.column_stack([freqs, np.ones_like(freqs), np.zeros_like(freqs)]))

    def test_complete_folder_reads(self):
        self.write_all()
        freqs, main, paths = vga_optimum.read_canceller(self.folder)
        self.assertEqual(paths[3].shape, (8, len(freqs)))

    def test_missing_file_fails(self):
        self.write_all()
        os.remove(os.path.join(self.folder, "lane3_code6.txt"))
        with self.assertRaises(vga_optimum.InputError):
            vga_optimum.read_canceller(self.folder)

    def test_garbled_file_fails(self):
        self.write_all()
        shutil.copy(os.path.join(CASES, "garbled_transfer.txt"), os.path.join(self.folder, "lane1_code2.txt"))
        with self.assertRaises(vga_optimum.InputError):
            vga_optimum.read_canceller(self.folder)

    def test_other_grid_fails(self):
        self.write_all()
        freqs = np.logspace(7, 10, 41)
        np.savetxt(os.path.join(self.folder, "lane1_code3.txt"),
                   np.column_stack([freqs, np.ones_like(freqs), np.zeros_like(freqs)]))
        with self.assertRaises(vga_optimum.InputError):
            vga_optimum.read_canceller(self.folder)


if __name__ == "__main__":
    unittest.main()
