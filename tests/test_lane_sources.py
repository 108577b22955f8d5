import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402
from model import lane as lanemodel  # noqa: E402


def crossings(points, level, rising):
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    found = []
    for index in range(len(times) - 1):
        low, high = values[index], values[index + 1]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            found.append(times[index] + (level - low) * (times[index + 1] - times[index]) / (high - low))
    return np.array(found)


class ClockPointsTest(unittest.TestCase):
    def test_edges_at_the_instant_and_half_a_period_later(self):
        for hertz, at in ((8e9, 140.7e-12), (4e9, 12.1e-12), (2e9, 1.3e-12)):
            period = 1 / hertz
            points = lane.clock_points(hertz, at, 0.7, 5e-9)
            rises = crossings(points, 0.35, True)
            falls = crossings(points, 0.35, False)
            # an edge cannot start before time zero, so one due within half an edge of it comes a period later
            first = (at - 5e-12) % period + 5e-12
            self.assertAlmostEqual(rises[0], first, delta=1e-16)
            self.assertAlmostEqual((rises[0] - at) / period, round((rises[0] - at) / period), delta=1e-6)
            self.assertTrue(np.allclose(np.diff(rises), period, atol=1e-16, rtol=0))
            self.assertTrue(np.allclose(falls[:len(rises)] - rises[:len(falls)], period / 2, atol=1e-16, rtol=0))
            self.assertGreaterEqual(points[-1][0], 5e-9)

    def test_ten_picosecond_edges_low_before_the_first(self):
        points = lane.clock_points(8e9, 100e-12, 0.7, 1e-9)
        self.assertEqual(points[0], (0.0, 0.0))
        self.assertAlmostEqual(points[2][0] - points[1][0], 10e-12, delta=1e-18)
        self.assertEqual(points[1][1], 0.0)
        self.assertEqual(points[2][1], 0.7)

    def test_times_never_run_backwards(self):
        for at in (5e-12, 0.0, 130e-12):
            times = [time for time, _ in lane.clock_points(8e9, at, 0.7, 2e-9)]
            self.assertTrue(np.all(np.diff(times) > 0))


class BenchSourceTest(unittest.TestCase):
    def test_line(self):
        line = lane.bench_source("tx2", "tx2", [(0.0, 0.3), (15e-12, 0.7)])
        self.assertEqual(line, "btx2 tx2 0 v = pwl(time, 0.000000e+00, 0.300000, 1.500000e-11, 0.700000)")


class TransmitterTest(unittest.TestCase):
    corner = lanemodel.Corner("tt", 0.7, 1.0, 1.0, 0.4, 15e-12, 50.0, 150e-15)

    def test_bit_edges_at_either_rate(self):
        bits = [1, 1, 0, 1]
        for ui in (62.5e-12, 125e-12):
            points = lanemodel.pwl_points(bits, self.corner, ui)
            expected = [(0.0, 0.3), (15e-12, 0.7), (2 * ui, 0.7), (2 * ui + 15e-12, -0.1),
                        (3 * ui, -0.1), (3 * ui + 15e-12, 0.7)]
            self.assertTrue(np.allclose(points, expected, rtol=0, atol=1e-15))

    def test_sampled_transmitter_follows_the_points(self):
        times, wave = lanemodel.transmitter([0, 1], self.corner, 0.5e-12, 250e-12, 125e-12)
        self.assertAlmostEqual(wave[np.searchsorted(times, 100e-12)], -0.1)
        self.assertAlmostEqual(wave[np.searchsorted(times, 132.5e-12)], 0.3)
        self.assertAlmostEqual(wave[-1], 0.7)


class DemuxTimingTest(unittest.TestCase):
    def test_sixteen_gigabit_instants(self):
        self.assertAlmostEqual(lane.ck4_after_s0(62.5e-12), 97e-12, delta=1e-16)
        self.assertAlmostEqual(lane.ck2_after_s0(62.5e-12), 312.5e-12, delta=1e-16)

    def test_eight_gigabit_instants_keep_their_place_in_the_overlaps(self):
        ui = 125e-12
        # s180 changes at t0 + ui and s0 again at t0 + 2 ui
        self.assertAlmostEqual(lane.ck4_after_s0(ui) - lane.HALF_SETUP, 1.5 * ui, delta=1e-16)
        # the ck4b stream changes 2 ui after the ck4 stream, and both then hold for 2 ui
        opens = lane.ck4_after_s0(ui) + 2 * ui + lane.DEMUX_CLOCK_TO_Q
        self.assertAlmostEqual(lane.ck2_after_s0(ui), opens + ui, delta=1e-16)
        self.assertAlmostEqual(lane.ck2_after_s0(ui), 593.75e-12, delta=1e-16)


class ClockBufferTest(unittest.TestCase):
    def test_slicer_buffer_as_the_lane_places_it(self):
        line = lane.clock_buffer("xclk0", "vdd2", "0")
        self.assertEqual(line.split()[:7], ["xclk0", "ck8a", "en", "c0", "c0b", "vdd2", "0"])
        self.assertIn("clkbuf", line.split())

    def test_unknown_buffer_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.clock_buffer("xclk9", "vdd2", "0")


if __name__ == "__main__":
    unittest.main()
