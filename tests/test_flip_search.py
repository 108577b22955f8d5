import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402


def slicer(flip):
    """Stand-in decisions: high for an input step that comes before the sampling instant."""
    def decide(points):
        return [point < flip for point in points]
    return decide


class FlipSearchTest(unittest.TestCase):
    def test_known_instant(self):
        early, late = lane.flip_search(slicer(37.3e-12), -50e-12, 90e-12)
        self.assertLessEqual(early, 37.3e-12)
        self.assertGreater(late, 37.3e-12)
        self.assertLess(late - early, 140e-12 / 4 ** 5 * 1.01)

    def test_instant_near_either_end(self):
        for flip in (-49.9e-12, 89.9e-12):
            early, late = lane.flip_search(slicer(flip), -50e-12, 90e-12)
            self.assertAlmostEqual((early + late) / 2, flip, delta=0.2e-12)

    def test_swapped_sense_does_not_find_the_instant(self):
        def inverted(points):
            return [point >= 37.3e-12 for point in points]
        early, late = lane.flip_search(inverted, -50e-12, 90e-12)
        self.assertGreater(abs((early + late) / 2 - 37.3e-12), 10e-12)

    def test_same_span_as_three_points_a_round(self):
        for flip in (-31.7e-12, 2.2e-12, 61.9e-12):
            halves = lane.flip_search(slicer(flip), -50e-12, 90e-12, rounds=10, count=1)
            quarters = lane.flip_search(slicer(flip), -50e-12, 90e-12, rounds=5, count=3)
            self.assertAlmostEqual(halves[0], quarters[0], delta=1e-18)
            self.assertAlmostEqual(halves[1], quarters[1], delta=1e-18)

    def test_wrong_count_of_decisions_fails(self):
        for answer in (lambda points: [True] * (len(points) - 1), lambda points: [True] * (len(points) + 1)):
            with self.assertRaises(lane.BenchError):
                lane.flip_search(answer, -50e-12, 90e-12)


if __name__ == "__main__":
    unittest.main()
