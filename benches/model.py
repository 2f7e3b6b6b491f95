"""Model bench: block runs give the model's parameters, the model runs in Icarus and Verilator, and the whole macro is compared at the found code."""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import BenchError, decibels, preamble, read_values, run, with_code  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model/atrgc13_model.sv"
HARNESS = ROOT / "benches/model_bench.sv"
LEG_CODES = {"fixed": 15, "leg3": 7, "leg2": 11, "leg1": 13, "leg0": 14}  # the fixed leg and one more
AGREEMENT = 1e-6  # relative, Icarus against Verilator
FIT_LOW_HZ = 10e6
FIT_HIGH_HZ = 2e9  # top of the noise band
UNIT_HZ = 1e9  # fits run in s / (2 pi GHz), so that their columns stay near 1


# BLOCK DECKS

SUPPLY = """
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u
"""

# The input stage is in, because the difference between its sink and its
# node-a source flows through the array and sets d apart from a.
STAGE_LEVEL = SUPPLY + """
Xbias iref vbst nsnk psrc nload vdd vss bias
Xinput in a vbst nsnk psrc vdd vss rgc_input
Xinter a d nload vdd vss interstage
Xtrim a d t0 t1 t2 t3 vdd vss trim_array
Xcs1 d x vdd vss cs1
CODE_SOURCES
.control
op
let a_level = v(a)
let d_level = v(d)
print a_level d_level
.endc
.end
"""

# The integrated noise is the current plot right after a noise analysis.
INPUT_STAGE = SUPPLY + """
Xbias iref vbst nsnk psrc nload vdd vss bias
Cpd pd 0 0.5p
Rpd pd in 50
Cpad in 0 100f
Itest 0 pd dc 0 ac 1
Xinput in a vbst nsnk psrc vdd vss rgc_input
Va a 0 dc A_LEVEL ac 0
Hsense sense 0 Va 1

.control
dc Itest 5u 25u 20u
meas dc a_low find i(Va) at=5u
meas dc a_high find i(Va) at=25u
let input_gain_dc = abs(a_high - a_low)/20u
print input_gain_dc
alter Itest dc=0
ac dec 20 1e6 1e10
let gain = mag(i(Va))
meas ac input_gain find gain at=10e6
wrdata input_response i(Va)
noise v(sense) Itest dec 20 1e6 2e9
setplot previous
wrdata input_noise onoise_spectrum
alter Itest ac=0
alter Va ac=1
ac lin 1 100e6 100e6
let output_siemens = -real(i(Va))
let output_farads = -imag(i(Va))/(2*pi*100e6)
print output_siemens output_farads
.endc
.end
"""

INTER_STAGE = SUPPLY + """
Xbias iref vbst nsnk psrc nload vdd vss bias
Xinter a d nload vdd vss interstage
Xtrim a d t0 t1 t2 t3 vdd vss trim_array
Xcs1 d x vdd vss cs1
Ia 0 a dc 0 ac 1
* The input stage's own run holds the noise of its output resistance.
Csource a 0 C_SOURCE
Rsource a rest R_SOURCE noisy=0
Vrest rest 0 A_LEVEL
Id 0 d dc 0 ac 0
CODE_SOURCES
.control
LEG_RUNS
dc Ia 0 20u 20u
meas dc d_low find v(d) at=0
meas dc d_high find v(d) at=20u
let stage_ohms_dc = abs(d_high - d_low)/20u
print stage_ohms_dc
ac lin 1 10e6 10e6
let stage_ohms = mag(v(d))
print stage_ohms
noise v(d) Ia dec 20 1e6 2e9
setplot previous
wrdata stage_noise onoise_spectrum
alter Ia ac=0
alter Id ac=1
ac lin 1 10e6 10e6
let output_ohms = mag(v(d))
print output_ohms
.endc
.end
"""

LEG_RUN = """alter Vt0 dc=BIT0
alter Vt1 dc=BIT1
alter Vt2 dc=BIT2
alter Vt3 dc=BIT3
ac dec 10 10e6 2e9
let ohms_NAME = mag(v(d)[0])
print ohms_NAME
wrdata stage_NAME v(d)
"""

OUTPUT_STAGES = SUPPLY + """
Vdrive drive 0 dc D_LEVEL ac 1
Rdrive drive d R_DRIVE noisy=0
Xcs1 d x vdd vss cs1
Xcs2 x y vdd vss cs2
Xbuffer y out vdd vss out_buffer
Cload out 0 150f

.control
op
let rest_level = v(out)
print rest_level
dc Vdrive D_LOW D_STOP 5m
meas dc out_low find v(out) at=D_LOW
meas dc out_high find v(out) at=D_HIGH
let post_gain_dc = abs(out_high - out_low)/10m
print post_gain_dc
ac lin 1 10e6 10e6
let cs1_gain = mag(v(x)/v(d))
let cs2_gain = mag(v(y)/v(x))
let buffer_gain = mag(v(out)/v(y))
print cs1_gain cs2_gain buffer_gain
ac dec 20 1e6 1e10
let post = v(out)/v(d)
wrdata post_response post
noise v(out) Vdrive dec 20 1e6 2e9
setplot previous
wrdata post_noise onoise_spectrum
.endc
.end
"""

MACRO = SUPPLY + """
.include ROOT/benches/frontend.inc
Itest 0 pd dc 0 ac 1
CODE_SOURCES

.control
dc Itest 5u 25u 20u
meas dc out_low find v(out) at=5u
meas dc out_high find v(out) at=25u
let macro_ohms_dc = abs(out_high - out_low)/20u
print macro_ohms_dc
alter Itest dc=0
op
let macro_rest = v(out)
print macro_rest
ac dec 40 1e6 1e10
let zt = mag(v(out))
meas ac macro_ohms find zt at=10e6
let corner_level = macro_ohms/sqrt(2)
meas ac macro_bw_hz when zt=corner_level fall=1 from=10e6
noise v(out) Itest dec 20 1e6 2e9
let macro_noise = onoise_total
print macro_noise
.endc
.end
"""


def code_sources(code, vdd):
    return "\n".join(f"Vt{bit} t{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))


def block_deck(title, body, values):
    deck = preamble(title) + body
    for key, value in values.items():
        deck = deck.replace(key, str(value))
    return deck


# BLOCK RUNS

def run_folder():
    return Path(os.environ["SIGNOFF_DIR"])


def block_run(deck, name, names, tables):
    """Printed values of a block deck, whose tables are removed first so that none is left from an earlier run."""
    for table in tables:
        (run_folder() / table).unlink(missing_ok=True)
    return read_values(run(deck, name), names)


def read_table(name, width):
    """Rows of a wrdata file in the run folder, each of exactly width numbers."""
    rows = []
    for line in (run_folder() / name).read_text().splitlines():
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != width or not all(math.isfinite(number) for number in row):
            raise BenchError(f"{name}: '{line}' is not a line of {width} numbers")
        rows.append(row)
    if not rows:
        raise BenchError(f"{name}: empty")
    return rows


def read_response(name):
    """Frequencies and values of one complex vector."""
    rows = read_table(name, 3)
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


def read_spectrum(name):
    rows = read_table(name, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def stage_level(vdd):
    deck = block_deck("atrgc13 model, inter-stage level", STAGE_LEVEL, {"CODE_SOURCES": code_sources(8, vdd)})
    return read_values(run(deck, "model_level"), ["a_level", "d_level"])


def input_stage(a_level):
    deck = block_deck("atrgc13 model, input stage", INPUT_STAGE, {"A_LEVEL": a_level})
    names = ["input_gain_dc", "input_gain", "output_siemens", "output_farads"]
    values = block_run(deck, "model_input", names, ["input_response", "input_noise"])
    values["response"] = read_response("input_response")
    values["noise"] = read_spectrum("input_noise")
    return values


def inter_stage(vdd, a_level, source):
    # Code 8 comes last, so the stage's remaining runs are at code 8.
    codes = [code for code in range(16) if code != 8] + [8]
    legs = "".join(with_code(LEG_RUN.replace("NAME", f"code{code}"), code) for code in codes)
    values = {
        "LEG_RUNS": legs,
        "CODE_SOURCES": code_sources(8, vdd),
        "C_SOURCE": source["output_farads"],
        "R_SOURCE": 1 / max(source["output_siemens"], 1e-9),
        "A_LEVEL": a_level,
    }
    deck = block_deck("atrgc13 model, inter-stage and trim array", INTER_STAGE, values)
    names = [f"ohms_code{code}" for code in codes] + ["stage_ohms_dc", "stage_ohms", "output_ohms"]
    tables = [f"stage_code{code}" for code in codes] + ["stage_noise"]
    stage = block_run(deck, "model_stage", names, tables)
    stage["responses"] = {code: read_response(f"stage_code{code}") for code in codes}
    stage["noise"] = read_spectrum("stage_noise")
    return stage


def output_stages(d_level, drive_ohms):
    # The sweep runs a step past D_HIGH, so that rounding in the sweep cannot
    # leave D_HIGH outside the data.
    values = {"D_LEVEL": d_level, "D_LOW": d_level - 5e-3, "D_HIGH": d_level + 5e-3, "D_STOP": d_level + 10e-3,
              "R_DRIVE": drive_ohms}
    deck = block_deck("atrgc13 model, cs1, cs2 and buffer", OUTPUT_STAGES, values)
    names = ["rest_level", "post_gain_dc", "cs1_gain", "cs2_gain", "buffer_gain"]
    post = block_run(deck, "model_output", names, ["post_response", "post_noise"])
    post["response"] = read_response("post_response")
    post["noise"] = read_spectrum("post_noise")
    return post


def macro(code, vdd):
    deck = block_deck(f"atrgc13 whole macro at code {code}", MACRO.replace("ROOT", str(ROOT)),
                      {"CODE_SOURCES": code_sources(code, vdd)})
    names = ["macro_ohms_dc", "macro_rest", "macro_ohms", "macro_bw_hz", "macro_noise"]
    return read_values(run(deck, "model_macro"), names)


# FITS

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise BenchError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][k] * solution[k] for k in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    if not all(math.isfinite(value) for value in solution):
        raise BenchError("the fit is singular")
    return solution


def least_squares(equations):
    """Real unknowns that best meet complex equations, each a list of coefficients and a target."""
    size = len(equations[0][0])
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for coefficients, target in equations:
        for i in range(size):
            right[i] += (coefficients[i].conjugate() * target).real
            for j in range(size):
                normal[i][j] += (coefficients[i].conjugate() * coefficients[j]).real
    return solve(normal, right)


def fit_band(frequencies, values):
    points = [(frequency, value) for frequency, value in zip(frequencies, values)
              if FIT_LOW_HZ <= frequency <= FIT_HIGH_HZ]
    if len(points) < 8:
        raise BenchError(f"{len(points)} points between {FIT_LOW_HZ:g} and {FIT_HIGH_HZ:g} Hz, 8 needed")
    return points


def rational_fit(frequencies, values, zeros, poles):
    """(b0 + b1 s + ...) / (1 + a1 s + ...) in s in rad/s, fitted with relative weights by Levy's method."""
    equations = []
    for frequency, value in fit_band(frequencies, values):
        s = 1j * frequency / UNIT_HZ
        terms = [s ** k for k in range(zeros + 1)] + [-value * s ** k for k in range(1, poles + 1)]
        equations.append(([term / value for term in terms], 1.0))
    solution = least_squares(equations)
    scale = 2 * math.pi * UNIT_HZ
    numerator = [solution[k] / scale ** k for k in range(zeros + 1)]
    denominator = [1.0] + [solution[zeros + k] / scale ** k for k in range(1, poles + 1)]
    return numerator, denominator


def pair(denominator):
    """Pole and Q of a denominator 1 + s/w + (Q s/w)^2, with w = 2 pi times the pole."""
    _, first, second = denominator
    if not first > 0 or second < 0:
        raise BenchError(f"1 + {first:.4g} s + {second:.4g} s^2 is no stable pole pair")
    return 1 / (2 * math.pi * first), math.sqrt(second) / first


def real_roots(coefficients):
    """Real roots of c0 + c1 x + c2 x^2 + c3 x^3, by Cardano's formula or its trigonometric form."""
    c0, c1, c2, c3 = coefficients
    b, c, d = c2 / c3, c1 / c3, c0 / c3
    p = c - b * b / 3
    q = 2 * b ** 3 / 27 - b * c / 3 + d
    shift = -b / 3
    discriminant = (q / 2) ** 2 + (p / 3) ** 3
    if discriminant >= 0:
        root = math.sqrt(discriminant)
        return [math.copysign(abs(-q / 2 + root) ** (1 / 3), -q / 2 + root)
                + math.copysign(abs(-q / 2 - root) ** (1 / 3), -q / 2 - root) + shift]
    radius = 2 * math.sqrt(-p / 3)
    angle = math.acos(max(-1.0, min(1.0, 3 * q / (p * radius)))) / 3
    return [radius * math.cos(angle - 2 * math.pi * k / 3) + shift for k in range(3)]


def post_shape(numerator, denominator):
    """Zero, pole, output pole and output Q from a fit with one zero and three poles. The real pole
    nearest the zero forms the lift with it, and the other two form the output pair."""
    b0, b1 = numerator
    if b1 == 0:
        raise BenchError("the output stages show no zero")
    zero = b0 / b1
    poles = [-root for root in real_roots(denominator) if root < 0]
    if not poles:
        raise BenchError("the output stages' fit has no real stable pole")
    pole = min(poles, key=lambda value: abs(math.log(value / abs(zero))))
    _, first, _, third = denominator
    output_hz, output_q = pair([1.0, first - 1 / pole, third * pole])
    return zero / (2 * math.pi), pole / (2 * math.pi), output_hz, output_q


def stage_shape(frequencies, values, ohms):
    """y1 and y2 of 1/Z = 1/ohms + y1 s + y2 s^2, fitted with relative weights to v(d) per ampere into a."""
    equations = []
    for frequency, value in fit_band(frequencies, values):
        s = 1j * frequency / UNIT_HZ
        ohms_at = -value  # d falls as current flows into a
        equations.append(([ohms_at * s, ohms_at * s * s], 1 - ohms_at / ohms))
    first, second = least_squares(equations)
    scale = 2 * math.pi * UNIT_HZ
    return first / scale, second / scale ** 2


def straight_line(xs, ys):
    """Intercept and slope by least squares."""
    x_mean = sum(xs) / len(xs)
    y_mean = sum(ys) / len(ys)
    slope = (sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys))
             / sum((x - x_mean) ** 2 for x in xs))
    return y_mean - slope * x_mean, slope


def stage_dynamics(responses, ohms_by_code, siemens_by_code):
    """The stage's y1 at the fixed leg alone as a gain-bandwidth, the farads that each leg adds to it
    (codes of LEG_CODES), and y2 as a straight line in G over all codes."""
    shapes = {code: stage_shape(*responses[code], ohms_by_code[code]) for code in range(16)}
    first = {name: shapes[code][0] for name, code in LEG_CODES.items()}
    fixed = first.pop("fixed")
    if not fixed > 0:
        raise BenchError(f"the stage's s term at code 15 is {fixed:.4g} F")
    farads = {name: value - fixed for name, value in first.items()}
    base, slope = straight_line([siemens_by_code[code] for code in range(16)], [shapes[code][1] for code in range(16)])
    return 1 / (2 * math.pi * fixed), farads, base, slope


def noise_shape(frequencies, squares):
    """N and f_c of N^2 (1 + (f/f_c)^2), fitted with relative weights to a density squared."""
    equations = [([1 / square, (frequency / UNIT_HZ) ** 2 / square], 1.0)
                 for frequency, square in fit_band(frequencies, squares)]
    white, rising = least_squares(equations)
    if not white > 0 or not rising > 0:
        raise BenchError(f"the input noise does not fit a white part and a rising part ({white:.3g}, {rising:.3g})")
    return math.sqrt(white), UNIT_HZ * math.sqrt(white / rising)


# MODEL PARAMETERS

def array_conductance(ohms, loop_ohms):
    """G from the stage's transimpedance, where 1/Z = G (1 + G R)."""
    if loop_ohms == 0:
        return 1 / ohms
    return (math.sqrt(1 + 4 * loop_ohms / ohms) - 1) / (2 * loop_ohms)


def conductance(code, fixed, legs):
    """The array equation: the fixed leg and every leg whose bit is clear."""
    return fixed + sum(legs[f"leg{bit}"] for bit in range(4) if not code >> bit & 1)


def stage_ohms(code, fixed, legs, loop_ohms):
    siemens = conductance(code, fixed, legs)
    return 1 / (siemens * (1 + siemens * loop_ohms))


def legs_at(ohms_by_code, loop_ohms):
    """Leg conductances from codes with the fixed leg alone and with one leg more."""
    siemens = {name: array_conductance(ohms_by_code[code], loop_ohms) for name, code in LEG_CODES.items()}
    fixed = siemens.pop("fixed")
    legs = {name: value - fixed for name, value in siemens.items()}
    for name, value in legs.items():
        if not value > 0:
            raise BenchError(f"{name} adds {value} S to the fixed leg")
    return fixed, legs


def stage_fit(ohms_by_code):
    """Legs and loop resistance that also give the stage's transimpedance at code 0, by bisection."""
    def excess(loop_ohms):
        fixed, legs = legs_at(ohms_by_code, loop_ohms)
        return stage_ohms(0, fixed, legs, loop_ohms) - ohms_by_code[0]

    if excess(0) < 0:
        raise BenchError("code 0 reads above the sum of its legs, so no loop resistance fits")
    low, high = 0.0, 1.0
    while excess(high) > 0:
        high *= 2
        if high > 1e9:
            raise BenchError("no loop resistance up to 1 GOhm fits code 0")
    for _ in range(100):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    loop_ohms = (low + high) / 2
    return (*legs_at(ohms_by_code, loop_ohms), loop_ohms)


def stage_codes(stage):
    return {code: stage[f"ohms_code{code}"] for code in range(16)}


def leg_law_error(ohms_by_code, fixed, legs, loop_ohms):
    """Largest difference in dB between the stage's measured transimpedance and the array equation."""
    return max(abs(decibels(ohms / stage_ohms(code, fixed, legs, loop_ohms)))
               for code, ohms in ohms_by_code.items())


def leg_values(values, unit):
    return {f"leg{bit}": values[f"LEG{bit}_{unit}"] for bit in range(4)}


def transfer(values, code, frequency):
    """Input stage, inter-stage and output stages of the model at one frequency, as atrgc13_model.sv has them."""
    s = 2j * math.pi * frequency

    def pole_pair(pole_hz, q):
        w = 2 * math.pi * pole_hz
        return 1 + s / w + (q * s / w) ** 2

    gain = values["INPUT_GAIN"] / pole_pair(values["INPUT_POLE_HZ"], values["INPUT_Q"])
    siemens = conductance(code, values["FIXED_SIEMENS"], leg_values(values, "SIEMENS"))
    farads = conductance(code, 1 / (2 * math.pi * values["STAGE_GBW_OHM_HZ"]), leg_values(values, "FARADS"))
    square = values["STAGE_S2_FARAD_SECONDS"] + siemens * values["STAGE_S2_SECONDS_SQUARED"]
    stage = 1 / (siemens * (1 + siemens * values["LOOP_OHMS"]) + s * farads + s * s * square)
    lift = (1 + s / (2 * math.pi * values["POST_ZERO_HZ"])) / (1 + s / (2 * math.pi * values["POST_POLE_HZ"]))
    post = values["POST_GAIN"] * lift / pole_pair(values["OUTPUT_POLE_HZ"], values["OUTPUT_Q"])
    return gain, stage, post


def input_density(values, input_noise, stage_noise, post_noise):
    """Input density squared: the input stage's noise at a, the inter-stage's at d and the output
    stages' at out, each referred to in through the model's transfer at code 8."""
    frequencies = input_noise[0]
    if stage_noise[0] != frequencies or post_noise[0] != frequencies:
        raise BenchError("the three noise runs differ in frequency")
    squares = []
    for frequency, at_a, at_d, at_out in zip(frequencies, input_noise[1], stage_noise[1], post_noise[1]):
        gain, stage, post = transfer(values, 8, frequency)
        squares.append((at_a ** 2 + abs(at_d / stage) ** 2 + abs(at_out / (stage * post)) ** 2) / abs(gain) ** 2)
    return frequencies, squares


def parameters(source, stage, post, fit):
    fixed, legs, loop_ohms = fit
    ohms_by_code = stage_codes(stage)
    siemens = {code: conductance(code, fixed, legs) for code in range(16)}
    gbw, farads, square_base, square_slope = stage_dynamics(stage["responses"], ohms_by_code, siemens)
    input_pole, input_q = pair(rational_fit(*source["response"], 0, 2)[1])
    zero, pole, output_pole, output_q = post_shape(*rational_fit(*post["response"], 1, 3))
    values = {
        "INPUT_GAIN": source["input_gain"],
        "INPUT_POLE_HZ": input_pole,
        "INPUT_Q": input_q,
        "FIXED_SIEMENS": fixed,
        "LEG3_SIEMENS": legs["leg3"],
        "LEG2_SIEMENS": legs["leg2"],
        "LEG1_SIEMENS": legs["leg1"],
        "LEG0_SIEMENS": legs["leg0"],
        "LOOP_OHMS": loop_ohms,
        "STAGE_GBW_OHM_HZ": gbw,
        "LEG3_FARADS": farads["leg3"],
        "LEG2_FARADS": farads["leg2"],
        "LEG1_FARADS": farads["leg1"],
        "LEG0_FARADS": farads["leg0"],
        "STAGE_S2_FARAD_SECONDS": square_base,
        "STAGE_S2_SECONDS_SQUARED": square_slope,
        "POST_GAIN": post["cs1_gain"] * post["cs2_gain"] * post["buffer_gain"],
        "POST_ZERO_HZ": zero,
        "POST_POLE_HZ": pole,
        "OUTPUT_POLE_HZ": output_pole,
        "OUTPUT_Q": output_q,
        "REST_VOLTS": post["rest_level"],
    }
    density, corner = noise_shape(*input_density(values, source["noise"], stage["noise"], post["noise"]))
    values["NOISE_DENSITY"] = density
    values["NOISE_CORNER_HZ"] = corner
    return values


# MODEL RUNS

def simulate(command, name, folder):
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} failed, see {name}.log")
    return result.stdout


def run_model(values):
    folder = Path(os.environ["SIGNOFF_DIR"])
    lines = [f"localparam real {name} = {value:.9e};" for name, value in values.items()]
    (folder / "model_parameters.svh").write_text("// Written by benches/model.py.\n" + "\n".join(lines) + "\n")
    sources = [str(HARNESS), str(MODEL), str(ROOT / "rtl/trim_search.sv")]
    includes = [f"-I{folder}", f"-I{ROOT / 'benches'}", f"-I{ROOT}"]

    simulate(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *includes, "-s", "model_bench",
              "-o", "model_bench.vvp", *sources], "icarus_build", folder)
    icarus = simulate(["vvp", "-n", "model_bench.vvp"], "icarus", folder)
    simulate(["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", *includes,
              "--top-module", "model_bench", "-Mdir", "verilator", "-o", "model_bench", *sources],
             "verilator_build", folder)
    verilator = simulate(["verilator/model_bench"], "verilator", folder)

    names = ["code", "out_of_range", "zt_ohms", "bw_hz", "noise_amps", "rest_volts"]
    results = read_values(icarus, names)
    check_agreement(results, read_values(verilator, names))
    return results


def found_code(value):
    if value != int(value) or not 0 <= value <= 15:
        raise BenchError(f"code {value} is not a trim code")
    return int(value)


def gain_error(model_ohms, transistor_ohms):
    """Magnitude in dB of the model's midband transimpedance over the transistors'."""
    return abs(decibels(model_ohms / transistor_ohms))


def check_agreement(icarus, verilator):
    for name, value in icarus.items():
        other = verilator[name]
        if abs(value - other) > AGREEMENT * max(abs(value), abs(other), 1e-30):
            raise BenchError(f"{name}: Icarus gives {value}, Verilator {other}")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = stage_level(vdd)
    source = input_stage(level["a_level"])
    stage = inter_stage(vdd, level["a_level"], source)
    post = output_stages(level["d_level"], stage["output_ohms"])
    fit = stage_fit(stage_codes(stage))
    values = parameters(source, stage, post, fit)
    model = run_model(values)
    law_error = leg_law_error(stage_codes(stage), *fit)
    code = found_code(model["code"])
    transistors = macro(code, vdd)

    print(f"code = {code}")
    print(f"out_of_range = {int(model['out_of_range'])}")
    print(f"zt_model_db = {decibels(model['zt_ohms']):.4f}")
    print(f"zt_transistors_db = {decibels(transistors['macro_ohms']):.4f}")
    print(f"gain_error_db = {gain_error(model['zt_ohms'], transistors['macro_ohms']):.4f}")
    print(f"leg_law_error_db = {law_error:.4f}")
    print(f"bw_model_mhz = {model['bw_hz'] / 1e6:.1f}")
    print(f"bw_transistors_mhz = {transistors['macro_bw_hz'] / 1e6:.1f}")
    print(f"noise_model_na = {model['noise_amps'] * 1e9:.1f}")
    print(f"noise_transistors_na = {transistors['macro_noise'] / transistors['macro_ohms'] * 1e9:.1f}")
    print(f"bw_ratio = {model['bw_hz'] / transistors['macro_bw_hz']:.3f}")
    print(f"noise_ratio = {model['noise_amps'] * transistors['macro_ohms'] / transistors['macro_noise']:.3f}")
    print(f"rest_model_v = {model['rest_volts']:.4f}")
    print(f"rest_transistors_v = {transistors['macro_rest']:.4f}")
    blocks_dc = source["input_gain_dc"] * stage["stage_ohms_dc"] * post["post_gain_dc"]
    blocks_midband = values["INPUT_GAIN"] * stage["stage_ohms"] * values["POST_GAIN"]
    print(f"dc_over_midband_blocks_db = {decibels(blocks_dc / blocks_midband):.4f}")
    print(f"dc_over_midband_transistors_db = {decibels(transistors['macro_ohms_dc'] / transistors['macro_ohms']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
