import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import record_model  # noqa: E402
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


TYPICAL = {
    "INPUT_GAIN": 0.99, "INPUT_POLE_HZ": 1.1e9, "INPUT_Q": 0.6,
    "FIXED_SIEMENS": FIXED, "LEG3_SIEMENS": 3e-4, "LEG2_SIEMENS": 1.4e-4, "LEG1_SIEMENS": 6.5e-5,
    "LEG0_SIEMENS": 3e-5, "LOOP_OHMS": 400.0, "STAGE_GBW_OHM_HZ": 1.35e12,
    "LEG3_FARADS": 6e-14, "LEG2_FARADS": 2.6e-14, "LEG1_FARADS": 1e-14, "LEG0_FARADS": 4e-15,
    "STAGE_S2_FARAD_SECONDS": 8e-24, "STAGE_S2_SECONDS_SQUARED": 2.7e-20,
    "POST_GAIN": 1.43, "POST_ZERO_HZ": 6.8e8, "POST_POLE_HZ": 8.5e8, "OUTPUT_POLE_HZ": 1.85e9, "OUTPUT_Q": 0.78,
    "REST_VOLTS": 0.47,
}
FREQUENCIES = [10 ** (6 + k / 20) for k in range(67)]  # dec 20 from 1 MHz to 2 GHz


def sweep(function):
    return FREQUENCIES, [function(frequency) for frequency in FREQUENCIES]


def stage_response(code):
    """v(d) per ampere into a, as the inter-stage deck writes it: d falls."""
    return sweep(lambda frequency: -model.transfer(TYPICAL, code, frequency)[1])


class LinearAlgebra(unittest.TestCase):
    def test_solve(self):
        solution = model.solve([[2, 1, 0], [1, 3, 1], [0, 1, 4]], [3, 7, 13])
        for value, expected in zip(solution, [1, 1, 3]):
            self.assertAlmostEqual(value, expected, places=12)

    def test_singular_fails(self):
        with self.assertRaises(BenchError):
            model.solve([[1, 2], [2, 4]], [1, 2])

    def test_least_squares_line(self):
        # y = 2 + 3 x, with equal and opposite errors at the ends
        equations = [([1, 0], 2.1), ([1, 1], 5.0), ([1, 2], 7.9)]
        intercept, slope = model.least_squares(equations)
        self.assertAlmostEqual(intercept, 2.1, places=12)
        self.assertAlmostEqual(slope, 2.9, places=12)

    def test_complex_equations(self):
        # (1 + 2j) x = 3 + 6j has the real solution 3
        self.assertAlmostEqual(model.least_squares([([1 + 2j], 3 + 6j)])[0], 3.0, places=12)

    def test_straight_line(self):
        intercept, slope = model.straight_line([1e-4, 2e-4, 3e-4], [5e-24, 7e-24, 9e-24])
        self.assertAlmostEqual(intercept / 3e-24, 1.0, places=9)
        self.assertAlmostEqual(slope / 2e-20, 1.0, places=9)


class Roots(unittest.TestCase):
    def test_three_real_roots(self):
        # (x - 1)(x - 2)(x - 3) = x^3 - 6 x^2 + 11 x - 6
        roots = sorted(model.real_roots([-6, 11, -6, 1]))
        for root, expected in zip(roots, [1, 2, 3]):
            self.assertAlmostEqual(root, expected, places=9)

    def test_one_real_root(self):
        # (x + 1)(x^2 + 1)
        roots = model.real_roots([1, 1, 1, 1])
        self.assertEqual(len(roots), 1)
        self.assertAlmostEqual(roots[0], -1.0, places=12)

    def test_triple_root(self):
        # 2 (x + 0.5)^3
        roots = model.real_roots([0.25, 1.5, 3, 2])
        self.assertAlmostEqual(roots[0], -0.5, places=6)


class Fits(unittest.TestCase):
    def test_pair(self):
        pole, q = model.pair([1.0, 1 / (2 * math.pi * 1e9), (0.7 / (2 * math.pi * 1e9)) ** 2])
        self.assertAlmostEqual(pole / 1e9, 1.0, places=12)
        self.assertAlmostEqual(q, 0.7, places=12)

    def test_unstable_pair_fails(self):
        with self.assertRaises(BenchError):
            model.pair([1.0, -1e-10, 1e-20])

    def test_input_stage(self):
        frequencies, values = sweep(lambda frequency: model.transfer(TYPICAL, 8, frequency)[0])
        numerator, denominator = model.rational_fit(frequencies, values, 0, 2)
        self.assertAlmostEqual(numerator[0], 0.99, places=9)
        pole, q = model.pair(denominator)
        self.assertAlmostEqual(pole / 1.1e9, 1.0, places=9)
        self.assertAlmostEqual(q, 0.6, places=9)

    def test_output_stages(self):
        frequencies, values = sweep(lambda frequency: model.transfer(TYPICAL, 8, frequency)[2])
        shape = model.post_shape(*model.rational_fit(frequencies, values, 1, 3))
        for value, expected in zip(shape, [6.8e8, 8.5e8, 1.85e9, 0.78]):
            self.assertAlmostEqual(value / expected, 1.0, places=6)

    def test_output_pole_nearest_the_zero_pairs_with_it(self):
        # three real poles: 0.5, 0.9 and 3 GHz, zero at 0.8 GHz
        def response(frequency):
            s = 2j * math.pi * frequency
            poles = math.prod(1 + s / (2 * math.pi * pole) for pole in (0.5e9, 0.9e9, 3e9))
            return (1 + s / (2 * math.pi * 0.8e9)) / poles
        shape = model.post_shape(*model.rational_fit(*sweep(response), 1, 3))
        self.assertAlmostEqual(shape[1] / 0.9e9, 1.0, places=6)
        # the other two poles make 1 + s (1/w1 + 1/w2) + s^2 / (w1 w2)
        self.assertAlmostEqual(shape[2] / (1 / (1 / 0.5e9 + 1 / 3e9)), 1.0, places=6)

    def test_too_few_points_fail(self):
        with self.assertRaises(BenchError):
            model.rational_fit([1e6, 1e7, 1e8], [1.0, 1.0, 1.0], 0, 1)

    def test_stage_shape(self):
        ohms = model.stage_ohms(8, FIXED, LEGS, 400.0)
        first, second = model.stage_shape(*stage_response(8), ohms)
        siemens = model.conductance(8, FIXED, LEGS)
        self.assertAlmostEqual(first / (1 / (2 * math.pi * 1.35e12) + 1e-14 + 4e-15 + 2.6e-14), 1.0, places=9)
        self.assertAlmostEqual(second / (8e-24 + siemens * 2.7e-20), 1.0, places=9)

    def test_stage_dynamics(self):
        ohms = {code: model.stage_ohms(code, FIXED, LEGS, 400.0) for code in range(16)}
        siemens = {code: model.conductance(code, FIXED, LEGS) for code in range(16)}
        responses = {code: stage_response(code) for code in range(16)}
        gbw, farads, base, slope = model.stage_dynamics(responses, ohms, siemens)
        self.assertAlmostEqual(gbw / 1.35e12, 1.0, places=9)
        for bit, expected in ((3, 6e-14), (2, 2.6e-14), (1, 1e-14), (0, 4e-15)):
            self.assertAlmostEqual(farads[f"leg{bit}"] / expected, 1.0, places=6)
        self.assertAlmostEqual(base / 8e-24, 1.0, places=6)
        self.assertAlmostEqual(slope / 2.7e-20, 1.0, places=6)

    def test_noise_shape(self):
        frequencies, squares = sweep(lambda frequency: 7e-12 ** 2 * (1 + (frequency / 6.6e8) ** 2))
        density, corner = model.noise_shape(frequencies, squares)
        self.assertAlmostEqual(density / 7e-12, 1.0, places=9)
        self.assertAlmostEqual(corner / 6.6e8, 1.0, places=9)

    def test_falling_noise_fails(self):
        frequencies, squares = sweep(lambda frequency: 1e-22 / (1 + frequency / 1e8))
        with self.assertRaises(BenchError):
            model.noise_shape(frequencies, squares)


class Transfer(unittest.TestCase):
    def test_midband_product(self):
        gain, stage, post = model.transfer(TYPICAL, 8, 1e3)
        self.assertAlmostEqual(abs(gain), 0.99, places=9)
        self.assertAlmostEqual(abs(stage) / model.stage_ohms(8, FIXED, LEGS, 400.0), 1.0, places=6)
        self.assertAlmostEqual(abs(post), 1.43, places=9)

    def test_noise_referred_to_in(self):
        # a at 3 pA, d at 4 pA times Z and out at 12 pA times Z P give 13 pA at a
        frequency = 1e7
        gain, stage, post = model.transfer(TYPICAL, 8, frequency)
        noise = model.input_density(TYPICAL, ([frequency], [3e-12]), ([frequency], [4e-12 * abs(stage)]),
                                    ([frequency], [12e-12 * abs(stage * post)]))
        self.assertAlmostEqual(math.sqrt(noise[1][0]) * abs(gain) / 13e-12, 1.0, places=9)

    def test_noise_grids_must_agree(self):
        with self.assertRaises(BenchError):
            model.input_density(TYPICAL, ([1e7], [1e-12]), ([1.1e7], [1e-9]), ([1e7], [1e-9]))


class Parameters(unittest.TestCase):
    def test_parameters_from_block_runs(self):
        def input_gain(frequency):
            return model.transfer(TYPICAL, 8, frequency)[0]

        def post_gain(frequency):
            return model.transfer(TYPICAL, 8, frequency)[2]

        def noise_at_a(frequency):
            return 7e-12 * math.sqrt(1 + (frequency / 6.6e8) ** 2) * abs(input_gain(frequency))

        quiet = sweep(lambda frequency: 0.0)
        source = {"input_gain": 0.99, "response": sweep(input_gain), "noise": sweep(noise_at_a)}
        stage = {f"ohms_code{code}": model.stage_ohms(code, FIXED, LEGS, 400.0) for code in range(16)}
        stage.update(responses={code: stage_response(code) for code in range(16)}, noise=quiet)
        post = {"cs1_gain": 1.1, "cs2_gain": 1.3, "buffer_gain": 1.0, "rest_level": 0.47,
                "response": sweep(post_gain), "noise": quiet}
        values = model.parameters(source, stage, post, model.stage_fit(model.stage_codes(stage)))
        expected = dict(TYPICAL, NOISE_DENSITY=7e-12, NOISE_CORNER_HZ=6.6e8)
        self.assertEqual(list(values), list(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(values[name] / value, 1.0, places=5, msg=name)


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.environment = mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder.name})
        self.environment.start()

    def tearDown(self):
        self.environment.stop()
        self.folder.cleanup()

    def write(self, name, text):
        (Path(self.folder.name) / name).write_text(text)

    def test_complex_response(self):
        self.write("response", " 1.0e+06  2.0e-01  -3.0e-02 \n 2.0e+06  1.0e-01  0.0e+00 \n")
        frequencies, values = model.read_response("response")
        self.assertEqual(frequencies, [1e6, 2e6])
        self.assertEqual(values, [0.2 - 0.03j, 0.1])

    def test_line_of_another_width_fails(self):
        self.write("spectrum", "1e6 1e-12\n2e6 1e-12 3\n")
        with self.assertRaises(BenchError):
            model.read_spectrum("spectrum")

    def test_text_fails(self):
        self.write("spectrum", "1e6 nan\n")
        with self.assertRaises(BenchError):
            model.read_spectrum("spectrum")
        self.write("spectrum", "frequency onoise\n")
        with self.assertRaises(BenchError):
            model.read_spectrum("spectrum")

    def test_empty_or_missing_fails(self):
        self.write("spectrum", "")
        with self.assertRaises(BenchError):
            model.read_spectrum("spectrum")
        with self.assertRaises(OSError):
            model.read_spectrum("absent")


class Record(unittest.TestCase):
    VALUES = {"INPUT_GAIN": 0.9915, "LOOP_OHMS": 282.1, "STAGE_S2_FARAD_SECONDS": -8.4e-24}

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "typ.svh"
            path.write_text(record_model.typical_text(self.VALUES))
            self.assertTrue(path.read_text().startswith("// Generated by make model-record"))
            self.assertEqual(record_model.read_typical(path), self.VALUES)

    def test_run_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_parameters.svh"
            path.write_text("// Written by benches/model.py.\nlocalparam real LOOP_OHMS = 2.821e+02;\n")
            self.assertEqual(record_model.read_run(path), {"LOOP_OHMS": 282.1})
            path.write_text("// Written by benches/model.py.\nlocalparam real LOOP_OHMS = 2.821e+02;\nstray\n")
            with self.assertRaises(record_model.RecordError):
                record_model.read_run(path)

    def test_within_tolerance_passes(self):
        measured = {name: value * 1.009 for name, value in self.VALUES.items()}
        self.assertEqual(record_model.moved(self.VALUES, measured), [])

    def test_moved_parameter_is_named(self):
        measured = dict(self.VALUES, LOOP_OHMS=282.1 * 1.02)
        lines = record_model.moved(self.VALUES, measured)
        self.assertEqual(len(lines), 1)
        self.assertTrue(lines[0].startswith("LOOP_OHMS moved by +2.0%"))

    def test_missing_and_extra_parameters_are_named(self):
        measured = dict(self.VALUES, POST_GAIN=1.43)
        del measured["INPUT_GAIN"]
        lines = record_model.moved(self.VALUES, measured)
        self.assertIn("INPUT_GAIN is recorded but not measured", lines)
        self.assertIn("POST_GAIN is measured but not recorded", lines)


if __name__ == "__main__":
    unittest.main()
