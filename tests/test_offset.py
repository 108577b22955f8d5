import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import offset  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 0.7
# 2 mV a code, code 64 at zero
LEVELS = (np.arange(128) - 64) * 2e-3


def case(name):
    return os.path.join(CASES, name)


def comparator(offsets):
    """Stand-in slicers: ones while the path's offset lies above the code's threshold."""
    def decide(trials):
        return {key: offsets[key] > LEVELS[code] for key, code in trials.items()}
    return decide


def confirmed(offsets, found):
    return {key: [offsets[key] > LEVELS[code] for code in offset.neighbours(found[key])] for key in found}


class SearchTest(unittest.TestCase):

    def test_known_offsets_give_known_codes(self):
        offsets = {"up": 37.0e-3, "down": -37.0e-3, "small": 0.5e-3}
        found, taken = offset.search(comparator(offsets), list(offsets))
        self.assertEqual(found, {"up": 82, "down": 45, "small": 64})
        self.assertEqual(list(taken["up"]), [64, 96, 80, 88, 84, 82, 83])
        checked = confirmed(offsets, found)
        up = offset.settle(found["up"], *checked["up"], LEVELS)
        down = offset.settle(found["down"], *checked["down"], LEVELS)
        self.assertTrue(up["bracketed"] and down["bracketed"])
        self.assertAlmostEqual(up["offset"], 37e-3, places=9)
        self.assertAlmostEqual(down["offset"], -37e-3, places=9)
        self.assertAlmostEqual(up["residual"], 2e-3, places=9)
        self.assertFalse(up["end"])

    def test_balance_rule(self):
        self.assertFalse(offset.keeps(1, 2))
        self.assertTrue(offset.keeps(2, 2))
        self.assertTrue(offset.keeps(2, 3))
        self.assertFalse(offset.keeps(0, 2))

    def test_offset_beyond_the_trim_ends(self):
        offsets = {"high": 200e-3, "low": -200e-3}
        found, _ = offset.search(comparator(offsets), list(offsets))
        self.assertEqual(found, {"high": 127, "low": 0})
        checked = confirmed(offsets, found)
        high = offset.settle(found["high"], *checked["high"], LEVELS)
        low = offset.settle(found["low"], *checked["low"], LEVELS)
        for result in (high, low):
            self.assertTrue(result["end"])
            self.assertFalse(result["bracketed"])
            self.assertGreater(result["residual"], 120e-3)

    def test_flip_at_an_end_code_fails(self):
        result = offset.settle(0, True, False, LEVELS)
        self.assertTrue(result["bracketed"] and result["end"])
        self.assertAlmostEqual(result["residual"], 128e-3, places=9)

    def test_flip_not_bracketed(self):
        same = offset.settle(70, True, True, LEVELS)
        reversed_flip = offset.settle(70, False, True, LEVELS)
        for result in (same, reversed_flip):
            self.assertFalse(result["bracketed"])
            self.assertAlmostEqual(result["residual"], 14e-3, places=9)

    def test_walk_bounds_the_residual_left(self):
        self.assertEqual(offset.walk_codes(70, True, True), [72, 73, 74, 75, 76])
        self.assertEqual(offset.walk_codes(70, False, False), [69, 68, 67, 66, 65])
        self.assertEqual(offset.walk_codes(70, True, False), [])
        self.assertEqual(offset.walk_codes(127, True, True), [])
        self.assertEqual(offset.walk_codes(124, True, True), [126, 127])
        above = {70: True, 71: True, 72: True, 73: False, 74: False}
        below = {70: False, 71: False, 69: False, 68: True}
        self.assertAlmostEqual(offset.walked_residual(70, above, LEVELS), 6e-3, places=9)
        self.assertAlmostEqual(offset.walked_residual(70, below, LEVELS), 4e-3, places=9)
        self.assertAlmostEqual(offset.walked_residual(70, {70: True, 71: False}, LEVELS), 2e-3, places=9)
        self.assertIsNone(offset.walked_residual(70, {70: True, 71: True, 72: True}, LEVELS))
        self.assertIsNone(offset.walked_residual(70, {70: False, 71: True}, LEVELS))

    def test_missing_decision_fails(self):
        def decide(trials):
            return {key: True for key in list(trials)[1:]}
        with self.assertRaises(offset.OffsetError):
            offset.search(decide, ["first", "second"])

    def test_wrong_level_count_fails(self):
        with self.assertRaises(offset.OffsetError):
            offset.settle(70, True, False, LEVELS[:100])


class SummaryTest(unittest.TestCase):

    def result(self, value, residual, end=False, bracketed=True):
        return {"code": 64, "offset": value, "residual": residual, "end": end, "bracketed": bracketed}

    def test_worst_in_both_orders(self):
        first = self.result(-5e-3, 1e-3)
        second = self.result(4e-3, 3e-3, end=True, bracketed=False)
        for results in ({(1, "q0"): first, (2, "q0"): second}, {(1, "q0"): second, (2, "q0"): first}):
            figures = offset.summary(results)
            self.assertAlmostEqual(figures["residual_mv"], 3.0)
            self.assertAlmostEqual(figures["spread_mv"], 5.0)
            self.assertAlmostEqual(figures["sigma_mv"], np.sqrt(20.5))
            self.assertEqual(figures["seeds"], 2)
            self.assertEqual(figures["end_code_seeds"], 1)
            self.assertEqual(figures["unbracketed"], 1)
            self.assertAlmostEqual(figures["walked_residual_mv"], 3.0)
        walked = dict(second, walked=2e-3)
        for results in ({1: first, 2: walked}, {1: walked, 2: first}):
            results = {(seed, "q0"): result for seed, result in results.items()}
            self.assertAlmostEqual(offset.summary(results)["walked_residual_mv"], 2.0)
            self.assertAlmostEqual(offset.summary(results)["residual_mv"], 3.0)

    def test_both_slicers_count_one_seed(self):
        figures = offset.summary({(3, "q0"): self.result(1e-3, 1e-3), (3, "q180"): self.result(-2e-3, 2e-3)})
        self.assertEqual(figures["seeds"], 1)

    def test_empty_fails(self):
        with self.assertRaises(offset.OffsetError):
            offset.summary({})


class DecisionTest(unittest.TestCase):

    def test_known_table(self):
        found = offset.read_decisions(case("offset_decisions.txt"), VDD)
        self.assertEqual(found, {"q0": (2, 2), "q180": (0, 2)})

    def test_reads_at_each_counted_edge(self):
        found = offset.read_decisions(case("offset_decisions_mixed.txt"), VDD)
        self.assertEqual(found, {"q0": (1, 2), "q180": (1, 2)})

    def test_bad_tables_fail(self):
        for name in ("offset_decisions_short.txt", "offset_decisions_undecided.txt",
                     "offset_decisions_one_column.txt", "offset_decisions_missing.txt"):
            with self.subTest(name=name), self.assertRaises((offset.OffsetError, offset.lane.BenchError)):
                offset.read_decisions(case(name), VDD)


class DeviceTest(unittest.TestCase):

    def subcircuits(self):
        with open(case("offset_netlist.sp")) as handle:
            return offset.read_subcircuits([handle.read()])

    def test_paths_of_nested_devices(self):
        paths = offset.device_paths(self.subcircuits(), [("xc", "chain")])
        self.assertEqual(paths, sorted([
            "n.xc.xfirst.n1", "n.xc.xfirst.xamp.n1", "n.xc.xfirst.xamp.n2",
            "n.xc.xsecond.n1", "n.xc.xsecond.xamp.n1", "n.xc.xsecond.xamp.n2",
        ]))

    def test_includes_are_followed(self):
        texts = offset.read_included(case("offset_top.sp"))
        self.assertEqual(len(texts), 2)
        self.assertIn("chain", offset.read_subcircuits(texts))
        with self.assertRaises(offset.OffsetError):
            offset.read_included(case("offset_top_missing.sp"))

    def test_top_instances_of_a_deck(self):
        body = "vdd vdd 0 0.7\nxc in out vdd 0\n+ chain\n.control\nxnot a b chain\n.endc"
        self.assertEqual(offset.top_instances(body), [("xc", "chain")])

    def test_unknown_subcircuit_fails(self):
        with self.assertRaises(offset.OffsetError):
            offset.device_paths(self.subcircuits(), [("xc", "missing")])

    def test_draws_are_fixed_and_scaled(self):
        paths = [f"n.x.n{index}" for index in range(4000)]
        first = offset.draw_mismatch(paths, 5, 0.015)
        self.assertEqual(first, offset.draw_mismatch(paths, 5, 0.015))
        self.assertNotEqual(first, offset.draw_mismatch(paths, 6, 0.015))
        self.assertAlmostEqual(np.std(list(first.values())), 0.015, delta=0.0015)
        for sigma in (0.0, float("nan")):
            with self.assertRaises(offset.OffsetError):
                offset.draw_mismatch(paths, 5, sigma)

    def test_shown_values_match(self):
        shown = offset.read_shown(case("offset_show.txt"))
        self.assertEqual(len(shown), 6)
        self.assertAlmostEqual(shown["n.xc.xfirst.xamp.n2"], -0.004)
        drawn = dict(shown)
        offset.check_mismatch(drawn, shown)

    def test_device_without_value_fails(self):
        shown = offset.read_shown(case("offset_show.txt"))
        drawn = dict(shown)
        del drawn["n.xc.xfirst.n1"]
        with self.assertRaises(offset.OffsetError):
            offset.check_mismatch(drawn, shown)
        drawn = dict(shown)
        drawn["n.xc.xsecond.n1"] = -0.012
        with self.assertRaises(offset.OffsetError):
            offset.check_mismatch(drawn, shown)
        drawn = dict(shown)
        drawn["n.xc.xthird.n1"] = 0.001
        with self.assertRaises(offset.OffsetError):
            offset.check_mismatch(drawn, shown)

    def test_garbled_listing_fails(self):
        for name in ("offset_show_garbled.txt", "offset_decisions.txt", "offset_show_missing.txt"):
            with self.subTest(name=name), self.assertRaises(offset.OffsetError):
                offset.read_shown(case(name))


if __name__ == "__main__":
    unittest.main()
