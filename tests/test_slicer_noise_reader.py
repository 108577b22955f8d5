import concurrent.futures
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402

PRINTED = """slicer_noise_mv = 6.44515
slicer_noise_input_mv = 5.1
slicer_noise_pair_mv = 3.9
slicer_noise_gate_ktc_mv = 1.25
slicer_aperture_ps = 7.5
"""


def finished(text, code=0):
    folder = tempfile.mkdtemp()
    log = os.path.join(folder, "slicer_noise.log")
    with open(log, "w") as handle:
        handle.write(text)
    future = concurrent.futures.Future()
    future.set_result((code, log))
    return future


class SlicerNoiseReaderTest(unittest.TestCase):
    def test_known_figures(self):
        value, figures = lane.finish_slicer_noise(finished("Circuit: slicer_noise\n" + PRINTED))
        self.assertAlmostEqual(value, 6.44515e-3)
        self.assertEqual(figures["slicer_noise_input_mv"], 5.1)
        self.assertEqual(figures["slicer_noise_pair_mv"], 3.9)
        self.assertEqual(figures["slicer_noise_gate_ktc_mv"], 1.25)
        self.assertEqual(figures["slicer_aperture_ps"], 7.5)

    def test_missing_figure_fails(self):
        text = PRINTED.replace("slicer_aperture_ps = 7.5\n", "")
        with self.assertRaises(lane.BenchError):
            lane.finish_slicer_noise(finished(text))

    def test_failed_run_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.finish_slicer_noise(finished("slicer noise run failed: 2 failed checks\n"))

    def test_garbled_value_fails(self):
        for garbled in ("abc", "nan", "-1.0", "0"):
            with self.subTest(garbled=garbled):
                text = PRINTED.replace("= 5.1", f"= {garbled}")
                with self.assertRaises(lane.BenchError):
                    lane.finish_slicer_noise(finished(text))

    def test_error_or_exit_code_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.finish_slicer_noise(finished("Error: no such vector\n" + PRINTED))
        with self.assertRaises(lane.BenchError):
            lane.finish_slicer_noise(finished(PRINTED, code=1))


if __name__ == "__main__":
    unittest.main()
