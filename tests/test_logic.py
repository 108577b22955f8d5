import os
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

from harness import HarnessError, run_cases  # noqa: E402
from tests.cases.toy_link import ToyLink, make_broken, make_dead, make_toy  # noqa: E402

SHORT_CASES = ["normal", "unreachable", "absent", "idle_step_5", "partner_late", "wake_8g", "registers"]


class ToyLinkTest(unittest.TestCase):
    def test_optimum_at_set_code(self):
        link = ToyLink()
        residuals = [link.adder_residual(1, code) for code in range(8)]
        self.assertEqual(min(range(8), key=residuals.__getitem__), 5)
        self.assertAlmostEqual(residuals[0], 1.0)

    def test_parked_lane_reads_ones(self):
        link = ToyLink()
        controls = type("Controls", (), dict(pd=0, clk_en=1, refsel=1, ctle_cal=0, vref=37, vga1=0, vga3=0,
                                             trim0=64, trim180=64, partner_prbs=0, trained=0))()
        words = [link.word(controls) for _ in range(100)]
        self.assertEqual(words[-1], 0xFF)


class HarnessInputTest(unittest.TestCase):
    def test_unknown_case_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(HarnessError):
            run_cases(make_toy, folder, ["no_such_case"])

    def test_link_that_cannot_be_imported_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(HarnessError):
            run_cases(lambda rate: ToyLink(rate), folder, ["normal"])


class BadLaneTest(unittest.TestCase):
    def test_dead_lane_is_a_miss(self):
        with tempfile.TemporaryDirectory() as folder:
            figures, lines = run_cases(make_dead, folder, ["normal"])
        self.assertEqual(figures["failures"], 1)
        self.assertIn("MISS", lines[0])

    def test_crashing_lane_is_a_miss(self):
        with tempfile.TemporaryDirectory() as folder:
            figures, lines = run_cases(make_broken, folder, ["normal", "registers"])
        self.assertEqual(figures["failures"], 2)
        self.assertTrue(all("MISS" in line for line in lines))


class LogicBenchTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.figures, cls.lines = run_cases(make_toy, cls.folder.name, SHORT_CASES)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_no_failures(self):
        self.assertEqual(self.figures["failures"], 0, "\n".join(self.lines))

    def test_every_case_reported(self):
        self.assertEqual(self.figures["cases"], len(SHORT_CASES))
        self.assertEqual(len(self.lines), len(SHORT_CASES))

    def test_unreachable_ends_in_time_out(self):
        self.assertEqual(self.figures["unreachable_timeouts"], 1)

    def test_reset_leaves_no_unknown(self):
        self.assertEqual(self.figures["reset_unknowns"], 0)

    def test_wake_within_limit_at_both_rates(self):
        self.assertLessEqual(self.figures["wake_ns_partner_0"], 200)
        self.assertLessEqual(self.figures["wake_ns_8g"], 200)

    def test_trace_written(self):
        trace = os.path.join(self.folder.name, "logic_trace.csv")
        with open(trace) as handle:
            rows = handle.read().splitlines()
        self.assertTrue(rows[0].startswith("time_ns,state"))
        self.assertGreater(len(rows), 100)


if __name__ == "__main__":
    unittest.main()
