import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


class ReadValues(unittest.TestCase):
    def test_known_values(self):
        text = "zt_midband          =  2.512000e+03\nbw_hz = 8.5e8\n"
        self.assertEqual(trim.read_values(text, ["zt_midband", "bw_hz"]), {"zt_midband": 2512.0, "bw_hz": 8.5e8})

    def test_missing_name_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.read_values("bw_hz = 8.5e8\n", ["zt_midband"])

    def test_garbled_value_fails(self):
        for text in ("zt_midband = 2.5e+0x3\n", "zt_midband = nan\n", "zt_midband = \n"):
            with self.assertRaises(trim.BenchError):
                trim.read_values(text, ["zt_midband"])

    def test_repeated_name_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.read_values("bw_hz = 1\nbw_hz = 2\n", ["bw_hz"])

    def test_prefix_of_another_name_is_not_taken(self):
        self.assertEqual(trim.read_values("rest_x = 5\nrest = 1\n", ["rest"]), {"rest": 1.0})


class Decibels(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(trim.decibels(2512), 68.0003, places=3)
        self.assertAlmostEqual(trim.decibels(2), 6.0206, places=3)

    def test_non_positive_fails(self):
        for ratio in (0, -1):
            with self.assertRaises(trim.BenchError):
                trim.decibels(ratio)


class TrimRange(unittest.TestCase):
    def test_up_and_down(self):
        up, down = trim.trim_range(1800, 2512, 3700)
        self.assertAlmostEqual(up, 20 * 0.16818, places=2)
        self.assertAlmostEqual(down, 2.8946, places=3)

    def test_swapped_ends_show_negative(self):
        up, down = trim.trim_range(3700, 2512, 1800)
        self.assertLess(up, 0)
        self.assertLess(down, 0)


class Overshoot(unittest.TestCase):
    def test_falling_pulse(self):
        # rest 0.40 V, settles 50 mV lower, dips 5 mV further: 10 %
        self.assertAlmostEqual(trim.overshoot(0.40, 0.35, 0.345), 10.0, places=6)

    def test_rising_pulse(self):
        self.assertAlmostEqual(trim.overshoot(0.40, 0.45, 0.455), 10.0, places=6)

    def test_no_overshoot_is_zero_not_negative(self):
        self.assertEqual(trim.overshoot(0.40, 0.35, 0.35), 0.0)

    def test_factor_of_two(self):
        self.assertAlmostEqual(trim.overshoot(0.40, 0.35, 0.34), 20.0, places=6)

    def test_no_step_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.overshoot(0.40, 0.40, 0.39)


class Response(unittest.TestCase):
    def values(self, rest, plateau, lowest, highest):
        return {"zt_midband": 2512.0, "bw_hz": 8.5e8, "zt_highest": 2512.0 * 1.05,
                "rest": rest, "plateau": plateau, "lowest": lowest, "highest": highest}

    def test_falling_step_reads_the_dip(self):
        figures = trim.response(self.values(0.40, 0.35, 0.345, 0.40))
        self.assertAlmostEqual(figures["overshoot_pct"], 10.0, places=6)
        self.assertAlmostEqual(figures["bw_mhz"], 850.0)
        self.assertAlmostEqual(figures["peaking_db"], 20 * math.log10(1.05))

    def test_rising_step_reads_the_peak(self):
        figures = trim.response(self.values(0.40, 0.45, 0.40, 0.455))
        self.assertAlmostEqual(figures["overshoot_pct"], 10.0, places=6)

    def test_undershoot_is_not_overshoot(self):
        # a falling step that swings back above its plateau before settling
        figures = trim.response(self.values(0.40, 0.35, 0.35, 0.36))
        self.assertEqual(figures["overshoot_pct"], 0.0)

    def test_no_step_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.response(self.values(0.40, 0.40, 0.39, 0.41))


class Peaking(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(trim.peaking(1000, 1122.02), 1.0, places=3)

    def test_droop_is_zero(self):
        self.assertEqual(trim.peaking(1000, 1000), 0.0)


class CodeFromBits(unittest.TestCase):
    def test_codes(self):
        self.assertEqual(trim.code_from_bits([1, 0, 0, 0]), 8)
        self.assertEqual(trim.code_from_bits([0, 0, 0, 1]), 1)
        self.assertEqual(trim.code_from_bits([1, 1, 1, 1]), 15)
        self.assertEqual(trim.code_from_bits([0.01, 0.99, 0.0, 1.0]), 5)

    def test_mid_rail_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.code_from_bits([1, 0.5, 0, 0])

    def test_out_of_range_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.code_from_bits([1, 0, 0, 1.5])


class LoopGain(unittest.TestCase):
    def runs(self, gain, source_ohms, load_ohms):
        """Break voltages and currents of an amplifier of gain -gain with output resistance
        source_ohms, fed back through a wire to a load of load_ohms."""
        conductance = 1 / load_ohms + (gain + 1) / source_ohms
        v1 = (gain / source_ohms + 1 / load_ohms) / conductance
        v2 = 1 / conductance
        return v1, (v1 - 1) / load_ohms, v2, v2 / load_ohms

    def test_known_answer(self):
        gain = trim.loop_gain(*self.runs(10, 1000, 3000))
        self.assertAlmostEqual(gain.real, 7.5, places=9)
        self.assertAlmostEqual(gain.imag, 0, places=9)

    def test_doubled_gain_is_seen(self):
        self.assertGreater(trim.loop_gain(*self.runs(20, 1000, 3000)).real, 1.9 * 7.5)


class LoopFigures(unittest.TestCase):
    def sweep(self, low_gain, poles):
        frequencies = [1e6 * 10 ** (k / 20) for k in range(81)]
        gains = []
        for frequency in frequencies:
            value = complex(low_gain)
            for pole in poles:
                value /= 1 + 1j * frequency / pole
            gains.append(value)
        return frequencies, gains

    def test_one_pole(self):
        # 10 at DC, pole at 10 MHz: crossover near 99.5 MHz, margin near 90 degrees
        low, crossover, margin = trim.loop_figures(*self.sweep(10, [10e6]))
        self.assertAlmostEqual(low, 20 * math.log10(10 / math.sqrt(2)), places=2)
        self.assertAlmostEqual(crossover / 1e6, 99.5, delta=1)
        self.assertAlmostEqual(margin, 180 - math.degrees(math.atan(99.5 / 10)), delta=0.5)

    def test_second_pole_lowers_margin(self):
        _, _, one = trim.loop_figures(*self.sweep(100, [1e6]))
        _, _, two = trim.loop_figures(*self.sweep(100, [1e6, 100e6]))
        # unity near 78.6 MHz, where the poles take 89.3 and 38.2 degrees
        self.assertAlmostEqual(two, 180 - 89.27 - 38.17, delta=0.5)
        self.assertLess(two, one - 30)

    def test_margin_past_180_degrees_is_negative(self):
        # three equal poles at 1 MHz with a gain of 1000: unity near 9.95 MHz, where
        # they take 3 x 84.3 degrees, so the margin is about -73 degrees
        _, crossover, margin = trim.loop_figures(*self.sweep(1000, [1e6, 1e6, 1e6]))
        self.assertAlmostEqual(crossover / 1e6, 9.95, delta=0.1)
        self.assertAlmostEqual(margin, 180 - 3 * math.degrees(math.atan(9.95)), delta=0.5)

    def test_never_below_unity_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.loop_figures(*self.sweep(1e6, [1e6]))

    def test_below_unity_at_start_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.loop_figures(*self.sweep(0.5, [1e6]))

    def test_missing_point_fails(self):
        frequencies, gains = self.sweep(10, [10e6])
        with self.assertRaises(trim.BenchError):
            trim.loop_figures(frequencies[:5], gains[:5])


class ReadSweep(unittest.TestCase):
    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweep"
            path.write_text(" 1e6 1 0 1e6 2 0\n 2e6 1 0\n")
            with self.assertRaises(trim.BenchError):
                trim.read_sweep(path)

    def test_known_values(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweep"
            path.write_text(" 1e6 1 -2 1e6 3 4\n")
            self.assertEqual(trim.read_sweep(path), ([1e6], [complex(1, -2)], [complex(3, 4)]))


class LogicLevel(unittest.TestCase):
    def test_levels(self):
        self.assertTrue(trim.logic_level(0.98))
        self.assertFalse(trim.logic_level(0.01))

    def test_mid_rail_fails(self):
        for level in (0.5, 1.5, -0.5):
            with self.assertRaises(trim.BenchError):
                trim.logic_level(level)


SEARCH_LOG = "finished_level = 1\nrejected_level = {rejected}\nbit3 = 1\nbit2 = 1\nbit1 = 1\nbit0 = 1\n"


class RejectedSearch(unittest.TestCase):
    def search(self, rejected):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), \
                mock.patch.object(trim, "place_image"), \
                mock.patch.object(trim, "preamble", return_value=""), \
                mock.patch.object(trim, "run", return_value=SEARCH_LOG.format(rejected=rejected)):
            return trim.search_result()

    def test_flag_is_read(self):
        self.assertEqual(self.search(1), (15, True))
        self.assertEqual(self.search(0), (15, False))

    def test_unknown_flag_fails(self):
        with self.assertRaises(trim.BenchError):
            self.search(0.5)

    def test_scored_line(self):
        self.assertEqual(trim.scored_line("zt_trimmed_db", 2512, False), f"zt_trimmed_db = {trim.decibels(2512):.4f}")
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            self.assertIsNone(trim.scored_line("zt_held_db", 2512, True, "production search"))
        self.assertIn("zt_held_db is left out, because the production search rejected", errors.getvalue())

    def bench(self, rejected):
        """What the bench prints to stdout and stderr with the search and the runs at each code replaced."""
        def linear(code):
            return {"zt_ohm": 2300 + 20 * code, "dc_ohm": 2300 + 20 * code, "bw_mhz": 850.0,
                    "peaking_db": 0.5, "overshoot_pct": 10.0, "noise_na": 290.0}

        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.object(trim, "search_result", return_value=(15, rejected)), \
                mock.patch.object(trim, "linear", side_effect=linear), \
                mock.patch.object(trim, "mismatch_sample", return_value=True), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            trim.main(held_code=False)
        return output.getvalue(), errors.getvalue()

    def test_rejected_search_leaves_out_the_trimmed_figure(self):
        output, errors = self.bench(True)
        values = trim.read_values(output, ["code", "out_of_range", "zt_untrimmed_db", "noise_na", "dc_step_error_db"])
        self.assertEqual(values["out_of_range"], 1)
        self.assertNotIn("zt_trimmed_db =", output)
        self.assertIn("zt_trimmed_db", errors)
        self.assertEqual(output.count("bw_mhz ="), 3)

    def test_accepted_search_prints_the_trimmed_figure(self):
        output, errors = self.bench(False)
        values = trim.read_values(output, ["out_of_range", "zt_trimmed_db"])
        self.assertEqual(values["out_of_range"], 0)
        self.assertAlmostEqual(values["zt_trimmed_db"], trim.decibels(2600), places=3)
        self.assertEqual(errors, "")

    def held(self, rejected):
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.object(trim, "search_result", return_value=(12, rejected)), \
                mock.patch.object(trim, "held", return_value=2512.0), \
                mock.patch.object(trim, "at_production", return_value=False), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            trim.held_only()
        return output.getvalue(), errors.getvalue()

    def test_rejected_production_search_leaves_out_the_held_figure(self):
        output, errors = self.held(True)
        values = trim.read_values(output, ["production_code", "production_out_of_range"])
        self.assertEqual(values, {"production_code": 12, "production_out_of_range": 1})
        self.assertNotIn("zt_held_db =", output)
        self.assertIn("zt_held_db", errors)

    def test_accepted_production_search_prints_the_held_figure(self):
        output, errors = self.held(False)
        self.assertAlmostEqual(trim.read_values(output, ["zt_held_db"])["zt_held_db"], trim.decibels(2512), places=3)
        self.assertEqual(errors, "")


if __name__ == "__main__":
    unittest.main()
