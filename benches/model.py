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
NOISE_BAND_HZ = 2e9 - 1e6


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
let corner_level = input_gain/sqrt(2)
meas ac input_pole_hz when gain=corner_level fall=1 from=10e6
noise v(sense) Itest dec 20 1e6 2e9
let a_noise = onoise_total
print a_noise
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
Csource a 0 C_SOURCE
Rsource a rest R_SOURCE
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
ac dec 20 1e6 1e10
let stage = mag(v(d))
meas ac stage_ohms find stage at=10e6
let corner_level = stage_ohms/sqrt(2)
meas ac stage_pole_hz when stage=corner_level fall=1 from=10e6
noise v(d) Ia dec 20 1e6 2e9
let stage_noise = onoise_total
print stage_noise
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
ac lin 1 10e6 10e6
let ohms_NAME = mag(v(d))
print ohms_NAME
"""

OUTPUT_STAGES = SUPPLY + """
Vdrive drive 0 dc D_LEVEL ac 1
Rdrive drive d R_DRIVE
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

def stage_level(vdd):
    deck = block_deck("atrgc13 model, inter-stage level", STAGE_LEVEL, {"CODE_SOURCES": code_sources(8, vdd)})
    return read_values(run(deck, "model_level"), ["a_level", "d_level"])


def input_stage(a_level):
    deck = block_deck("atrgc13 model, input stage", INPUT_STAGE, {"A_LEVEL": a_level})
    names = ["input_gain_dc", "input_gain", "input_pole_hz", "a_noise", "output_siemens", "output_farads"]
    return read_values(run(deck, "model_input"), names)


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
    names = [f"ohms_code{code}" for code in codes] + [
        "stage_ohms_dc", "stage_ohms", "stage_pole_hz", "stage_noise", "output_ohms"]
    return read_values(run(deck, "model_stage"), names)


def output_stages(d_level, drive_ohms):
    # The sweep runs a step past D_HIGH, so that rounding in the sweep cannot
    # leave D_HIGH outside the data.
    values = {"D_LEVEL": d_level, "D_LOW": d_level - 5e-3, "D_HIGH": d_level + 5e-3, "D_STOP": d_level + 10e-3,
              "R_DRIVE": drive_ohms}
    deck = block_deck("atrgc13 model, cs1, cs2 and buffer", OUTPUT_STAGES, values)
    names = ["rest_level", "post_gain_dc", "cs1_gain", "cs2_gain", "buffer_gain"]
    return read_values(run(deck, "model_output"), names)


def macro(code, vdd):
    deck = block_deck(f"atrgc13 whole macro at code {code}", MACRO.replace("ROOT", str(ROOT)),
                      {"CODE_SOURCES": code_sources(code, vdd)})
    names = ["macro_ohms_dc", "macro_rest", "macro_ohms", "macro_bw_hz", "macro_noise"]
    return read_values(run(deck, "model_macro"), names)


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


def noise_density(a_noise, stage_noise, stage_ohms, input_gain, band_hz):
    """White input density with the same power over the band as the input stage and the inter-stage."""
    at_a = math.sqrt(a_noise ** 2 + (stage_noise / stage_ohms) ** 2)
    return at_a / input_gain / math.sqrt(band_hz)


def parameters(source, stage, post, fit):
    fixed, legs, loop_ohms = fit
    return {
        "INPUT_GAIN": source["input_gain"],
        "INPUT_POLE_HZ": source["input_pole_hz"],
        "FIXED_SIEMENS": fixed,
        "LEG3_SIEMENS": legs["leg3"],
        "LEG2_SIEMENS": legs["leg2"],
        "LEG1_SIEMENS": legs["leg1"],
        "LEG0_SIEMENS": legs["leg0"],
        "LOOP_OHMS": loop_ohms,
        "STAGE_GBW_OHM_HZ": stage["stage_ohms"] * stage["stage_pole_hz"],
        "POST_GAIN": post["cs1_gain"] * post["cs2_gain"] * post["buffer_gain"],
        "REST_VOLTS": post["rest_level"],
        "NOISE_DENSITY": noise_density(source["a_noise"], stage["stage_noise"], stage["stage_ohms"],
                                       source["input_gain"], NOISE_BAND_HZ),
    }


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
    includes = [f"-I{folder}", f"-I{ROOT / 'benches'}"]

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
