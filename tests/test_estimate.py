import os
import sys
import unittest
from math import erfc, sqrt

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)

from model import estimate, link  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from test_link import single_tap  # noqa: E402

BITS = 1 << 16


def q_function(x):
    return 0.5 * erfc(x / sqrt(2))


def shaped_responses(amplitude=0.05, crosstalk=0.02, rate=16e9, length=160):
    """Responses with lane 2 a triangle one UI either side of its peak, and lane 1 a
    flat crosstalk of one UI centred on that peak."""
    ui = 1 / rate
    step = ui / link.OVERSAMPLE
    times = np.arange(length * link.OVERSAMPLE) * step
    peak = 10 * ui
    slicer = np.zeros((2, 3, 8, 4, len(times)))
    slicer[:, 1, :, 1] = amplitude * np.clip(1 - 2 * np.abs(times - peak) / ui, 0, None)
    slicer[:, 1, :, 0] = crosstalk * (np.abs(times - peak) < ui / 2)
    adder = np.zeros((3, 8, 4, len(times)))
    return link.Responses(rate, step, slicer, adder, lf_gain=1.0, tap_mean=0.6, tap_parked=0.7,
                          dc_per_symbol=0.0)


class PatternTest(unittest.TestCase):

    def test_periodic_levels_match_direct_convolution(self):
        count = 5000
        patterns = estimate.Patterns(count)
        kernels = np.random.default_rng(3).normal(size=(4, 12))
        found = patterns.levels(kernels, 2)
        symbols = np.array([2.0 * np.resize(bits, count) - 1 for bits in
                            [estimate.prbs(order, (1 << order) - 1) for order in (9, 7, 11, 15)]])
        direct = sum(np.convolve(symbols[lane], kernels[lane])[2:2 + count] for lane in range(4))
        np.testing.assert_allclose(found[20:-20], direct[20:-20], atol=1e-9)


class ErrorTest(unittest.TestCase):

    def test_cancelled_crosstalk_leaves_the_victim(self):
        found = estimate.errors(single_tap(), (4, 2), count=BITS)
        self.assertEqual(found.errors, 0)
        self.assertEqual(found.vref_code, 37)
        self.assertAlmostEqual(found.margin, 0.05 - 0.5 * 0.0001, delta=1e-6)

    def test_uncancelled_crosstalk_closes_the_eye(self):
        found = estimate.errors(single_tap(), (0, 0), count=BITS)
        self.assertAlmostEqual(found.margin, 0.05 - 0.06 - 0.5 * 0.0001, delta=1e-6)
        self.assertGreater(found.errors, 0)

    def test_noise_gives_the_gaussian_rate(self):
        found = estimate.errors(single_tap(noise_rms=0.025), (4, 2), count=BITS)
        expected = BITS * q_function(found.margin / 0.025)
        self.assertAlmostEqual(found.errors / expected, 1.0, delta=0.1)
        self.assertEqual(found.noise_rms, 0.025)

    def test_jitter_turns_into_voltage_by_the_slope(self):
        params = single_tap(jitter_rms=1e-12)
        params.slopes[:, 1, :, 1, :, params.precursors] = 2.5e10
        found = estimate.errors(params, (4, 2), count=BITS)
        expected = BITS * q_function(found.margin / 0.025)
        self.assertAlmostEqual(found.errors / expected, 1.0, delta=0.1)

    def test_worst_slicer_in_both_orders(self):
        first = estimate.errors(single_tap(offsets=(0.01, 0.0)), (4, 2), count=BITS)
        second = estimate.errors(single_tap(offsets=(0.0, 0.01)), (4, 2), count=BITS)
        self.assertAlmostEqual(first.margin, second.margin, places=12)
        self.assertEqual(first.vref_code, second.vref_code)
        self.assertLess(first.margin, 0.046)
        self.assertGreater(first.margin, 0.043)

    def test_victim_of_one_value_fails(self):
        params = single_tap()
        with self.assertRaises(MeasureError):
            estimate.centred_vref(params, np.zeros(100), np.ones(100, dtype=np.int8), (64, 64))


class LongEyeTest(unittest.TestCase):

    def test_known_width_and_height(self):
        eye = estimate.long_eye(shaped_responses(), (0, 0), count=4096)
        self.assertAlmostEqual(eye.height, 2 * (0.05 - 0.02), places=9)
        self.assertAlmostEqual(eye.width_ui, 1 - 0.02 / 0.05, places=6)
        self.assertAlmostEqual(eye.phase_ui, 0.0)

    def test_short_grid_fails(self):
        with self.assertRaises(link.LinkError):
            estimate.long_eye(shaped_responses(length=100), (0, 0), count=4096)

    def test_width_shrinks_with_crosstalk(self):
        wide = estimate.long_eye(shaped_responses(crosstalk=0.01), (0, 0), count=4096)
        self.assertAlmostEqual(wide.width_ui, 0.8, places=6)


class BathtubTest(unittest.TestCase):

    def test_centre_of_a_clean_eye_is_the_gaussian_tail(self):
        tub = estimate.bathtub(single_tap(noise_rms=0.025), (4, 2), steps=8, count=1 << 14)
        self.assertEqual(tub.phases_ui[4], 0.0)
        self.assertAlmostEqual(tub.rates[4] / q_function(0.05 / 0.025), 1.0, delta=0.01)
        self.assertEqual(tub.vref_code, 37)

    def test_quarter_ui_follows_the_hermite_pulse(self):
        # a lone tap with no slope keeps 27/32 of itself a quarter UI off and
        # leaks 5/32 into the neighbouring bit
        tub = estimate.bathtub(single_tap(noise_rms=0.025), (4, 2), steps=4, count=1 << 14)
        main, leak = 0.05 * 27 / 32, 0.05 * 5 / 32
        expected = 0.5 * (q_function((main + leak) / 0.025) + q_function((main - leak) / 0.025))
        for index in (1, 3):
            self.assertAlmostEqual(tub.rates[index] / expected, 1.0, delta=0.02)
        self.assertGreater(tub.rates[0], tub.rates[1])
        self.assertGreater(tub.rates[4], tub.rates[3])

    def test_jitter_turns_into_voltage_by_the_slope(self):
        params = single_tap(jitter_rms=1e-12)
        params.slopes[:, 1, :, 1, :, params.precursors] = 2.5e10
        tub = estimate.bathtub(params, (4, 2), steps=2, count=1 << 14)
        self.assertAlmostEqual(tub.rates[1] / q_function(0.05 / 0.025), 1.0, delta=0.01)

    def test_no_noise_counts_closed_bits(self):
        tub = estimate.bathtub(single_tap(), (0, 0), steps=2, count=1 << 14)
        found = estimate.errors(single_tap(), (0, 0), vref_code=tub.vref_code, count=1 << 14)
        self.assertGreater(found.errors, 0)
        self.assertAlmostEqual(tub.rates[1], found.errors / found.bits, places=12)

    def test_shift_of_a_whole_ui_moves_the_taps(self):
        params = single_tap()
        moved = estimate.shifted(params, params.ui)
        np.testing.assert_allclose(moved.pulses[..., :-1], params.pulses[..., 1:], atol=1e-15)
        self.assertTrue(np.all(moved.pulses[..., -1] == 0))

    def test_too_few_steps_fail(self):
        with self.assertRaises(ValueError):
            estimate.bathtub(single_tap(noise_rms=0.025), (4, 2), steps=1, count=1 << 10)

    def test_garbled_slopes_fail(self):
        params = single_tap()
        params.slopes[0, 0, 0, 0, 0, 0] = np.nan
        with self.assertRaises(link.LinkError):
            estimate.bathtub(params, (4, 2), steps=2, count=1 << 10)


if __name__ == "__main__":
    unittest.main()
