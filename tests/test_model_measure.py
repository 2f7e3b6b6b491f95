import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
from trim import BenchError  # noqa: E402


class LegSiemens(unittest.TestCase):
    def test_known_legs(self):
        # fixed leg 1.6 kOhm, leg3 adds 0.4 mS, leg0 adds 0.05 mS
        ohms = {"fixed": 1600.0, "leg3": 1 / (1 / 1600 + 4e-4), "leg0": 1 / (1 / 1600 + 5e-5)}
        fixed, legs = model.leg_siemens(ohms)
        self.assertAlmostEqual(fixed, 6.25e-4, places=12)
        self.assertAlmostEqual(legs["leg3"], 4e-4, places=12)
        self.assertAlmostEqual(legs["leg0"], 5e-5, places=12)

    def test_leg_that_raises_the_resistance_fails(self):
        with self.assertRaises(BenchError):
            model.leg_siemens({"fixed": 1600.0, "leg3": 1700.0})

    def test_missing_fixed_leg_fails(self):
        with self.assertRaises(KeyError):
            model.leg_siemens({"leg3": 1000.0})


class NoiseDensity(unittest.TestCase):
    def test_known_density(self):
        # 3 nA and 4 nA at a add to 5 nA; over 1 MHz through a gain of 0.5 that is 10 pA/sqrt(Hz)
        density = model.noise_density(3e-9, 4e-9 * 1000, 1000, 0.5, 1e6)
        self.assertAlmostEqual(density, 1e-11, places=18)

    def test_stage_noise_is_referred_through_its_transimpedance(self):
        low = model.noise_density(0, 1e-6, 2000, 1.0, 1e6)
        high = model.noise_density(0, 1e-6, 1000, 1.0, 1e6)
        self.assertAlmostEqual(high / low, 2.0, places=9)


class GainError(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(model.gain_error(2512, 2240), 0.995, places=3)
        self.assertAlmostEqual(model.gain_error(2240, 2512), 0.995, places=3)

    def test_factor_of_two(self):
        self.assertAlmostEqual(model.gain_error(5024, 2512), 6.0206, places=3)

    def test_zero_fails(self):
        with self.assertRaises(BenchError):
            model.gain_error(0, 2512)


class FoundCode(unittest.TestCase):
    def test_codes(self):
        self.assertEqual(model.found_code(0.0), 0)
        self.assertEqual(model.found_code(15.0), 15)

    def test_not_a_code_fails(self):
        for value in (16.0, -1.0, 7.5):
            with self.assertRaises(BenchError):
                model.found_code(value)


class Agreement(unittest.TestCase):
    def test_equal_figures_pass(self):
        model.check_agreement({"zt_ohms": 2512.0, "code": 9.0}, {"zt_ohms": 2512.0, "code": 9.0})

    def test_differing_figure_fails_in_both_orders(self):
        for first, second in ((2512.0, 2512.1), (2512.1, 2512.0)):
            with self.assertRaises(BenchError):
                model.check_agreement({"zt_ohms": first}, {"zt_ohms": second})

    def test_figure_missing_in_verilator_fails(self):
        with self.assertRaises(KeyError):
            model.check_agreement({"zt_ohms": 2512.0}, {})


class Parameters(unittest.TestCase):
    def test_midband_product(self):
        source = {"input_gain": 0.99, "input_pole_hz": 1.4e9, "a_noise": 1e-7}
        stage = {"ohms_fixed": 1600.0, "ohms_leg3": 1050.0, "ohms_leg2": 1270.0, "ohms_leg1": 1420.0,
                 "ohms_leg0": 1510.0, "stage_ohms": 1100.0, "stage_pole_hz": 1.1e9, "stage_noise": 2e-4}
        post = {"cs1_gain": 1.4, "cs2_gain": 1.9, "buffer_gain": 0.8, "rest_level": 0.32}
        values = model.parameters(source, stage, post)
        self.assertAlmostEqual(values["POST_GAIN"], 2.128, places=9)
        self.assertAlmostEqual(values["STAGE_GBW_OHM_HZ"], 1.21e12, places=0)
        self.assertAlmostEqual(1 / (values["FIXED_SIEMENS"] + values["LEG3_SIEMENS"]), 1050.0, places=6)
        self.assertTrue(math.isfinite(values["NOISE_DENSITY"]))


if __name__ == "__main__":
    unittest.main()
