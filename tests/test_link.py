import json
import os
import sys
import tempfile
import unittest
from dataclasses import replace

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))

from model import channel as board  # noqa: E402
from model import lane as lanemodel  # noqa: E402
from model import link  # noqa: E402
from model import measure  # noqa: E402

CASE = os.path.join(HERE, "cases", "link_single_tap.json")


def single_tap(**changes):
    """Params with lane 2's response a single tap, and lanes 1 and 3 coupled onto lane
    2's pad as a tap pair of no dc (a differentiated pulse), which their VGAs cancel
    at codes 4 and 2."""
    with open(CASE) as handle:
        case = json.load(handle)
    taps, main = case["taps"], case["precursors"]
    pulses = np.zeros((2, 3, 8, 4, 2, taps))
    pulses[:, 1, :, 1, :, main] = case["victim"]
    doublet = np.array([1.0, -1.0])
    pulses[:, 1, :, 0, :, main:main + 2] = case["crosstalk"]["1"] * doublet
    pulses[:, 1, :, 2, :, main:main + 2] = case["crosstalk"]["3"] * doublet
    codes = np.arange(8)
    pulses[:, 0, :, 0, :, main:main + 2] = (case["vga_step"]["1"] * codes)[None, :, None, None] * doublet
    pulses[:, 2, :, 2, :, main:main + 2] = (case["vga_step"]["3"] * codes)[None, :, None, None] * doublet
    ratios = np.array([np.abs(case["crosstalk"][lane] + case["vga_step"][lane] * codes) / case["crosstalk"][lane]
                       for lane in ("1", "3")])
    values = dict(
        rate=case["rate"], pulses=pulses, slopes=np.zeros_like(pulses), tails=np.zeros(pulses.shape[:5]),
        precursors=main, lf_gain=case["lf_gain"], offsets=np.zeros(2),
        trim_levels=(np.arange(128) - 64) * case["trim_step"],
        dac_levels=case["dac_top"] - np.arange(64) * case["dac_step"],
        tracking_tau=case["tracking_tau"], tap_mean=case["tap_mean"], tap_parked=case["tap_parked"],
        noise_rms=0.0, jitter_rms=0.0, sample_times=np.full(2, 0.5 / case["rate"]),
        settle_ns=case["settle_ns"], adder_ratios=ratios)
    values.update(changes)
    return link.LinkParams(**values)


def awake(**changes):
    """A link whose bias has settled, so that its first word is already decided."""
    changes.setdefault("settle_ns", 0.0)
    return link.Link(single_tap(**changes))


def running(**fields):
    values = dict(pd=0, clk_en=1, refsel=1, vref=37)
    values.update(fields)
    return link.Controls(**values)


def bits_of(words):
    return np.array([(word >> bit) & 1 for word in words for bit in range(8)], dtype=np.int8)


def spread(model, controls, words=300):
    for _ in range(50):
        model.word(controls)
    levels = []
    for _ in range(words):
        model.word(controls)
        levels.append(model.levels(controls))
    return np.ptp(np.concatenate(levels))


class DecisionTest(unittest.TestCase):

    def test_single_tap_gives_the_sent_bits(self):
        model = awake()
        controls = running(partner_prbs=0b0010)
        words = [model.word(controls) for _ in range(80)]
        found = measure.align(bits_of(words), measure.prbs(7, 600), 16)
        self.assertEqual(found.errors, 0)
        self.assertEqual(found.latency, 1)

    def test_threshold_above_the_signal_reads_zeros(self):
        model = awake()
        high = running(partner_prbs=0b1111, trim0=127, trim180=127)
        low = running(partner_prbs=0b1111, trim0=0, trim180=0)
        self.assertEqual({model.word(high) for _ in range(50)}, {0})
        self.assertEqual({model.word(low) for _ in range(50)}, {255})

    def test_offset_moves_the_trim_point_of_its_own_slicer(self):
        def midpoints(offsets):
            model = awake(offsets=offsets, noise_rms=3e-3)
            points = []
            for slicer in range(2):
                shares = []
                for code in range(52, 77):
                    controls = running(refsel=0, trim0=code, trim180=code)
                    bits = bits_of([model.word(controls) for _ in range(400)])
                    shares.append(bits[slicer::2].mean())
                levels = model.params.trim_levels[52:77]
                points.append(np.interp(0.5, np.array(shares[::-1]), levels[::-1]))
            return np.array(points)

        base = midpoints((0.0, 0.0))
        self.assertLess(np.abs(base).max(), 1e-3)
        np.testing.assert_allclose(midpoints((0.01, 0.0)) - base, [0.01, 0.0], atol=1e-3)
        np.testing.assert_allclose(midpoints((0.0, -0.01)) - base, [0.0, -0.01], atol=1e-3)

    def test_parked_lines_do_not_toggle(self):
        model = awake()
        self.assertLess(spread(model, running(partner_prbs=0)), 1e-12)
        self.assertAlmostEqual(spread(model, running(partner_prbs=0b0001)), 0.08, places=9)
        model.ignored_partner_bits = 0b0001
        self.assertLess(spread(model, running(partner_prbs=0b0001)), 1e-12)

    def test_parked_level_with_tracking_is_zero(self):
        model = awake()
        controls = running(refsel=0, partner_prbs=0)
        for _ in range(2000):
            model.word(controls)
        np.testing.assert_allclose(model.levels(controls), 0.0, atol=1e-9)

    def test_tracking_follows_the_data_mean(self):
        model = awake()
        controls = running(refsel=0, partner_prbs=0b0010)
        for _ in range(2000):
            model.word(controls)
        # PRBS7 holds 64 ones and 63 zeros
        self.assertAlmostEqual(model.vref(controls), 0.6 + 0.1 / 127, delta=5e-4)

    def test_changing_controls_give_the_same_words(self):
        held = awake(noise_rms=0.0)
        moved = awake(noise_rms=0.0)
        controls = running(partner_prbs=0b1111, vga1=3, vga3=1)
        first, second = [], []
        for index in range(300):
            first.append(held.word(controls))
            moved.coupling_scale = {1: 1.0, 3: 1.0 + 1e-12 * (index % 2)}
            second.append(moved.word(controls))
        self.assertEqual(first, second)

    def test_reference_error_scales_by_the_low_frequency_gain(self):
        params = single_tap()
        model = link.Link(params)
        first = model.levels(running(vref=10))
        second = model.levels(running(vref=20))
        np.testing.assert_allclose(second - first, 10 * 0.0027 * params.lf_gain, rtol=1e-9)

    def test_partner_delay_in_words(self):
        def first_change(delay_ns):
            model = awake()
            model.partner_delay_ns = delay_ns
            quiet = running(trim0=70, trim180=70)
            for _ in range(10):
                model.word(quiet)
            toggling = running(trim0=70, trim180=70, partner_prbs=0b0010)
            words = [model.word(toggling) for _ in range(100)]
            return next(index for index, word in enumerate(words) if word != 255)

        self.assertEqual(first_change(20.0) - first_change(0.0), 40)
        self.assertEqual(first_change(5.0) - first_change(0.0), 10)

    def test_swapped_neighbours_swap_the_cancelling_vga(self):
        for swapped, vga1_best, vga3_best in ((False, 4, None), (True, None, 2)):
            model = awake()
            model.swap_neighbours = swapped
            first = [spread(model, running(partner_prbs=0b0001, vga1=code), 40) for code in range(8)]
            third = [spread(model, running(partner_prbs=0b0001, vga3=code), 40) for code in range(8)]
            if vga1_best is not None:
                self.assertEqual(int(np.argmin(first)), vga1_best)
                self.assertAlmostEqual(np.ptp(third), 0.0, places=12)
            else:
                self.assertEqual(int(np.argmin(third)), vga3_best)
                self.assertAlmostEqual(np.ptp(first), 0.0, places=12)

    def test_coupling_scale_moves_the_optimum(self):
        model = awake()
        model.coupling_scale = {1: 0.5, 3: 1.0}
        first = [spread(model, running(partner_prbs=0b0001, vga1=code), 40) for code in range(8)]
        self.assertEqual(int(np.argmin(first)), 2)
        self.assertAlmostEqual(min(first), 0.0, places=12)

    def test_trained_partner_sends_seeded_payload(self):
        words = []
        for _ in range(2):
            model = link.Link(single_tap(settle_ns=0.0), seed=5)
            words.append([model.word(running(partner_prbs=0b1111, trained=1)) for _ in range(100)])
        self.assertEqual(words[0], words[1])
        with self.assertRaises(measure.MeasureError):
            measure.align(bits_of(words[0]), measure.prbs(7, 900), 16)
        self.assertAlmostEqual(bits_of(words[0]).mean(), 0.5, delta=0.05)

    def test_power_down_and_settle(self):
        model = link.Link(single_tap())
        down = running(pd=1, trim0=127, trim180=127)
        up = running(trim0=127, trim180=127)
        asleep = [model.word(down) for _ in range(20)]
        woken = [model.word(up) for _ in range(100)]
        self.assertGreater(len(set(asleep)), 10)
        self.assertGreaterEqual(sum(word != 0 for word in woken[:60]), 55)
        self.assertEqual(set(woken[60:]), {0})

    def test_stopped_clock_holds_the_word(self):
        model = awake()
        controls = running(partner_prbs=0b0010)
        last = [model.word(controls) for _ in range(30)][-1]
        stopped = running(partner_prbs=0b0010, clk_en=0)
        self.assertEqual({model.word(stopped) for _ in range(20)}, {last})
        self.assertAlmostEqual(model.time_ns, 25.0)

    def test_inverted_path_still_reads_ones(self):
        params = single_tap(settle_ns=0.0)
        inverted = replace(params, pulses=-params.pulses, lf_gain=-params.lf_gain, polarity=-1)
        model = link.Link(inverted)
        words = [model.word(running(partner_prbs=0b0010)) for _ in range(80)]
        self.assertEqual(measure.align(bits_of(words), measure.prbs(7, 600), 16).errors, 0)

    def test_adder_residual(self):
        model = awake()
        self.assertAlmostEqual(model.adder_residual(1, 4), 0.0)
        self.assertAlmostEqual(model.adder_residual(3, 2), 0.0)
        self.assertAlmostEqual(model.adder_residual(1, 2), 0.5)
        with self.assertRaises(link.LinkError):
            model.adder_residual(2, 1)


def flat_receiver(sign=1.0, pole=2.5e9):
    """Lane 2's path flat, each neighbour's an ideal high-pass at pole with a gain of
    code / 10, which cancels far-end crosstalk near code 5, all times sign."""
    freqs = np.logspace(6, np.log10(60e9), 200)
    high_pass = 1j * (freqs / pole) / (1 + 1j * freqs / pole)
    paths = {}
    for code in range(8):
        paths[code] = sign * np.stack([code / 10 * high_pass, np.ones(len(freqs), dtype=complex),
                                       code / 10 * high_pass], axis=1)
    return lanemodel.Receiver(freqs, paths, paths)


class BuilderTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.line = board.fit_tan_delta(board.Channel.build())
        cls.corner = lanemodel.Corner("tt", 0.7, 1.0, 1.0, 0.4, 15e-12, 50.0, 150e-15)

    def build(self, sign=1.0):
        model = lanemodel.LaneModel(self.line, self.corner, flat_receiver(sign))
        responses = link.build_responses(model, 16e9)
        params = link.build_params(responses, trim_levels=(np.arange(128) - 64) * 2e-3,
                                   dac_levels=0.7 - np.arange(64) * 2.7e-3, tracking_tau=(50e-9, 0.0),
                                   noise_rms=0.0, jitter_rms=0.0, settle_ns=0.0)
        return responses, params

    def test_levels_of_a_flat_receiver(self):
        responses, params = self.build()
        self.assertAlmostEqual(params.lf_gain, 2.0)
        self.assertEqual(params.polarity, 1)
        # the line's copper takes a little of the 0.1 V that the tap falls in data
        self.assertTrue(0.7 - 0.1 < params.tap_mean < 0.7 - 0.095)
        parked = params.pulses[0, 1, 0, 1, 0].sum() + params.tails[0, 1, 0, 1, 0]
        self.assertAlmostEqual(parked, params.lf_gain * (params.tap_parked - params.tap_mean), delta=1e-4)
        main = params.pulses[0, 1, 0, 1, 0, params.precursors]
        self.assertTrue(0.05 < main < 0.2)
        np.testing.assert_allclose(params.adder_ratios[:, 0], 1.0)
        self.assertLess(params.adder_ratios[0].min(), 0.9)

    def test_inverting_receiver(self):
        words = []
        for sign in (1.0, -1.0):
            _, params = self.build(sign)
            self.assertAlmostEqual(params.lf_gain, 2.0 * sign)
            self.assertEqual(params.polarity, sign)
            model = link.Link(params)
            code = int(round((0.7 - params.tap_mean) / 2.7e-3))
            words.append([model.word(running(vref=code, partner_prbs=0b0010)) for _ in range(120)])
        self.assertEqual(words[0], words[1])
        self.assertGreater(len(set(words[0])), 20)


class GarbledParamsTest(unittest.TestCase):

    def test_wrong_pulse_shape(self):
        params = single_tap()
        with self.assertRaises(link.LinkError):
            single_tap(pulses=params.pulses[:, :2], slopes=params.slopes[:, :2])

    def test_short_trim_table(self):
        with self.assertRaises(link.LinkError):
            single_tap(trim_levels=np.zeros(64))

    def test_falling_trim_table(self):
        with self.assertRaises(link.LinkError):
            single_tap(trim_levels=-np.arange(128) * 1e-3)

    def test_not_a_number(self):
        with self.assertRaises(link.LinkError):
            single_tap(noise_rms=float("nan"))

    def test_missing_field(self):
        params = single_tap()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.npz")
            link.save_params(path, params)
            again = link.load_params(path)
            np.testing.assert_array_equal(again.pulses, params.pulses)
            with np.load(path) as stored:
                values = {key: stored[key] for key in stored.files if key != "dac_levels"}
            np.savez(path, **values)
            with self.assertRaises(link.LinkError):
                link.load_params(path)

    def test_trim_code_out_of_range(self):
        model = awake()
        with self.assertRaises(link.LinkError):
            model.word(running(trim0=128))


if __name__ == "__main__":
    unittest.main()
