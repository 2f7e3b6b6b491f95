import math
import os
import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
RUNS = ROOT / "build/known_answers"

sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

FIGURE = re.compile(rf"^(\w+)\s*=\s*({trim.NUMBER})(?:\s|$)", re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed!", re.M | re.I)
ERROR = re.compile(r"^[ \t]*error\b.*", re.M | re.I)


def simulate(deck, name, **params):
    """Log of a known-answer deck run by ngspice in its own folder, with some of its parameters changed."""
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name}", f'.include "{CASES / deck}"']
    lines += [f".param {key}={value}" for key, value in params.items()]
    (folder / "deck.sp").write_text("\n".join(lines + [".end", ""]))
    # An empty start-up folder keeps a user's .spiceinit out of the run.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise AssertionError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return log


def figures(log):
    found = {}
    for name, value in FIGURE.findall(log):
        found.setdefault(name, []).append(float(value))
    return found


class KnownAnswer(unittest.TestCase):
    def measured(self, log, names):
        """Each name printed exactly once as a number, in a log with no error and no failed measure."""
        self.assertEqual(ERROR.findall(log), [])
        self.assertEqual(FAILED_MEASURE.findall(log), [])
        found = figures(log)
        for name in names:
            self.assertEqual(len(found.get(name, [])), 1, f"{name} printed {len(found.get(name, []))} times")
        return {name: found[name][0] for name in names}

    def assert_not_measured(self, log, name):
        """The figure is missing, and the log names it as a failed measure or in an error."""
        self.assertNotIn(name, figures(log))
        named = name in FAILED_MEASURE.findall(log) or any(name in line for line in ERROR.findall(log))
        self.assertTrue(named, f"nothing in the log says that {name} failed")


# MAIN BENCH
class MainWindows(KnownAnswer):
    NAMES = ["startup_us", "power_mw", "pulse_mv", "settle_ns"]

    def test_falling_pulse(self):
        # start-up to 1% of a 0.5 us pole, 1.2 V on 480 ohm, a 50 mV pulse
        # that ramps 10% past its top in 1 ns and back in 1 ns
        values = self.measured(simulate("known_main.sp", "main_falling"), self.NAMES)
        self.assertAlmostEqual(values["startup_us"], 0.5 * math.log(100), delta=0.002)
        self.assertAlmostEqual(values["power_mw"], 3.0, delta=0.003)
        self.assertAlmostEqual(values["pulse_mv"], 50.0, delta=0.05)
        self.assertAlmostEqual(values["settle_ns"], 2 - 0.01 / 0.1, delta=0.01)

    def test_rising_pulse(self):
        values = self.measured(simulate("known_main.sp", "main_rising", pulse_amplitude="-50m"), self.NAMES)
        self.assertAlmostEqual(values["pulse_mv"], -50.0, delta=0.05)
        self.assertAlmostEqual(values["settle_ns"], 1.9, delta=0.01)

    def test_pulse_without_overshoot(self):
        values = self.measured(simulate("known_main.sp", "main_plain", pulse_overshoot=0, pulse_ramp="2n"), self.NAMES)
        self.assertAlmostEqual(values["settle_ns"], 0.99 * 2, delta=0.01)

    def test_doubled_start_up_and_power(self):
        values = self.measured(simulate("known_main.sp", "main_doubled", startup_tau="1u", supply_ohm=240), self.NAMES)
        self.assertAlmostEqual(values["startup_us"], math.log(100), delta=0.004)
        self.assertAlmostEqual(values["power_mw"], 6.0, delta=0.006)

    def test_output_that_never_moves_fails_start_up(self):
        log = simulate("known_main.sp", "main_flat", rest_level=0, out_offset=0.456)
        self.assert_not_measured(log, "startup_us")

    def test_missing_pulse_fails_settling(self):
        log = simulate("known_main.sp", "main_no_pulse", pulse_amplitude=0)
        self.assert_not_measured(log, "settle_ns")


# OVERLOAD BENCH
def recovery(kick, tau, rest=0.468):
    """Recovery to 1% after 52 ns and the error at 62 ns in percent, for a 2 ns current that would lift out by kick."""
    lifted = abs(kick) * tau / 2e-9 * (1 - math.exp(-2e-9 / tau))
    return tau * math.log(lifted / (0.01 * rest)) * 1e9, 100 * lifted / rest * math.exp(-10e-9 / tau)


class OverloadRecovery(KnownAnswer):
    NAMES = ["recovery_ns", "error_at_10ns_pct"]

    def check(self, name, kick, tau, **params):
        values = self.measured(simulate("known_overload.sp", name, kick=kick, recovery_tau=tau, **params), self.NAMES)
        expected_ns, expected_pct = recovery(kick, tau)
        self.assertAlmostEqual(values["recovery_ns"], expected_ns, delta=0.01)
        self.assertAlmostEqual(values["error_at_10ns_pct"], expected_pct, delta=0.002 * expected_pct)

    def test_upward_kick(self):
        self.check("overload_up", 0.3, 2e-9)

    def test_downward_kick(self):
        self.check("overload_down", -0.3, 2e-9)

    def test_doubled_time_constant(self):
        self.check("overload_slow", 0.3, 4e-9)

    def test_no_recovery_in_the_window_fails(self):
        log = simulate("known_overload.sp", "overload_stuck", recovery_tau="1u")
        self.assert_not_measured(log, "recovery_ns")


# BIAS BENCH
def second_order_step(damping, natural_hz):
    """Overshoot in percent and the time to 90% in us of a second-order step, damping 1 or less."""
    omega = 2 * math.pi * natural_hz

    def level(time):
        if damping == 1:
            return 1 - math.exp(-omega * time) * (1 + omega * time)
        damped = omega * math.sqrt(1 - damping ** 2)
        decay = math.exp(-damping * omega * time)
        return 1 - decay * (math.cos(damped * time) + damping * omega / damped * math.sin(damped * time))

    low, high = 0.0, 10 / omega
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < 0.9 else (low, middle)
    if damping == 1:
        return 0.0, low * 1e6
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), low * 1e6


class BiasLoop(KnownAnswer):
    NAMES = ["loop_step_mv", "loop_overshoot_pct", "loop_settle_us"]

    def check(self, name, step_mv, damping):
        log = simulate("known_bias.sp", name, loop_step=f"{step_mv}m", damping=damping)
        values = self.measured(log, self.NAMES)
        overshoot, settle_us = second_order_step(damping, 1e6)
        self.assertAlmostEqual(values["loop_step_mv"], step_mv, delta=0.001)
        self.assertAlmostEqual(values["loop_overshoot_pct"], overshoot, delta=0.05)
        self.assertAlmostEqual(values["loop_settle_us"], settle_us, delta=0.002)

    def test_rising_step(self):
        self.check("bias_rising", 4.7, 0.5)

    def test_falling_step(self):
        self.check("bias_falling", -4.7, 0.5)

    def test_lighter_damping(self):
        self.check("bias_light", -4.7, 0.25)

    def test_critical_damping(self):
        self.check("bias_critical", 4.7, 1)

    def test_no_step_fails(self):
        log = simulate("known_bias.sp", "bias_no_step", loop_step=0)
        self.assert_not_measured(log, "loop_overshoot_pct")


# TRIM BENCH
def response_figures(gain, at_hz=10e6):
    """Bandwidth in MHz to the first fall through the 10 MHz level over root 2, and peaking in dB on the
    bench's grid of 40 points a decade, of a response gain(frequency)."""
    midband = abs(gain(at_hz))
    grid = [1e6 * 10 ** (k / 40) for k in range(40, 161)]
    highest = max(abs(gain(frequency)) for frequency in grid)
    low = grid[max(range(len(grid)), key=lambda k: abs(gain(grid[k])))]
    high = 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > midband / math.sqrt(2) else (low, middle)
    return low / 1e6, 20 * math.log10(highest / midband)


def one_pole(corner_hz):
    return lambda frequency: 1 / (1 + 1j * frequency / corner_hz)


def two_pole(natural_hz, damping):
    return lambda frequency: 1 / (1 - (frequency / natural_hz) ** 2 + 2j * damping * frequency / natural_hz)


class TrimResponse(KnownAnswer):
    def figures(self, deck, name, **params):
        log = simulate(deck, name, **params)
        self.measured(log, trim.RESPONSE_NAMES)
        return trim.response(trim.read_values(log, trim.RESPONSE_NAMES))

    def test_one_pole(self):
        bandwidth, _ = response_figures(one_pole(500e6))
        for name, current in (("trim_pole_falling", "20u"), ("trim_pole_rising", "-20u")):
            values = self.figures("known_trim_one_pole.sp", name, pulse_current=current)
            self.assertAlmostEqual(values["bw_mhz"], bandwidth, delta=0.002 * bandwidth)
            self.assertAlmostEqual(values["peaking_db"], 0.0, delta=1e-6)
            self.assertAlmostEqual(values["overshoot_pct"], 0.0, delta=0.01)

    def test_doubled_corner(self):
        bandwidth, _ = response_figures(one_pole(1e9))
        values = self.figures("known_trim_one_pole.sp", "trim_pole_doubled", corner_hz="1g")
        self.assertAlmostEqual(values["bw_mhz"], bandwidth, delta=0.002 * bandwidth)

    def test_two_poles_in_both_directions(self):
        # damping 0.5: 1.25 dB of peaking and 16.3% of overshoot
        bandwidth, peaking = response_figures(two_pole(500e6, 0.5))
        overshoot = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.5 ** 2))
        for name, current in (("trim_peak_falling", "20u"), ("trim_peak_rising", "-20u")):
            values = self.figures("known_trim_two_pole.sp", name, pulse_current=current)
            self.assertAlmostEqual(values["bw_mhz"], bandwidth, delta=0.005 * bandwidth)
            self.assertAlmostEqual(values["peaking_db"], peaking, delta=0.01)
            self.assertAlmostEqual(values["overshoot_pct"], overshoot, delta=0.1)

    def test_corner_past_the_sweep_fails(self):
        log = simulate("known_trim_one_pole.sp", "trim_pole_beyond", corner_hz="50g")
        self.assert_not_measured(log, "bw_hz")
        with self.assertRaises(trim.BenchError):
            trim.read_values(log, trim.RESPONSE_NAMES)

    def test_no_pulse_fails(self):
        log = simulate("known_trim_one_pole.sp", "trim_pole_no_pulse", pulse_current=0)
        with self.assertRaises(trim.BenchError):
            trim.response(trim.read_values(log, trim.RESPONSE_NAMES))

    def test_bench_runs_the_same_lines(self):
        lines = (ROOT / "benches/trim_measure.inc").read_text()
        self.assertIn(lines, trim.linear_body())
        self.assertIn(".include ../../benches/trim_measure.inc", (CASES / "known_trim_one_pole.sp").read_text())
        self.assertIn(".include ../../benches/trim_measure.inc", (CASES / "known_trim_two_pole.sp").read_text())


if __name__ == "__main__":
    unittest.main()
