import os
import sys
import unittest
from dataclasses import replace

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import lane  # noqa: E402
import targets  # noqa: E402
import width_bound  # noqa: E402
from model import behaviour  # noqa: E402
from model import lane as lanemodel  # noqa: E402
from model import link  # noqa: E402
from model import measure  # noqa: E402

UI = lanemodel.UI


class CrosstalkModel:
    """Lane 2's bits as straight lines between the bit centres (+-1), plus lane 1's bit held
    over each UI about the centre at a level that grows with the VGA codes' distance from
    (5, 3). At a crosstalk a the inner eye is open over 1 - a UI."""

    def __init__(self, bits, garbled=False):
        self.bits = bits
        self.corner = lanemodel.limits_corner(os.path.join(ROOT, "signoff", "lane.limits.toml"), "ss")[0]
        self.garbled = garbled

    @staticmethod
    def crosstalk(codes):
        return 0.1 + 0.1 * abs(codes[0] - 5) + 0.05 * abs(codes[1] - 3)

    def replay(self, sources, step, probe, codes):
        times = np.arange(len(sources[0])) * step
        centres = self.corner.txedge / 2 + (np.arange(len(self.bits[1])) + 0.5) * UI
        own = np.interp(times, centres, 2.0 * self.bits[1] - 1.0)
        index = np.clip(np.floor((times - self.corner.txedge / 2) / UI).astype(int), 0, len(self.bits[0]) - 1)
        wave = own + self.crosstalk(codes) * (2.0 * self.bits[0][index] - 1.0)
        if self.garbled:
            wave[len(wave) // 2] = np.nan
        return wave


def eye(width, height=0.1):
    return measure.Eye(height=height, width_ui=width, phase=0.0, latency=0, first=24, count=100)


class EqualiserStageTest(unittest.TestCase):

    def test_gain_at_dc_zero_and_above_the_pole(self):
        stage = lane.equaliser_stage(np.array([0.0, 2e9, 2e12]), 2e9, 2.0)
        self.assertAlmostEqual(abs(stage[0]), 1.0)
        self.assertAlmostEqual(abs(stage[1]), np.sqrt(2) / np.sqrt(1.25), places=6)
        self.assertAlmostEqual(abs(stage[2]), 2.0, places=2)

    def test_gain_under_one_takes_peaking_away(self):
        stage = lane.equaliser_stage(np.array([2e12]), 2e9, 0.5)
        self.assertAlmostEqual(abs(stage[0]), 0.5, places=2)

    def test_bad_zero_or_gain_fails(self):
        for zero, peaking in ((0.0, 2.0), (2e9, 0.0), (2e9, float("nan"))):
            with self.assertRaises(lane.BenchError):
                lane.equaliser_stage(np.array([1e9]), zero, peaking)

    def test_only_the_slicer_paths_take_the_stage(self):
        freqs = np.array([1e6, 4e9, 8e9])
        table = {code: np.ones((3, 3), dtype=complex) * (code + 1) for code in range(8)}
        receiver = lanemodel.Receiver(freqs, adder={code: value.copy() for code, value in table.items()},
                                      slicer=table)
        model = lanemodel.LaneModel(None, None, receiver)
        stage = lane.equaliser_stage(freqs, 4e9, 3.0)
        changed = lane.equalised(model, stage)
        for code in range(8):
            np.testing.assert_allclose(changed.receiver.slicer[code][:, 1], (code + 1) * stage)
            np.testing.assert_allclose(changed.receiver.adder[code], receiver.adder[code])
            np.testing.assert_allclose(model.receiver.slicer[code], code + 1)


class PeakingStageTest(unittest.TestCase):

    def setUp(self):
        self.freqs = np.array([1e6, 1e9, 4e9, 8e9, 16e9])
        # two zeros at 1 and 4 GHz over two poles at 10 and 15 GHz, 1 at dc
        s = 1j * self.freqs
        self.peaking = (1 + s / 1e9) * (1 + s / 4e9) / ((1 + s / 10e9) * (1 + s / 15e9))

    def test_share_scales_the_peaking_in_db(self):
        for share in (0.5, 0.8, 1.2):
            kept = self.peaking * lane.peaking_stage(self.peaking, share)
            np.testing.assert_allclose(20 * np.log10(np.abs(kept)), share * 20 * np.log10(np.abs(self.peaking)),
                                       atol=1e-9)
            np.testing.assert_allclose(np.angle(kept), share * np.angle(self.peaking), atol=1e-9)

    def test_peaking_read_at_8g(self):
        self.assertAlmostEqual(lane.at_8g(self.peaking, self.freqs), 20 * np.log10(abs(self.peaking[3])))

    def test_own_peaking_is_cal_low_over_cal_high(self):
        flat = {code: np.ones((5, 3), dtype=complex) * 2 for code in range(8)}
        peaked = {code: value * self.peaking[:, None] for code, value in flat.items()}
        model = lanemodel.LaneModel(None, None, lanemodel.Receiver(self.freqs, adder=flat, slicer=peaked))
        found = lane.own_peaking(model, lanemodel.Receiver(self.freqs, adder=flat, slicer=flat))
        np.testing.assert_allclose(found, self.peaking)
        with self.assertRaises(lane.BenchError):
            lane.own_peaking(model, lanemodel.Receiver(self.freqs * 2, adder=flat, slicer=flat))

    def test_garbled_peaking_fails(self):
        for garbled in (np.where(self.freqs > 1e9, np.nan, 1.0), np.zeros(5)):
            with self.assertRaises(lane.BenchError):
                lane.peaking_stage(garbled, 0.8)


class WidestTest(unittest.TestCase):

    def test_wider_eye_in_both_orders(self):
        for order in ((0, 1), (1, 0)):
            eyes = {key: eye(width) for key, width in zip(order, (0.30, 0.36))}
            self.assertEqual(lane.widest(eyes), order[1])

    def test_higher_eye_wins_a_tie_in_both_orders(self):
        for order in ((0, 1), (1, 0)):
            eyes = {key: eye(0.33, height) for key, height in zip(order, (0.08, 0.12))}
            self.assertEqual(lane.widest(eyes), order[1])

    def test_garbled_or_empty_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.widest({})
        with self.assertRaises(lane.BenchError):
            lane.widest({0: eye(0.3), 1: eye(float("nan"))})


class CodeScanTest(unittest.TestCase):

    def setUp(self):
        self.bits = lanemodel.stimulus(200)

    def test_width_of_a_known_eye(self):
        model = CrosstalkModel(self.bits)
        found = lane.model_eye(model, self.bits, (6, 3))[2]
        self.assertAlmostEqual(found.width_ui, 0.8, delta=0.01)
        self.assertAlmostEqual(found.height, 2 * 0.8, delta=0.02)
        self.assertEqual(found.count, 200 - lane.FIRST_COUNTED - lane.MAX_LATENCY - 4)

    def test_widest_pair_of_the_scan(self):
        scan = lane.code_scan(CrosstalkModel(self.bits), self.bits)
        self.assertEqual(len(scan), 64)
        self.assertEqual(lane.widest(scan), (5, 3))
        self.assertAlmostEqual(scan[(5, 3)].width_ui, 0.9, delta=0.01)
        self.assertAlmostEqual(scan[(3, 3)].width_ui, 0.7, delta=0.01)
        self.assertAlmostEqual(scan[(5, 7)].width_ui, 0.7, delta=0.01)

    def test_garbled_waveform_fails(self):
        with self.assertRaises(measure.MeasureError):
            lane.model_eye(CrosstalkModel(self.bits, garbled=True), self.bits, (5, 3))

    def test_residual_pair_takes_the_worse(self):
        for ratios, worse in (({1: [0.5] * 5 + [0.2], 3: [0.4] * 6}, 0.4),
                              ({1: [0.5] * 5 + [0.45], 3: [0.4] * 6}, 0.45)):
            self.assertAlmostEqual(lane.residual_pair(ratios, (5, 3))[2], worse)


class WindowTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.lane = targets.Lane(200)
        cls.blocks = behaviour.Blocks(pole=2.5e9, ideal=True)
        cls.found = behaviour.limits(cls.lane.pulses, cls.lane.receiver(cls.blocks))

    def direct(self, gains):
        response = behaviour.slicer_response(self.lane.pulses, self.lane.receiver(self.blocks), gains, self.found)
        return self.lane.short_eye(response)

    def test_superposed_parts_give_the_direct_eye(self):
        window = width_bound.Window(self.lane, self.blocks, self.found)
        for gains in ((0.3, 0.1), (0.1, 0.3)):
            found, expected = window.eye(gains), self.direct(gains)
            self.assertAlmostEqual(found.width_ui, expected.width_ui, places=9)
            self.assertAlmostEqual(found.height, expected.height, places=9)

    def test_gain_doubled_is_seen(self):
        window = width_bound.Window(self.lane, self.blocks, self.found)
        self.assertGreater(abs(window.eye((0.6, 0.2)).height - self.direct((0.3, 0.1)).height), 1e-3)

    def test_other_zeros_change_the_eye(self):
        moved = replace(self.blocks, ctle_zeros=(1e9, 3e9))
        window = width_bound.Window(self.lane, moved, self.found)
        self.assertNotAlmostEqual(window.eye((0.3, 0.1)).height, self.direct((0.3, 0.1)).height, places=4)


if __name__ == "__main__":
    unittest.main()
