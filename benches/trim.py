"""Trim bench: the search on the tester's currents, then AC, noise and pulse runs at three codes."""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STEP_CURRENT = 20e-6  # 25 uA less 5 uA

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# MEASUREMENTS

def read_values(text, names):
    """Values printed as 'name = number' by ngspice; every name must appear exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{name}: printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise BenchError(f"{name}: '{found[0]}' is not a number")
        value = float(found[0])
        if not math.isfinite(value):
            raise BenchError(f"{name}: {value}")
        values[name] = value
    return values


def decibels(ratio):
    if not ratio > 0:
        raise BenchError(f"no decibels of {ratio}")
    return 20 * math.log10(ratio)


def trim_range(ohms_down, ohms_untrimmed, ohms_up):
    """Range up (code 15 over code 8) and down (code 8 over code 0), in dB."""
    return decibels(ohms_up / ohms_untrimmed), decibels(ohms_untrimmed / ohms_down)


def overshoot(rest, plateau, extreme):
    """Overshoot of a pulse in percent of its settled step, for either sign of the step."""
    step = plateau - rest
    if step == 0:
        raise BenchError("the pulse has no step")
    beyond = (extreme - plateau) / step
    return max(beyond, 0.0) * 100


def peaking(midband, highest):
    return max(decibels(highest / midband), 0.0)


def loop_gain(v1, i1, v2, i2):
    """Tian's loop gain from a voltage run (v1, i1) and a current run (v2, i2) at the break."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def loop_figures(frequencies, gains, at_hz=10e6):
    """Loop gain in dB at at_hz, and crossover and phase margin from the first fall through unity."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise BenchError("loop gain: no sweep")
    near = min(range(len(frequencies)), key=lambda k: abs(math.log(frequencies[k] / at_hz)))
    if abs(math.log(frequencies[near] / at_hz)) > 0.01:
        raise BenchError(f"loop gain: no point at {at_hz:g} Hz")
    if not abs(gains[0]) > 1:
        raise BenchError("loop gain: below unity at the start of the sweep")
    # Phase followed point to point, so that a loop past -180 degrees reads a
    # negative margin instead of wrapping to a large one.
    phases = [cmath.phase(gains[0])]
    for k in range(1, len(gains)):
        phases.append(phases[-1] + cmath.phase(gains[k] / gains[k - 1]))
        above, below = abs(gains[k - 1]), abs(gains[k])
        if above >= 1 > below:
            share = math.log(above) / math.log(above / below)
            crossover = frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** share
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return decibels(abs(gains[near])), crossover, 180 + math.degrees(phase)
    raise BenchError("loop gain: never falls through unity")


def read_sweep(path):
    """Frequencies and complex pairs written by wrdata for two complex vectors."""
    frequencies, first, second = [], [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 6:
            raise BenchError(f"{path}: '{line}' is not a wrdata line of two complex vectors")
        numbers = [float(field) for field in fields]
        frequencies.append(numbers[0])
        first.append(complex(numbers[1], numbers[2]))
        second.append(complex(numbers[4], numbers[5]))
    if not frequencies:
        raise BenchError(f"{path}: empty")
    return frequencies, first, second


def logic_level(level):
    """A level of 0 to 1 read as a bit; a level near mid-rail is an error."""
    if 0.2 < level < 0.8 or not -0.1 < level < 1.1:
        raise BenchError(f"level {level} is not a logic level")
    return level > 0.5


def code_from_bits(levels):
    """Code from the four bit levels, MSB first."""
    code = 0
    for level in levels:
        code = 2 * code + logic_level(level)
    return code


RESPONSE_NAMES = ["zt_midband", "bw_hz", "zt_highest", "rest", "plateau", "lowest", "highest"]


def response(values):
    """Bandwidth, peaking and overshoot from the values that benches/trim_measure.inc prints."""
    extreme = values["highest"] if values["plateau"] > values["rest"] else values["lowest"]
    return {
        "bw_mhz": values["bw_hz"] / 1e6,
        "peaking_db": peaking(values["zt_midband"], values["zt_highest"]),
        "overshoot_pct": overshoot(values["rest"], values["plateau"], extreme),
    }


def scored_line(name, zt_ohm, rejected, search="search"):
    """The line of figure name, or None with the reason on stderr when the search rejected the part."""
    if rejected:
        print(f"trim bench: {name} is left out, because the {search} rejected the part", file=sys.stderr)
        return None
    return f"{name} = {decibels(zt_ohm):.4f}"


# DECKS

def preamble(title, production=False):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    # Production trim runs at 27 C and 1.2 V on the corner's process and
    # resistors. These lines override the header's.
    conditions = ".temp 27\n.param vdd=1.2\n" if production else ""
    return f"""* {title}
.include {header}
{conditions}.include {netlist}
.include {ROOT}/cells/atrgc13.spice
"""


SEARCH = """
Vdd vdd 0 pwl(0 0 0.1u 0 0.2u {vdd})
Vss vss 0 0
Biref vdd iref i=20u*min(1, v(vdd)/{vdd})
.include ROOT/benches/frontend.inc
.include ROOT/benches/tester.inc
.model search d_cosim simulation="ivlng" sim_args=["COSIM_IMAGE"]

.control
save v(finished) v(rejected) v(c0) v(c1) v(c2) v(c3)
tran 1n 29.5u
meas tran finished_level find v(finished) at=29.4u
meas tran rejected_level find v(rejected) at=29.4u
meas tran bit3 find v(c3) at=29.4u
meas tran bit2 find v(c2) at=29.4u
meas tran bit1 find v(c1) at=29.4u
meas tran bit0 find v(c0) at=29.4u
.endc
.end
"""

HELD = """
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u

.include ROOT/benches/frontend.inc
Itest 0 pd dc 0 ac 1

Vt0 t0 0 BIT0
Vt1 t1 0 BIT1
Vt2 t2 0 BIT2
Vt3 t3 0 BIT3

.control
ac lin 3 5e6 15e6
let zt = mag(v(out))
meas ac zt_midband find zt at=10e6
.endc
.end
"""

LINEAR = """
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u

.include ROOT/benches/frontend.inc
Itest 0 pd dc 5u ac 1
Ipulse 0 pd pulse(0 20u 5n 200p 200p 20n 1u)

Vt0 t0 0 BIT0
Vt1 t1 0 BIT1
Vt2 t2 0 BIT2
Vt3 t3 0 BIT3

.control
dc Itest 5u 25u 20u
meas dc out_low find v(out) at=5u
meas dc out_high find v(out) at=25u
alter Itest dc=0
RESPONSE
noise v(out) Itest dec 20 1e6 2e9
setplot noise2
let output_noise = onoise_total
print output_noise
.endc
.end
"""


# The macro with the inter-stage loop broken between d and the array, and a
# and d brought out, made from the macro's own netlist so that the two agree.
def opened_macro():
    text = (ROOT / "cells/atrgc13.spice").read_text()
    header = re.search(r"^\.subckt atrgc13 (.*)$", text, re.M)
    array = re.search(r"^Xtrim a d ", text, re.M)
    if not header or not array:
        raise BenchError("cells/atrgc13.spice: no subcircuit line or no array instance to open")
    text = text.replace(header.group(0), f".subckt atrgc13_open {header.group(1)} a d dt")
    return text.replace(array.group(0), "Xtrim a dt ")


# The opened macro with its supply, photodiode, load and code. ARRAY_END is
# the node that the array's d terminal goes to.
OPENED = """
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u
Cpd pd 0 0.5p
Rpd pd in 50
Cpad in 0 100f
Xdut in out iref t0 t1 t2 t3 vdd vss a d ARRAY_END atrgc13_open
Cload out 0 150f

Vt0 t0 0 BIT0
Vt1 t1 0 BIT1
Vt2 t2 0 BIT2
Vt3 t3 0 BIT3
"""

LOOP = OPENED.replace("ARRAY_END", "dt") + """
* BREAK AND INJECTION
Vbreak d dt dc 0 ac 1
Iinject 0 d dc 0 ac 0

.control
ac dec 20 1e6 1e10
wrdata loop_voltage v(d) i(vbreak)
alter vbreak acmag=0
alter iinject acmag=1
ac dec 20 1e6 1e10
wrdata loop_current v(d) i(vbreak)
.endc
.end
"""

# a and d are held at their own levels for AC through 1 F, so the sense
# source sees a's capacitance with d at AC ground and M4's Miller gain gone.
NODE = OPENED.replace("ARRAY_END", "d") + """
Vsense sense 0 dc 0 ac 1
Csense sense a 1
Vhold hold 0 dc 0 ac 0
Chold hold d 1

.control
ac lin 3 5e6 15e6
let farads = abs(imag(i(vsense)))/(2*pi*frequency)
meas ac a_farads_low find farads at=10e6
ac lin 3 290e6 310e6
let farads = abs(imag(i(vsense)))/(2*pi*frequency)
meas ac a_farads_high find farads at=300e6
.endc
.end
"""


# ngspice lowercases a .model line, paths included, so the search's image is
# copied into the run folder under a lowercase name and given by that name.
COSIM_IMAGE = "trim_search_cosim.vvp"


def place_image(folder):
    image = ROOT / "build" / COSIM_IMAGE
    if not image.is_file():
        raise BenchError(f"{image} is missing (make cosim)")
    shutil.copyfile(image, Path(folder) / COSIM_IMAGE)


def search_body():
    return SEARCH.replace("ROOT", str(ROOT)).replace("COSIM_IMAGE", COSIM_IMAGE)


# The response lines are spliced in from the file that the known-answer decks
# in tests/cases include, so both run exactly the same lines.
def linear_body():
    lines = (ROOT / "benches/trim_measure.inc").read_text()
    return LINEAR.replace("ROOT", str(ROOT)).replace("RESPONSE\n", lines)


def run(deck, name):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", result.stdout + result.stderr):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return result.stdout


def with_code(deck, code):
    vdd = float(os.environ["SIGNOFF_VDD"])
    for bit in range(4):
        deck = deck.replace(f"BIT{bit}", str(vdd if code >> bit & 1 else 0))
    return deck


def search_result(production=False):
    """The found code, and whether the search rejected the part as out of range."""
    name = "production_search" if production else "search"
    place_image(os.environ["SIGNOFF_DIR"])
    deck = preamble("atrgc13 trim search", production) + search_body()
    values = read_values(run(deck, name), ["finished_level", "rejected_level", "bit3", "bit2", "bit1", "bit0"])
    if values["finished_level"] < 0.8:
        raise BenchError("the search did not finish")
    return code_from_bits([values[f"bit{bit}"] for bit in (3, 2, 1, 0)]), logic_level(values["rejected_level"])


def search(production=False):
    return search_result(production)[0]


def held(code):
    deck = with_code(preamble(f"atrgc13 held at code {code}") + HELD.replace("ROOT", str(ROOT)), code)
    return read_values(run(deck, f"held{code}"), ["zt_midband"])["zt_midband"]


def linear(code):
    deck = with_code(preamble(f"atrgc13 at code {code}") + linear_body(), code)
    values = read_values(run(deck, f"code{code}"), ["out_low", "out_high", "output_noise", *RESPONSE_NAMES])
    return {
        "zt_ohm": values["zt_midband"],
        "dc_ohm": (values["out_low"] - values["out_high"]) / STEP_CURRENT,
        **response(values),
        "noise_na": values["output_noise"] / values["zt_midband"] * 1e9,
    }


def loop(code):
    folder = Path(os.environ["SIGNOFF_DIR"])
    body = opened_macro() + LOOP.replace("loop_voltage", f"loop{code}_voltage").replace("loop_current", f"loop{code}_current")
    run(with_code(preamble(f"atrgc13 loop at code {code}") + body, code), f"loop{code}")
    frequencies, v1, i1 = read_sweep(folder / f"loop{code}_voltage")
    second, v2, i2 = read_sweep(folder / f"loop{code}_current")
    if second != frequencies:
        raise BenchError(f"loop{code}: the two sweeps differ")
    gains = [loop_gain(*values) for values in zip(v1, i1, v2, i2)]
    return loop_figures(frequencies, gains)


def node_a(code):
    body = opened_macro() + NODE
    values = read_values(run(with_code(preamble(f"atrgc13 node a at code {code}") + body, code), f"node{code}"),
                         ["a_farads_low", "a_farads_high"])
    return values["a_farads_low"], values["a_farads_high"]


def mismatch_sample():
    return "_mismatch" in Path(os.environ["SIGNOFF_HEADER"]).read_text()


def at_production():
    return float(os.environ["SIGNOFF_TEMP"]) == 27 and float(os.environ["SIGNOFF_VDD"]) == 1.2


def held_only():
    production, rejected = search_result(production=not at_production())
    print(f"production_code = {production}")
    print(f"production_out_of_range = {int(rejected)}")
    line = scored_line("zt_held_db", held(production), rejected, "production search")
    if line:
        print(line)


def main(held_code=True):
    found, rejected = search_result()
    results = {code: linear(code) for code in sorted({found, 0, 8, 15})}
    up, down = trim_range(results[0]["zt_ohm"], results[8]["zt_ohm"], results[15]["zt_ohm"])

    print(f"code = {found}")
    print(f"out_of_range = {int(rejected)}")
    line = scored_line("zt_trimmed_db", results[found]["zt_ohm"], rejected)
    if line:
        print(line)
    print(f"zt_untrimmed_db = {decibels(results[8]['zt_ohm']):.4f}")
    print(f"range_db = {up:.4f}")
    print(f"range_db = {down:.4f}")
    for code in (found, 0, 15):
        print(f"bw_mhz = {results[code]['bw_mhz']:.2f}")
        print(f"peaking_db = {results[code]['peaking_db']:.4f}")
        print(f"overshoot_pct = {results[code]['overshoot_pct']:.3f}")
    print(f"noise_na = {results[found]['noise_na']:.2f}")
    if held_code:
        production, production_rejected = (found, rejected) if at_production() else search_result(production=True)
        zt_held = results[production]["zt_ohm"] if production in results else held(production)
        print(f"production_code = {production}")
        print(f"production_out_of_range = {int(production_rejected)}")
        line = scored_line("zt_held_db", zt_held, production_rejected, "production search")
        if line:
            print(line)
    print(f"dc_step_error_db = {decibels(results[found]['dc_ohm'] / results[found]['zt_ohm']):.4f}")

    # Loop and node figures at the corners only, not in mismatch samples.
    if not mismatch_sample():
        for code in (0, 15):
            loop_db, crossover, margin = loop(code)
            low, high = node_a(code)
            print(f"loop_gain_db_code{code} = {loop_db:.2f}")
            print(f"loop_crossover_mhz_code{code} = {crossover / 1e6:.1f}")
            print(f"phase_margin_deg_code{code} = {margin:.1f}")
            print(f"a_ff_10mhz_code{code} = {low * 1e15:.1f}")
            print(f"a_ff_300mhz_code{code} = {high * 1e15:.1f}")


if __name__ == "__main__":
    try:
        # --no-held leaves out the production search and the held code, and
        # --held-only runs nothing else.
        if sys.argv[1:] == ["--held-only"]:
            held_only()
        elif sys.argv[1:] in ([], ["--no-held"]):
            main(held_code=not sys.argv[1:])
        else:
            raise BenchError(f"unknown arguments {sys.argv[1:]}")
    except (BenchError, KeyError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
