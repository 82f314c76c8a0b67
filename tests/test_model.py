"""Tests of the model's measurement code: spectrum, block fit, trim, model comparison and decisions."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import converter  # noqa: E402
import decisions  # noqa: E402
import linearity  # noqa: E402
import model_match  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402


class Spectrum(unittest.TestCase):
    count = 2048
    cycles = 1021

    def tone(self, amplitude=511.5):
        index = numpy.arange(self.count)
        return 512 + amplitude * numpy.sin(2 * math.pi * self.cycles * index / self.count + 0.3)

    def test_ideal_quantiser(self):
        sndr, enob = spectrum.sndr(numpy.floor(self.tone()), self.cycles)
        self.assertAlmostEqual(sndr, 61.96, delta=0.4)
        self.assertAlmostEqual(enob, 10.0, delta=0.07)

    def test_known_noise(self):
        # 400 rms against a 400 / sqrt(2) tone: 40 dB below, a factor of 2 would move it by 3 dB
        generator = numpy.random.default_rng(5)
        amplitude = 400.0
        noise = generator.normal(0.0, amplitude / math.sqrt(2) / 100.0, self.count)
        sndr, _ = spectrum.sndr(self.tone(amplitude) + noise, self.cycles)
        self.assertAlmostEqual(sndr, 40.0, delta=0.3)

    def test_wrong_bin_is_no_tone(self):
        sndr, _ = spectrum.sndr(numpy.floor(self.tone()), self.cycles + 2)
        self.assertLess(sndr, -20.0)

    def test_not_coherent(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr(self.tone(), 1024)

    def test_garbled(self):
        record = self.tone()
        record[7] = float("nan")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr(record, self.cycles)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr(self.tone()[:10], 3)


class Distortion(unittest.TestCase):
    count = 2048
    cycles = 101

    def record(self, cycles, *parts):
        """A full-scale tone plus (bin, dBc) parts, each at its own phase."""
        index = numpy.arange(self.count)
        record = 512 + 511.5 * numpy.sin(2 * math.pi * cycles * index / self.count + 0.3)
        for number, (frequency, level_db) in enumerate(parts):
            phase = 2 * math.pi * frequency * index / self.count + 0.7 * number
            record += 511.5 * 10 ** (level_db / 20) * numpy.cos(phase)
        return record

    def figures(self, record, cycles):
        return (spectrum.snr(record, cycles), spectrum.sfdr(record, cycles), spectrum.thd(record, cycles))

    def test_harmonic_above_spur(self):
        record = self.record(self.cycles, (3 * self.cycles, -60), (700, -70))
        numpy.testing.assert_allclose(self.figures(record, self.cycles), (70, 60, -60), atol=0.01)
        sndr, _ = spectrum.sndr(record, self.cycles)
        self.assertAlmostEqual(sndr, -10 * math.log10(1e-6 + 1e-7), delta=0.01)

    def test_spur_above_harmonic(self):
        record = self.record(self.cycles, (3 * self.cycles, -70), (700, -60))
        numpy.testing.assert_allclose(self.figures(record, self.cycles), (60, 60, -70), atol=0.01)

    def test_near_nyquist_folds(self):
        # the second harmonic of 1021 cycles lands in bin 6 and the third in bin 1015
        cycles = 1021
        self.assertEqual(spectrum.harmonic_bins(self.count, cycles)[:4], [6, 1015, 12, 1009])
        record = self.record(cycles, (2 * cycles, -65), (3 * cycles, -70), (300, -80))
        thd = 10 * math.log10(10 ** -6.5 + 10 ** -7)
        numpy.testing.assert_allclose(self.figures(record, cycles), (80, 65, thd), atol=0.01)

    def test_bad_record(self):
        for record in (None, [], ["512", "x"] * 64, [[512.0]] * 128, self.record(self.cycles)[:40]):
            for measure in (spectrum.snr, spectrum.sfdr, spectrum.thd):
                with self.assertRaises(spectrum.SpectrumError):
                    measure(record, self.cycles)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.thd(self.record(self.cycles), 128)


def staircase_values(weights, pedestal, vref=1.4, total=1400.0):
    """Printed values of a block deck whose array has the given weights, for the fit."""
    values = {}
    for frame, difference in enumerate(blocks.STAIRCASE):
        level = {"p": 0.9 + difference / 2, "n": 0.9 - difference / 2}
        top = {}
        for side in "pn":
            top[side] = (level[side] + weights[("high", side, 4)] * (vref - level[side])
                         - weights[("low", side, 4)] * level[side])
        shift = numpy.polynomial.polynomial.polyval(difference, pedestal)
        top["p"] += shift / 2
        top["n"] -= shift / 2
        for side in "pn":
            values[f"held_{frame}_{side}"] = top[side]
        for step, decision in enumerate(blocks.decisions_for(difference)):
            if step < 8:
                lowered, raised = ("p", "n") if decision else ("n", "p")
                top[lowered] -= weights[("high", lowered, 7 - step)] * vref
                top[raised] += weights[("low", raised, 7 - step)] * vref
            else:
                raised = "n" if decision else "p"
                top[raised] += weights[("single", raised, 0)] * vref
            for side in "pn":
                values[f"step_{frame}_{step}_{side}"] = top[side]
    for side in "pn":
        values[f"c_total_{side}"] = total
        for instant, slope in ((1, 8.7e6), (2, -8.7e6)):
            values[f"range_error_{instant}_{side}"] = 1e-4 - 0.3e-9 * slope
            values[f"range_slope_{instant}_{side}"] = slope
        for index in range(3):
            values[f"leak_{index}_{side}"] = 1e-12 * (index + 1)
    for code in range(16):
        values[f"feedthrough_{code}"] = (code - 7) * 1e-4
    return values


class BlockFit(unittest.TestCase):
    def weights(self):
        generator = numpy.random.default_rng(2)
        found = {}
        for side in "pn":
            for half in range(8):
                for kind in ("high", "low"):
                    found[(kind, side, half)] = (1 << half) / 530.0 * (1 + 0.004 * generator.normal())
            found[("single", side, 0)] = 1.02 / 530.0
        return found

    def test_known_array(self):
        weights = self.weights()
        pedestal = [1e-4, -1.2e-3, 0.0, -1.1e-3]
        parameters = blocks.fit_parameters(staircase_values(weights, pedestal), 1.4)
        for (kind, side, half), weight in weights.items():
            name = {"high": "c_high", "low": "c_low"}.get(kind)
            value = parameters["c_single"][side] if kind == "single" else parameters[name][side][half]
            self.assertAlmostEqual(value, weight * 1400.0, delta=1e-6)
        numpy.testing.assert_allclose(parameters["pedestal"], pedestal, atol=1e-9)
        for side in "pn":
            self.assertAlmostEqual(parameters["range_delay"][side], 0.3, delta=1e-6)
        self.assertEqual(parameters["feedthrough"][7], 0.0)
        # a plate that pushes 1 pA into its pin would charge up by 1 pA without it
        self.assertAlmostEqual(parameters["leak_current"]["p"][0], -1e-12)
        self.assertLess(parameters["feedthrough"][6], 0.0)

    def test_missing_value(self):
        values = staircase_values(self.weights(), [0, 0, 0, 0])
        del values["step_3_5_n"]
        with self.assertRaises(blocks.BlockRunError):
            blocks.fit_parameters(values, 1.4)

    def test_step_asymmetry(self):
        # P lowers 0.4% further than it raises, N raises 0.2% further than it lowers
        weights = self.weights()
        weights[("high", "p", 7)] = 128 / 530.0 * 1.002
        weights[("low", "p", 7)] = 128 / 530.0 * 0.998
        weights[("high", "n", 7)] = 128 / 530.0 * 0.999
        weights[("low", "n", 7)] = 128 / 530.0 * 1.001
        parameters = blocks.fit_parameters(staircase_values(weights, [0, 0, 0, 0]), 1.4)
        asymmetry, worst = blocks.step_asymmetry(parameters)
        self.assertAlmostEqual(asymmetry["p"], 0.4, delta=1e-6)
        self.assertAlmostEqual(asymmetry["n"], -0.2, delta=1e-6)
        self.assertAlmostEqual(worst, 0.4, delta=1e-6)

        # the larger one on the other side, and negative
        parameters["c_low"]["n"][7] = parameters["c_high"]["n"][7] * 1.006
        _, worst = blocks.step_asymmetry(parameters)
        self.assertAlmostEqual(worst, 0.5985, delta=1e-3)

    def test_step_asymmetry_garbled(self):
        parameters = blocks.fit_parameters(staircase_values(self.weights(), [0, 0, 0, 0]), 1.4)
        parameters["c_low"]["n"][7] = float("nan")
        with self.assertRaises(blocks.BlockRunError):
            blocks.step_asymmetry(parameters)
        del parameters["c_high"]["p"]
        with self.assertRaises(KeyError):
            blocks.step_asymmetry(parameters)

    def test_decisions(self):
        self.assertEqual(blocks.decisions_for(1.4)[0], 1)
        self.assertEqual(blocks.decisions_for(-0.3)[0], 0)
        self.assertEqual(len(blocks.decisions_for(0.9)), 9)


class ModelComparison(unittest.TestCase):
    def test_largest_in_both_orders(self):
        self.assertEqual(model_match.differences([10, 20, 30], [11, 18, 30]), ([1, -2, 0], 2))
        self.assertEqual(model_match.differences([20, 10, 30], [18, 11, 30]), ([-2, 1, 0], 2))

    def test_sign(self):
        self.assertEqual(model_match.differences([100], [103])[0], [3])

    def test_unequal_lengths(self):
        with self.assertRaises(ValueError):
            model_match.differences([1, 2], [1])


class Trim(unittest.TestCase):
    def trimmed(self, feedthrough):
        parameters = converter.nominal_parameters()
        parameters["noise_sigma"] = 0.47e-3
        parameters["offset"] = 2e-3
        parameters["feedthrough"] = feedthrough
        parameters["leak_current"]["p"] = [60e-12] * 3
        with tempfile.TemporaryDirectory() as work:
            model = converter.Converter(work, parameters)
            return trim.production_trim(model, seed=4)

    def test_known_code_rising(self):
        best, _, movement = self.trimmed([(code - 5) * 1.3e-4 for code in range(16)])
        self.assertEqual(best, 5)
        self.assertLess(movement[0], 0.0)
        self.assertGreater(movement[15], 0.0)

    def test_known_code_falling(self):
        best, _, movement = self.trimmed([(11 - code) * 1.3e-4 for code in range(16)])
        self.assertEqual(best, 11)
        self.assertGreater(movement[0], 0.0)

    def test_garbled_codes(self):
        with self.assertRaises(trim.TrimError):
            trim.code_movement([512] * 4, trim.schedule_for(0.0))

    def test_garbled_parameters(self):
        parameters = converter.nominal_parameters()
        with tempfile.TemporaryDirectory() as work:
            model = converter.Converter(work, parameters)
            model.params_path.write_text("vref 0 0 1.4\nc_total 0 0 notanumber\n")
            with self.assertRaises(converter.ModelError):
                model.convert([(0, 0.0)], trim=8)


if __name__ == "__main__":
    unittest.main()


class Linearity(unittest.TestCase):
    def ramp(self, levels, per_code=8):
        inputs = numpy.linspace(levels[0] - 1.0, levels[-1] + 1.0, (len(levels) + 2) * per_code)
        codes = numpy.searchsorted(levels, inputs, side="right")
        return inputs, codes

    def test_ideal(self):
        levels = numpy.arange(1, 1024, dtype=float)
        dnl, inl = linearity.dnl_inl(linearity.transitions(*self.ramp(levels)))
        self.assertLess(numpy.abs(dnl).max(), 0.2)
        self.assertLess(numpy.abs(inl).max(), 0.2)

    def test_wide_and_missing_code(self):
        levels = numpy.arange(1, 1024, dtype=float)
        levels[500:] += 1.0
        levels[700] = levels[701]
        dnl, inl = linearity.dnl_inl(linearity.transitions(*self.ramp(levels)))
        # code 500 is one LSB wide too many, code 700 is missing
        self.assertAlmostEqual(dnl[499], 1.0, delta=0.2)
        self.assertAlmostEqual(dnl[700], -1.0, delta=0.2)
        self.assertGreater(inl[600], 0.4)

    def test_short_ramp(self):
        inputs, codes = self.ramp(numpy.arange(1, 1024, dtype=float))
        with self.assertRaises(linearity.LinearityError):
            linearity.transitions(inputs[20:], codes[20:])
        with self.assertRaises(linearity.LinearityError):
            linearity.transitions(inputs[::-1], codes[::-1])


class DcSweepParts(unittest.TestCase):
    def test_parts_cover_the_points_once(self):
        import dc_sweep
        self.assertEqual(sum(dc_sweep.PARTS, []), dc_sweep.POINTS)

    def test_current_weighted_by_frames(self):
        import dc_sweep
        parts = [[1, 2, 3], [4, 5]]
        # two frames of 6 uA and one of 9 uA, in both orders
        self.assertAlmostEqual(dc_sweep.mean_current([6.0, 9.0], parts), 7.0)
        self.assertAlmostEqual(dc_sweep.mean_current([9.0, 6.0], parts[::-1]), 7.0)
        with self.assertRaises(dc_sweep.transistor_sequence.SequenceError):
            dc_sweep.mean_current([6.0], parts)
        with self.assertRaises(dc_sweep.transistor_sequence.SequenceError):
            dc_sweep.mean_current([6.0, 9.0], [[1, 2], [3]])

    def test_settings(self):
        import dc_sweep
        values = dc_sweep.settings([0.19, 0.57])
        self.assertEqual(values, {"points": 2, "vd0": 0.19, "vd1": 0.19, "vd2": 0.57})

    def test_figure_once(self):
        import dc_sweep
        self.assertEqual(dc_sweep.figure("i_analog_ua = 6.9\n", "i_analog_ua"), 6.9)
        with self.assertRaises(dc_sweep.transistor_sequence.SequenceError):
            dc_sweep.figure("i_analog_ua = 6.9\ni_analog_ua = 7.0\n", "i_analog_ua")
        with self.assertRaises(dc_sweep.transistor_sequence.SequenceError):
            dc_sweep.figure("nothing\n", "i_analog_ua")


class Decisions(unittest.TestCase):
    """A warm-up frame, then one evaluation per entry: plate difference in V and the decision."""
    vdd = 1.8
    step = 10e-12
    period = 31.25e-9

    def waves(self, cases, kick=0.0):
        count = int((2 + len(cases)) * self.period / self.step)
        time = numpy.arange(count) * self.step
        waves = {name: numpy.zeros(count) for name in decisions.COLUMNS}
        waves["top_p"][:] = 0.9
        waves["top_n"][:] = 0.9
        # valid pulses in the warm-up frame and at the end
        waves["valid"][(time > 0.2 * self.period) & (time < 0.6 * self.period)] = self.vdd
        waves["valid"][time > (1.5 + len(cases)) * self.period] = self.vdd
        for index, (difference, high_p) in enumerate(cases):
            rise = (1 + index) * self.period
            fall = rise + self.period / 2
            held = (time > rise - 5e-9) & (time < fall)
            waves["top_p"][held] = 0.9 + difference / 2
            waves["top_n"][held] = 0.9 - difference / 2
            # a kick against the plates' sign right after the edge, which a late read would take
            kicked = (time > rise + 0.05e-9) & (time < fall)
            waves["top_p"][kicked] -= kick * numpy.sign(difference)
            waves["comp_clk"][(time >= rise) & (time < fall)] = self.vdd
            decided = (time > rise + 1e-9) & (time < fall + 5e-9)
            waves["comp_p"][decided] = self.vdd * high_p
            waves["comp_n"][decided] = self.vdd * (1 - high_p)
        return time, waves

    def test_known_worst_both_orders(self):
        cases = [(3e-3, 1), (-2e-3, 1), (0.7e-3, 0), (-4e-3, 0)]
        judged, worst = decisions.against(*self.waves(cases), self.vdd)
        self.assertEqual(len(judged), 4)
        self.assertAlmostEqual(worst, 2e-3, delta=1e-6)
        judged, worst = decisions.against(*self.waves(cases[::-1]), self.vdd)
        self.assertAlmostEqual(worst, 2e-3, delta=1e-6)
        self.assertEqual([high_p for _, _, high_p in judged], [0, 0, 1, 1])

    def test_sign_of_the_plates(self):
        # one right decision at 3 mV and one wrong at 0.5 mV; swapped plates would give 3 mV
        time, waves = self.waves([(3e-3, 1), (0.5e-3, 0)])
        self.assertAlmostEqual(decisions.against(time, waves, self.vdd)[1], 0.5e-3, delta=1e-6)
        waves["top_p"], waves["top_n"] = waves["top_n"], waves["top_p"]
        self.assertAlmostEqual(decisions.against(time, waves, self.vdd)[1], 3e-3, delta=1e-6)

    def test_read_before_the_edge(self):
        # a 10 mV kick after the edge must not count
        judged, worst = decisions.against(*self.waves([(1e-3, 1), (-1e-3, 0)], kick=10e-3), self.vdd)
        self.assertEqual(worst, 0.0)
        self.assertAlmostEqual(judged[0][1], 1e-3, delta=1e-6)

    def test_went_against(self):
        self.assertTrue(decisions.went_against(-1e-4, 1))
        self.assertTrue(decisions.went_against(1e-4, 0))
        self.assertFalse(decisions.went_against(1e-4, 1))
        self.assertFalse(decisions.went_against(-1e-4, 0))
        self.assertFalse(decisions.went_against(0.0, 1))

    def test_none_against(self):
        self.assertEqual(decisions.against(*self.waves([(1e-3, 1), (-1e-3, 0)]), self.vdd)[1], 0.0)

    def test_undecided_outputs(self):
        time, waves = self.waves([(1e-3, 1)])
        waves["comp_n"][:] = waves["comp_p"]
        with self.assertRaises(decisions.DecisionError):
            decisions.against(time, waves, self.vdd)

    def test_no_frame(self):
        time, waves = self.waves([(1e-3, 1)])
        waves["valid"][:] = 0.0
        with self.assertRaises(decisions.DecisionError):
            decisions.against(time, waves, self.vdd)

    def test_file(self):
        time, waves = self.waves([(2e-3, 0), (1e-3, 1)])
        table = numpy.column_stack([column for name in decisions.COLUMNS for column in (time, waves[name])])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "decisions.txt"
            numpy.savetxt(path, table)
            read_time, read_waves = decisions.read_waveforms(path)
            self.assertAlmostEqual(decisions.against(read_time, read_waves, self.vdd)[1], 2e-3, delta=1e-6)
            numpy.savetxt(path, table[:, :-2])
            with self.assertRaises(decisions.DecisionError):
                decisions.read_waveforms(path)
            garbled = table.copy()
            garbled[40, 3] = numpy.nan
            numpy.savetxt(path, garbled)
            with self.assertRaises(decisions.DecisionError):
                decisions.read_waveforms(path)
            path.write_text("time value\n")
            with self.assertRaises(decisions.DecisionError):
                decisions.read_waveforms(path)
        with self.assertRaises(decisions.DecisionError):
            decisions.read_waveforms(Path("no_such_folder") / "decisions.txt")
