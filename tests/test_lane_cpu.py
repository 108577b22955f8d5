import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402

# a child that spends 0.4 s of CPU and then sleeps 0.4 s
BUSY_THEN_IDLE = ("import time\n"
                  "start = time.process_time()\n"
                  "while time.process_time() - start < 0.4:\n"
                  "    pass\n"
                  "time.sleep(0.4)\n")


class RunProcessTest(unittest.TestCase):
    def test_child_cpu_not_wall(self):
        with tempfile.TemporaryDirectory() as folder:
            code, cpu, wall = lane.run_process([sys.executable, "-c", BUSY_THEN_IDLE], folder,
                                               os.path.join(folder, "child.log"))
        self.assertEqual(code, 0)
        self.assertGreater(cpu, 0.35)
        self.assertLess(cpu, 0.7)
        self.assertGreater(wall, 0.75)

    def test_exit_code_kept(self):
        with tempfile.TemporaryDirectory() as folder:
            code, _, _ = lane.run_process([sys.executable, "-c", "raise SystemExit(3)"], folder,
                                          os.path.join(folder, "child.log"))
        self.assertEqual(code, 3)

    def test_missing_tool_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(lane.BenchError):
                lane.run_process([os.path.join(folder, "nospice")], folder, os.path.join(folder, "child.log"))


class CpuPerBitTest(unittest.TestCase):
    usage = {"lane": {"cpu_s": 495.0, "wall_s": 990.0}, "timing_early": {"cpu_s": 30.0, "wall_s": 31.0}}

    def test_known_answer(self):
        self.assertAlmostEqual(lane.cpu_per_bit(self.usage, "lane", 330), 1.5)
        self.assertAlmostEqual(lane.cpu_per_bit(self.usage, "timing_early", 20), 1.5)

    def test_missing_run_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.cpu_per_bit(self.usage, "xtalk_1_5", 330)

    def test_garbled_usage_fails(self):
        for cpu in (None, "495", 0.0, -1.0, float("nan")):
            with self.assertRaises(lane.BenchError):
                lane.cpu_per_bit({"lane": {"cpu_s": cpu, "wall_s": 1.0}}, "lane", 330)

    def test_no_bits_fails(self):
        for bits in (0, -330, 330.0):
            with self.assertRaises(lane.BenchError):
                lane.cpu_per_bit(self.usage, "lane", bits)


if __name__ == "__main__":
    unittest.main()
