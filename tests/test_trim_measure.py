import sys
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
