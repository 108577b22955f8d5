import os
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "crossings")
COLD, HOT, HIGH, LOW = crossings.SETTINGS


def case(name):
    return os.path.join(CASES, name)


def text_of(name):
    with open(case(name)) as handle:
        return handle.read()


def rows_of(table):
    return {tuple(line.split()[:2]): line.split()[2:] for line in table.splitlines() if line[:1].isalpha() and "  " in line}


class ReadFiguresTest(unittest.TestCase):
    def test_known_log(self):
        figures = crossings.read_log(case("small.log"), ("tq",))
        self.assertEqual(list(figures), ["crossing", "p0", "idle_out_max", "tq", "clkbuf_delay_ps", "clkbuf_duty_pct"])
        self.assertEqual(figures["crossing"], [0.3122708])
        self.assertEqual(figures["p0"], [-9.110951e-05])
        self.assertEqual(figures["idle_out_max"], [9.100402e-06])
        self.assertEqual(figures["tq"], [3.854e-10, None, 1.354e-10])
        self.assertEqual(figures["clkbuf_delay_ps"], [26.189])
        self.assertEqual(figures["clkbuf_duty_pct"], [49.7504])

    def test_failed_measure_not_allowed(self):
        with self.assertRaisesRegex(crossings.RunFailed, "measure tq failed"):
            crossings.read_log(case("small.log"))

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(crossings.RunFailed, "garbled line: clkbuf_delay_ps = 26.189ps"):
            crossings.read_log(case("garbled.log"), ("tq",))
        for line in ("gain = nan", "gain = inf", "gain =", "gain = 1.5 dB", "gain = 0x10"):
            with self.assertRaises(crossings.RunFailed, msg=line):
                crossings.read_figures("crossing = 0.3\n" + line + "\n")

    def test_missing_log_fails(self):
        with self.assertRaisesRegex(crossings.RunFailed, "no log"):
            crossings.read_log(case("absent.log"))

    def test_log_without_figures_fails(self):
        with self.assertRaisesRegex(crossings.RunFailed, "no line 'name = number'"):
            crossings.read_log(case("silent.log"))
        with self.assertRaises(crossings.RunFailed):
            crossings.read_figures("tq = failed\n", ("tq",))

    def test_ngspice_errors(self):
        self.assertEqual(crossings.ngspice_errors(text_of("small.log"), ("tq",)), [])
        self.assertEqual(len(crossings.ngspice_errors(text_of("small.log"))), 2)
        self.assertEqual(crossings.ngspice_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n"),
                         ["doAnalyses: TRAN:  Timestep too small; time = 1e-10"])
        self.assertEqual(crossings.ngspice_errors("error = 3e-3\nNote: no errors\n"), [])


class SignoffTest(unittest.TestCase):
    def test_figures_read(self):
        self.assertEqual(crossings.check_signoff("term", 0, text_of("signoff_ok.txt")), [])

    def test_missed_row_is_no_failure(self):
        self.assertEqual(crossings.check_signoff("xtc_ac", 1, text_of("signoff_missed.txt")), [])

    def test_rows_not_measured(self):
        rows = crossings.check_signoff("slicer", 1, text_of("signoff_unmeasured.txt"))
        self.assertEqual([row for row, _ in rows], ["slicer_trim_span", "trim_span_three_sigma", "trim_step"])
        self.assertIn("no line 'trim_step_max_mv = number' was printed", rows[2][1])
        self.assertFalse(rows[2][1].endswith("run.log"))

    def test_fault_fails(self):
        with self.assertRaisesRegex(crossings.RunFailed, "signoff: ngspice: Error: measure  code25"):
            crossings.check_signoff("slicer", 1, text_of("signoff_fault.txt"))

    def test_exit_without_missed_row_fails(self):
        with self.assertRaisesRegex(crossings.RunFailed, "every row met"):
            crossings.check_signoff("term", 1, text_of("signoff_ok.txt"))

    def test_error_exit_fails(self):
        with self.assertRaisesRegex(crossings.RunFailed, "exited 2: SIGNOFF ERROR: there is no bench"):
            crossings.check_signoff("term", 2, "SIGNOFF ERROR: there is no bench term\n")

    def test_other_bench_summary_fails(self):
        with self.assertRaisesRegex(crossings.RunFailed, "0 summary lines"):
            crossings.check_signoff("term_longrun", 0, text_of("signoff_ok.txt"))


class PassivesTest(unittest.TestCase):
    def test_every_line_changed(self):
        deck = crossings.set_passives(text_of("run.sp"), 1.15)
        self.assertEqual(deck.count(".param rscale=1.15\n"), 2)
        self.assertEqual(deck.count(".param cscale=1.15\n"), 2)
        self.assertNotIn("0.85", deck)
        self.assertIn("rload out 0 {1k*rscale}", deck)

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(crossings.RunFailed, "not both"):
            crossings.set_passives(text_of("run_no_cscale.sp"), 0.85)


class TableTest(unittest.TestCase):
    def results(self):
        small = crossings.read_log(case("small.log"), ("tq",))
        return [
            crossings.Result("clkbuf", COLD, figures=small),
            crossings.Result("clkbuf", HOT, figures={"crossing": [0.25], "clkbuf_delay_ps": [22.6]}),
            crossings.Result("clkbuf", HIGH, reason="ngspice: Error: no such vector"),
            crossings.Result("clkbuf", LOW, figures={"crossing": [0.5, 0.125]}),
            crossings.Result("term", COLD, figures={"vref_ripple_mv": [0.87]}),
            crossings.Result("term", HOT, figures={"vref_ripple_mv": [1.2]}),
            crossings.Result("term", HIGH, figures={"vref_ripple_mv": [1.19]}),
            crossings.Result("term", LOW, reason="signoff: no line 'name = number' was printed"),
        ]

    def test_known_rows(self):
        table = crossings.build_table(self.results(), "abc1234")
        self.assertEqual(table.splitlines()[0], "# written by make crossings from commit abc1234")
        rows = rows_of(table)
        self.assertEqual(rows[("bench", "figure")], ["ss_cold", "ff_hot_low", "ff_passives_high", "ss_passives_low"])
        self.assertEqual(rows[("term", "vref_ripple_mv")], ["0.87", "1.2", "1.19", "failed"])
        self.assertEqual(rows[("clkbuf", "clkbuf_delay_ps")], ["26.189", "22.6", "failed", "not", "printed"])
        self.assertEqual(rows[("clkbuf", "crossing")], ["0.31227", "0.25", "failed", "0.125..0.5", "of", "2"])
        self.assertEqual(rows[("clkbuf", "tq")][:5], ["1.354e-10..3.854e-10", "of", "2,", "1", "failed"])
        self.assertLess(table.index("term "), table.index("clkbuf "))

    def test_failed_runs_listed(self):
        table = crossings.build_table(self.results(), "abc1234")
        rows = rows_of(table)
        self.assertEqual(rows[("term", "run")], ["ok", "ok", "ok", "failed", "(1)"])
        self.assertEqual(rows[("clkbuf", "run")], ["ok", "ok", "failed", "(2)", "ok"])
        self.assertIn("(1) term, ss_passives_low: signoff: no line 'name = number' was printed\n", table)
        self.assertIn("(2) clkbuf, ff_passives_high: ngspice: Error: no such vector\n", table)

    def test_order_of_results(self):
        results = self.results()
        self.assertEqual(crossings.build_table(results, "abc1234"), crossings.build_table(results[::-1], "abc1234"))

    def test_figure_left_out(self):
        results = crossings.check_missing([
            crossings.Result("term", COLD, figures={"ripple": [0.87], "shift": [0.1]}),
            crossings.Result("term", HOT, figures={"ripple": [1.2], "shift": [0.7]}),
            crossings.Result("term", HIGH, figures={"ripple": [1.19]}),
            crossings.Result("term", LOW, reason="ngspice exited 1"),
            crossings.Result("dff", COLD, figures={"setup": [8.2]}, reason="signoff measured no hold"),
            crossings.Result("dff", HOT, figures={"setup": [6.2], "hold": [0.07]}),
        ])
        self.assertEqual([result.reason for result in results], [
            None, None, "printed no shift, which other settings printed", "ngspice exited 1",
            "signoff measured no hold; printed no hold, which other settings printed", None])
        rows = rows_of(crossings.build_table(results, "abc1234"))
        self.assertEqual(rows[("term", "run")], ["ok", "ok", "failed", "(1)", "failed", "(2)"])
        self.assertEqual(rows[("term", "shift")], ["0.1", "0.7", "not", "printed", "failed"])
        self.assertEqual(rows[("dff", "hold")], ["not", "printed", "0.07", "not", "run", "not", "run"])

    def test_figures_with_reason(self):
        results = self.results()
        results[1].reason = "signoff measured no clock_duty: no line 'clkbuf_duty_pct = number' was printed"
        rows = rows_of(crossings.build_table(results, "abc1234"))
        self.assertEqual(rows[("clkbuf", "run")][:3], ["ok", "failed", "(2)"])
        self.assertEqual(rows[("clkbuf", "clkbuf_delay_ps")][:2], ["26.189", "22.6"])

    def test_bench_not_run(self):
        table = crossings.build_table(self.results()[:3], "abc1234")
        self.assertEqual(rows_of(table)[("clkbuf", "run")], ["ok", "ok", "failed", "(1)", "not", "run"])
        self.assertNotIn("term", table)


class LaneTest(unittest.TestCase):
    def results(self, name, code=1, out="lane"):
        return crossings.lane_results(COLD, code, text_of(name), Path(case(out)))

    def test_options(self):
        self.assertEqual(crossings.lane_at(COLD), ("temp=0",))
        self.assertEqual(crossings.lane_at(HOT), ("temp=100", "vdd=0.665"))
        self.assertEqual(crossings.lane_at(HIGH), ("rscale=1.15", "cscale=1.15"))
        self.assertEqual(crossings.lane_at(LOW), ("rscale=0.85", "cscale=0.85"))

    def test_variants(self):
        self.assertEqual(crossings.variant_of("ss temp=0.0", COLD), "lane")
        self.assertEqual(crossings.variant_of("ss temp=0.0 wirecap=3e-16", COLD), "lane wirecap=3e-16")
        self.assertEqual(crossings.variant_of("ff cscale=1.15 rscale=1.15 wirecap=3e-16", HIGH), "lane wirecap=3e-16")
        self.assertEqual(crossings.variant_of("ff temp=100.0 vdd=0.665", HOT), "lane")
        for label, setting in (("ff temp=0.0", COLD), ("ss temp=100.0", COLD), ("ff cscale=1.15 wirecap=3e-16", HIGH),
                               ("ff cscale=0.85 rscale=1.15", HIGH), ("ff temp=100.0 vdd=0.7", HOT)):
            with self.assertRaisesRegex(crossings.RunFailed, f"at {label}, not at {setting.corner} ", msg=label):
                crossings.variant_of(label, setting)

    def test_known_points(self):
        base, wire = self.results("signoff_lane_ok.txt")
        self.assertEqual((base.bench, wire.bench), ("lane", "lane wirecap=3e-16"))
        self.assertEqual((base.reason, wire.reason), (None, None))
        self.assertEqual(base.figures["eye_height_mv"], [186.988])
        self.assertEqual(wire.figures["eye_height_mv"], [174.318])
        self.assertEqual((base.figures["vga3_code"], wire.figures["vga3_code"]), ([3], [4]))
        self.assertEqual((base.figures["errors"], wire.figures["errors"]), ([0], [2]))
        self.assertEqual(len(base.figures), 9)

    def test_failed_point(self):
        base, wire = self.results("signoff_lane_fault.txt")
        self.assertIsNone(base.figures)
        self.assertTrue(base.reason.startswith("signoff: the command of bench lane exited with 1: lane bench error: "
                                               "lane_training: the logic did not hold trained codes"))
        self.assertIsNone(wire.reason)
        self.assertEqual(wire.figures["eye_width_ui"], [0.3326])

    def test_row_not_measured(self):
        base, wire = self.results("signoff_lane_unmeasured.txt")
        self.assertIsNone(base.reason)
        self.assertTrue(wire.reason.startswith("signoff measured no eye_window_wire_doubled: 1 of 1 runs gave no value: "
                                               "at ss temp=0.0 wirecap=3e-16, no line 'eye_bits = number'"))
        self.assertEqual(wire.figures["bits"], [848])

    def test_missing_folder_fails(self):
        for result in self.results("signoff_lane_ok.txt", out="absent"):
            self.assertIsNone(result.figures)
            self.assertRegex(result.reason, "^no run folder for ss temp=0.0")

    def test_header_without_label_fails(self):
        with self.assertRaisesRegex(crossings.RunFailed, "names no point"):
            self.results("signoff_lane_ok.txt", out="lane_no_label")

    def test_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "spec" / "lane" / "ss_temp_0.0"
            target.mkdir(parents=True)
            (target / "header.spice").write_text("* ss temp=0.0\n")
            (target / "command.log").write_text("errors = 0\neye_height_mv = 186.988mV\n")
            base, wire = crossings.lane_results(COLD, 1, text_of("signoff_lane_ok.txt"), Path(folder))
        self.assertEqual(base.reason, "garbled line: eye_height_mv = 186.988mV")
        self.assertRegex(wire.reason, "^no run folder for ss temp=0.0 wirecap=3e-16")

    def test_signoff_faults(self):
        with self.assertRaisesRegex(crossings.RunFailed, "signoff exited 2: SIGNOFF ERROR: no corner"):
            crossings.lane_results(COLD, 2, "SIGNOFF ERROR: no corner xx\n", Path(case("lane")))
        with self.assertRaisesRegex(crossings.RunFailed, "no summary line for lane"):
            crossings.lane_results(COLD, 0, text_of("signoff_ok.txt"), Path(case("lane")))
        with self.assertRaisesRegex(crossings.RunFailed, "every row met"):
            crossings.lane_results(COLD, 1, text_of("signoff_lane_ok.txt").replace("missed", "met"), Path(case("lane")))

    def test_failed_signoff_is_listed(self):
        original = crossings.signoff
        crossings.signoff = lambda *arguments: (2, "SIGNOFF ERROR: lane.toml has no bench lane\n")
        try:
            with tempfile.TemporaryDirectory() as folder:
                results = crossings.run_lane(HIGH, Path(folder))
        finally:
            crossings.signoff = original
        self.assertEqual([(result.bench, result.setting, result.reason) for result in results],
                         [("lane", HIGH, "signoff exited 2: SIGNOFF ERROR: lane.toml has no bench lane")])

    def test_table(self):
        results = self.results("signoff_lane_fault.txt") + [
            crossings.Result("lane", HOT, figures={"eye_height_mv": [29.6], "vga3_code": [5]}),
            crossings.Result("lane wirecap=3e-16", HOT, figures={"eye_height_mv": [28.4], "vga3_code": [5]}),
            crossings.Result("lane", LOW, reason="signoff: the command of bench lane exited with 1"),
        ]
        table = crossings.build_table(crossings.check_missing(results), "abc1234", "crossings_lane")
        self.assertEqual(table, crossings.build_table(results[::-1], "abc1234", "crossings_lane"))
        lines = table.splitlines()
        self.assertEqual(lines[0], "# written by make crossings_lane from commit abc1234")
        rows = {tuple(cells[:2]): cells[2:] for cells in (re.split(r"\s{2,}", line) for line in lines) if len(cells) == 6}
        self.assertEqual(rows[("lane", "run")], ["failed (1)", "ok", "not run", "failed (2)"])
        self.assertEqual(rows[("lane wirecap=3e-16", "run")], ["ok", "failed (3)", "not run", "not run"])
        self.assertEqual(rows[("lane", "eye_height_mv")], ["failed", "29.6", "not run", "failed"])
        self.assertEqual(rows[("lane wirecap=3e-16", "vga3_code")], ["4", "5", "not run", "not run"])
        self.assertEqual(rows[("lane wirecap=3e-16", "vref_code")], ["34", "not printed", "not run", "not run"])
        self.assertLess(table.index("\nlane  "), table.index("\nlane wirecap=3e-16  "))
        self.assertIn("(1) lane, ss_cold: signoff: the command of bench lane exited with 1: lane bench error: lane_training", table)
        self.assertIn("(3) lane wirecap=3e-16, ff_hot_low: printed no vga1_code, vref_code, model_residual_1 and 4 more, "
                      "which other settings printed\n", table)


class SettingsTest(unittest.TestCase):
    def test_named(self):
        self.assertEqual(crossings.settings_of("ff_passives_high"), [HIGH])
        self.assertEqual(crossings.settings_of("ss_passives_low, ss_cold"), [COLD, LOW])
        self.assertEqual(crossings.settings_of(""), [COLD, HOT, HIGH, LOW])

    def test_unknown_fails(self):
        with self.assertRaisesRegex(ValueError, "no setting ff_cold"):
            crossings.settings_of("ff_passives_high,ff_cold")


if __name__ == "__main__":
    unittest.main()
