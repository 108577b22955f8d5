import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import measure  # noqa: E402

UI = 62.5e-12
STEP = 0.5e-12


def nrz(levels, edge=10e-12, start=100e-12, jitter=0.0):
    """Waveform holding levels[k] through bit k, with linear edges centred on the
    boundaries, every other boundary moved early and the rest late by jitter."""
    levels = np.asarray(levels, dtype=float)
    corners_t = [0.0]
    corners_v = [levels[0]]
    for index in range(1, len(levels)):
        boundary = start + index * UI + (jitter if index % 2 else -jitter)
        corners_t += [boundary - edge / 2, boundary + edge / 2]
        corners_v += [levels[index - 1], levels[index]]
    times = np.arange(0, start + (len(levels) + 4) * UI, STEP)
    corners_t.append(times[-1])
    corners_v.append(levels[-1])
    return times, np.interp(times, corners_t, corners_v)


def levels(bits, amplitude):
    return np.where(np.asarray(bits) == 1, amplitude, -amplitude)


class PrbsTest(unittest.TestCase):

    def test_prbs7_period_and_balance(self):
        bits = measure.prbs(7, 254)
        self.assertTrue(np.array_equal(bits[:127], bits[127:]))
        self.assertEqual(int(bits[:127].sum()), 64)

    def test_prbs15_is_not_periodic_in_short_runs(self):
        bits = measure.prbs(15, 600)
        self.assertFalse(np.array_equal(bits[:127], bits[127:254]))

    def test_zero_state_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.prbs(7, 10, state=0)


class AlignTest(unittest.TestCase):

    def test_known_latency_and_errors(self):
        sent = measure.prbs(7, 300)
        received = np.concatenate([np.zeros(13, dtype=np.int8), sent])
        received[13 + 50] ^= 1
        received[13 + 200] ^= 1
        found = measure.align(received, sent, 40)
        self.assertEqual(found.latency, 13)
        self.assertEqual(found.errors, 2)

    def test_inverted_stream_has_no_alignment(self):
        sent = measure.prbs(7, 300)
        with self.assertRaises(measure.MeasureError):
            measure.align(1 - sent, sent, 20)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.align([0, 1, 2], [0, 1, 1], 2)
        with self.assertRaises(measure.MeasureError):
            measure.align([], [0, 1], 2)


class EyeTest(unittest.TestCase):

    def setUp(self):
        self.bits = measure.prbs(7, 140)

    def test_clean_nrz_height_and_width(self):
        times, values = nrz(levels(self.bits, 0.1), jitter=5e-12)
        found = measure.eye(times, values, self.bits, UI, 100e-12, 5, 120, 3)
        self.assertAlmostEqual(found.height, 0.2, delta=0.002)
        self.assertEqual(found.latency, 0)
        # crossings spread over 10 ps close that much of the UI
        self.assertAlmostEqual(found.width_ui, 1 - 10e-12 / UI, delta=1.5 / 64)

    def test_width_between_grid_points(self):
        # each bit holds +-(cos(2 pi x) - cos(pi w)) about its centre x = 0, so the eye is
        # open exactly while |x| < w / 2; both widths lie between steps of the 1/64 grid
        for width in (0.3547, 0.6211):
            with self.subTest(width=width):
                times = np.arange(0, 100e-12 + 150 * UI, STEP)
                index = np.clip(np.floor((times - 100e-12) / UI).astype(int), 0, len(self.bits) - 1)
                offset = (times - 100e-12) / UI - index - 0.5
                shape = np.cos(2 * np.pi * offset) - np.cos(np.pi * width)
                values = np.where(self.bits[index] == 1, shape, -shape)
                found = measure.eye(times, values, self.bits, UI, 100e-12, 5, 120, 2)
                self.assertAlmostEqual(found.width_ui, width, delta=0.002)
                self.assertAlmostEqual(found.height, 2 * (1 - np.cos(np.pi * width)), delta=0.01)

    def test_width_of_an_eye_centred_on_the_ui_edge(self):
        # the same eye read from a start half a UI later has its centre at phase zero
        width = 0.3547
        times = np.arange(0, 100e-12 + 150 * UI, STEP)
        index = np.clip(np.floor((times - 100e-12) / UI).astype(int), 0, len(self.bits) - 1)
        offset = (times - 100e-12) / UI - index - 0.5
        shape = np.cos(2 * np.pi * offset) - np.cos(np.pi * width)
        values = np.where(self.bits[index] == 1, shape, -shape)
        for start in (100e-12 + UI / 2, 100e-12 + UI / 2 - 0.01 * UI, 100e-12 + UI / 2 + 0.01 * UI):
            with self.subTest(start=start):
                found = measure.eye(times, values, self.bits, UI, start, 5, 120, 2)
                self.assertAlmostEqual(found.width_ui, width, delta=0.002)

    def test_open_width_on_a_straight_grid(self):
        row = np.array([-1.0, 1.0, 3.0, 1.0, -3.0, -1.0, 2.0, 2.0])
        self.assertAlmostEqual(measure.open_width(row, 2, 8), (1.25 + 1.5) / 8)
        # open to the end of a straight grid counts only up to its last phase
        self.assertAlmostEqual(measure.open_width(row, 7, 8), (1 + 2 / 3) / 8)

    def test_open_width_edges_and_limits(self):
        row = np.array([-1.0, 1.0, 3.0, 1.0, -3.0, -1.0, -1.0, -1.0])
        # right edge a quarter step past index 3, left edge half a step before index 1
        self.assertAlmostEqual(measure.open_width(row, 2), (1.25 + 1.5) / 8)
        self.assertAlmostEqual(measure.open_width(row[::-1], 5), (1.25 + 1.5) / 8)
        self.assertEqual(measure.open_width(-np.abs(row), 2), 0)
        self.assertEqual(measure.open_width(np.ones(8), 3), 1.0)

    def test_latency_is_found(self):
        times, values = nrz(levels(self.bits, 0.1), start=100e-12 + 3 * UI)
        found = measure.eye(times, values, self.bits, UI, 100e-12, 5, 120, 6)
        self.assertEqual(found.latency, 3)
        self.assertAlmostEqual(found.height, 0.2, delta=0.002)

    def test_worst_one_sets_height_wherever_it_lies(self):
        for weak in (10, 100):
            with self.subTest(weak_bit=weak):
                bits = self.bits.copy()
                bits[weak] = 1
                held = levels(bits, 0.1)
                held[weak] = 0.06
                times, values = nrz(held)
                found = measure.eye(times, values, bits, UI, 100e-12, 5, 120, 3)
                self.assertAlmostEqual(found.height, 0.16, delta=0.002)

    def test_worst_zero_sets_height_wherever_it_lies(self):
        for weak in (20, 90):
            with self.subTest(weak_bit=weak):
                bits = self.bits.copy()
                bits[weak] = 0
                held = levels(bits, 0.1)
                held[weak] = -0.07
                times, values = nrz(held)
                found = measure.eye(times, values, bits, UI, 100e-12, 5, 120, 3)
                self.assertAlmostEqual(found.height, 0.17, delta=0.002)

    def test_inverted_waveform_is_closed(self):
        times, values = nrz(levels(self.bits, 0.1))
        found = measure.eye(times, -values, self.bits, UI, 100e-12, 5, 120, 0)
        self.assertLess(found.height, 0)
        self.assertEqual(found.width_ui, 0)

    def test_garbled_waveform_fails(self):
        times, values = nrz(levels(self.bits, 0.1))
        values[40] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.eye(times, values, self.bits, UI, 100e-12, 5, 120, 3)
        with self.assertRaises(measure.MeasureError):
            measure.eye(times[:10], values[:10], self.bits, UI, 100e-12, 5, 120, 3)


class AgreementTest(unittest.TestCase):

    def setUp(self):
        self.bits = measure.prbs(7, 140)
        self.times, self.values = nrz(levels(self.bits, 0.1))
        self.reference = measure.eye(self.times, self.values, self.bits, UI, 100e-12, 5, 120, 3)

    def test_same_window_agrees_exactly(self):
        same = measure.eye_at(self.times, self.values, self.bits, UI, 100e-12, self.reference)
        self.assertAlmostEqual(measure.agreement(same, self.reference), 0.0, places=9)

    def test_ten_percent_cursor_change(self):
        larger = measure.eye_at(self.times, 1.1 * self.values, self.bits, UI, 100e-12, self.reference)
        smaller = measure.eye_at(self.times, 0.9 * self.values, self.bits, UI, 100e-12, self.reference)
        self.assertAlmostEqual(measure.agreement(larger, self.reference), 0.1, delta=1e-6)
        self.assertAlmostEqual(measure.agreement(smaller, self.reference), 0.1, delta=1e-6)

    def test_mismatched_windows_fail(self):
        other = measure.eye(self.times, self.values, self.bits, UI, 100e-12, 6, 110, 3)
        with self.assertRaises(measure.MeasureError):
            measure.agreement(other, self.reference)


class PowerTest(unittest.TestCase):

    def test_constant_current(self):
        times = np.linspace(0, 10e-9, 1001)
        power = measure.average_power(times, np.full_like(times, 2e-3), 0.7, 1e-9, 9e-9)
        self.assertAlmostEqual(power, 1.4e-3, delta=1e-9)

    def test_window_outside_fails(self):
        times = np.linspace(0, 10e-9, 101)
        with self.assertRaises(measure.MeasureError):
            measure.average_power(times, np.ones_like(times), 0.7, 5e-9, 12e-9)


if __name__ == "__main__":
    unittest.main()
