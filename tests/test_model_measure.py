import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
from trim import BenchError  # noqa: E402


FIXED = 5e-4
LEGS = {"leg3": 3e-4, "leg2": 1.4e-4, "leg1": 6.5e-5, "leg0": 3e-5}


def synthetic(loop_ohms):
    return {code: model.stage_ohms(code, FIXED, LEGS, loop_ohms) for code in range(16)}


class ArrayEquation(unittest.TestCase):
    def test_conductance_of_clear_bits(self):
        self.assertAlmostEqual(model.conductance(15, FIXED, LEGS), 5e-4, places=12)
        self.assertAlmostEqual(model.conductance(7, FIXED, LEGS), 8e-4, places=12)
        self.assertAlmostEqual(model.conductance(14, FIXED, LEGS), 5.3e-4, places=12)
        self.assertAlmostEqual(model.conductance(0, FIXED, LEGS), 1.035e-3, places=12)

    def test_loop_lowers_the_transimpedance(self):
        # 2 kOhm of array with a loop gain of 4 (G R = 0.25) gives 1.6 kOhm
        self.assertAlmostEqual(model.stage_ohms(15, FIXED, LEGS, 500.0), 1600.0, places=6)
        self.assertAlmostEqual(model.array_conductance(1600.0, 500.0), 5e-4, places=12)
        self.assertAlmostEqual(model.array_conductance(2000.0, 0.0), 5e-4, places=12)


class StageFit(unittest.TestCase):
    def test_recovers_legs_and_loop(self):
        for loop_ohms in (0.0, 400.0, 1500.0):
            fixed, legs, loop = model.stage_fit(synthetic(loop_ohms))
            self.assertAlmostEqual(fixed, FIXED, places=9)
            for name, value in LEGS.items():
                self.assertAlmostEqual(legs[name], value, places=9)
            self.assertAlmostEqual(loop, loop_ohms, delta=1e-3)

    def test_code_0_above_its_legs_fails(self):
        ohms = synthetic(0.0)
        ohms[0] *= 1.05
        with self.assertRaises(BenchError):
            model.stage_fit(ohms)

    def test_leg_that_raises_the_resistance_fails(self):
        ohms = synthetic(400.0)
        ohms[7] = ohms[15] * 1.1
        with self.assertRaises(BenchError):
            model.stage_fit(ohms)

    def test_missing_code_fails(self):
        ohms = synthetic(400.0)
        del ohms[11]
        with self.assertRaises(KeyError):
            model.stage_fit(ohms)

    def test_law_error_picks_the_worst_code(self):
        exact = synthetic(400.0)
        self.assertAlmostEqual(model.leg_law_error(exact, FIXED, LEGS, 400.0), 0.0, places=9)
        for low, high in ((3, 9), (9, 3)):
            off = dict(exact)
            off[low] *= 10 ** (0.1 / 20)
            off[high] *= 10 ** (-0.3 / 20)
            self.assertAlmostEqual(model.leg_law_error(off, FIXED, LEGS, 400.0), 0.3, places=6)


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
        stage = {f"ohms_code{code}": ohms for code, ohms in synthetic(400.0).items()}
        stage.update({"stage_ohms": 1100.0, "stage_pole_hz": 1.1e9, "stage_noise": 2e-4})
        post = {"cs1_gain": 1.4, "cs2_gain": 1.9, "buffer_gain": 0.8, "rest_level": 0.32}
        values = model.parameters(source, stage, post, model.stage_fit(model.stage_codes(stage)))
        self.assertAlmostEqual(values["POST_GAIN"], 2.128, places=9)
        self.assertAlmostEqual(values["STAGE_GBW_OHM_HZ"], 1.21e12, places=0)
        self.assertAlmostEqual(values["LEG3_SIEMENS"], 3e-4, places=9)
        self.assertAlmostEqual(values["LOOP_OHMS"], 400.0, delta=1e-3)
        self.assertTrue(math.isfinite(values["NOISE_DENSITY"]))


if __name__ == "__main__":
    unittest.main()
