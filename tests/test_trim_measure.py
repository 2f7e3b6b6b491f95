import math
import sys
import tempfile
import unittest
from pathlib import Path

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


if __name__ == "__main__":
    unittest.main()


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
