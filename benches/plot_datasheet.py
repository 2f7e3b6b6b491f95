import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import BenchError, code_from_bits, decibels, logic_level, place_image, read_values, search_body  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/plots"
DOC = ROOT / "doc"
CONFIGURATION = "signoff/atrgc13.toml"
LIMITS = ROOT / "signoff/atrgc13.limits.toml"
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold", "typ_hot_high"]
PLOTTED = ["typ", "slow_hot"]
DRAWN = ["rgc_input", "interstage", "trim_array"]
END_CODES = [0, 15]
TEMPERATURES = list(range(-40, 126, 5))
SUPPLIES = [1.2, 1.08, 1.32]
PRODUCTION = (27.0, 1.2)  # temperature and supply of the production trim
JOBS = 3
PNGS = ["transimpedance.png", "pulse.png", "noise.png", "temperature.png", "trim_steps.png"]


# RUNS

def environment():
    return {**os.environ, "PDK": "ihp-sg13g2"}


def ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                            env=environment())
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", output):
        raise BenchError(f"{name}: ngspice failed, see {folder / name}.log")
    return output


def signoff_sim(corner):
    out = WORK / corner
    result = subprocess.run(["signoff", "sim", CONFIGURATION, "model", "--corner", corner, "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT, env=environment())
    WORK.joinpath(f"signoff_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"signoff sim at {corner} failed, see build/plots/signoff_{corner}.log")
    model_code = re.search(r"\bcode\s*=\s*(\d+)", result.stdout)
    if not model_code:
        raise BenchError(f"signoff sim at {corner} printed no code")

    source = out / "spec/model" / corner
    netlist = source / "cells.spice"
    for cell in DRAWN:
        if not re.search(rf"^\* {cell}, extracted\b", netlist.read_text(), re.M):
            raise BenchError(f"{netlist}: {cell} is not the extracted layout")
    folder = out / "curves"
    folder.mkdir(exist_ok=True)
    shutil.copy(out / "spice/.spiceinit", folder / ".spiceinit")
    return {"header": source / "header.spice", "netlist": netlist, "folder": folder,
            "model_code": int(model_code.group(1)), **conditions(source / "header.spice")}


def conditions(header):
    text = header.read_text()
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.M)
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not temperature or not supply:
        raise BenchError(f"{header}: no .temp or .param vdd")
    return {"temp": float(temperature.group(1)), "vdd": float(supply.group(1))}


# DECKS

def preamble(run, title, overrides=""):
    return f"""* {title}
.include {run['header']}
{overrides}.include {run['netlist']}
.include {ROOT}/cells/atrgc13.spice
"""


def bits(code, vdd):
    return {bit: vdd if code >> bit & 1 else 0 for bit in range(4)}


def set_code(code, vdd):
    return "".join(f"alter Vt{bit} dc={level}\n" for bit, level in bits(code, vdd).items())


# The overrides run the search at the production trim's temperature and supply
# on the corner's process and resistors.
def search(run, production=False):
    overrides = f".temp {PRODUCTION[0]:g}\n.param vdd={PRODUCTION[1]:g}\n" if production else ""
    name = "production_search" if production else "search"
    place_image(run["folder"])
    deck = preamble(run, "atrgc13 trim search for the datasheet", overrides) + search_body()
    names = ["finished_level", "rejected_level", "bit3", "bit2", "bit1", "bit0"]
    values = read_values(ngspice(deck, name, run["folder"]), names)
    if values["finished_level"] < 0.8:
        raise BenchError(f"{name} in {run['folder']}: the search did not finish")
    if logic_level(values["rejected_level"]):
        raise BenchError(f"{name} in {run['folder']}: the search rejected the part as out of range")
    return code_from_bits([values[f"bit{bit}"] for bit in (3, 2, 1, 0)])


CURVES = """
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u

.include ROOT/benches/frontend.inc
Itest 0 pd dc 0 ac 1
Ipulse 0 pd pulse(0 20u 5n 200p 200p 4.8n 1u)

Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0

.control
set wr_singlescale
set wr_vecnames
STEPS
SWEEPS
NOISE
PULSE
.endc
.end
"""

STEP = """ac lin 1 10e6 10e6
let step_CODE = mag(v(out))
print step_CODE
"""

SWEEP = """ac dec 40 1e6 1e10
let zt = mag(v(out))
meas ac midband_CODE find zt at=10e6
let level_CODE = midband_CODE/sqrt(2)
meas ac bw_hz_CODE when zt=level_CODE fall=1 from=10e6
wrdata FOLDER/ac_CODE.txt zt
"""

# The spectra are in the plot before the integrated noise. Plot numbers count
# every analysis, so the noise plots are not noise1 and noise2.
NOISE = """noise v(out) Itest dec 20 1e6 2e9
let output_noise = onoise_total
print output_noise
setplot previous
wrdata FOLDER/noise.txt inoise_spectrum
"""

# Saving only out before the noise run leaves the noise analysis no data.
PULSE = """save v(out)
tran 5p 20n
meas tran rest avg v(out) from=3n to=5n
meas tran plateau avg v(out) from=8n to=10n
wrdata FOLDER/pulse.txt v(out)
"""


def curves(run, code):
    vdd = run["vdd"]
    steps = "".join(set_code(step, vdd) + STEP.replace("CODE", str(step)) for step in range(16))
    sweeps = "".join(set_code(sweep, vdd) + SWEEP.replace("CODE", str(sweep)) for sweep in END_CODES + [code])
    body = (CURVES.replace("STEPS", steps).replace("SWEEPS", sweeps).replace("NOISE", NOISE)
            .replace("PULSE", PULSE).replace("FOLDER", str(run["folder"])).replace("ROOT", str(ROOT)))
    output = ngspice(preamble(run, f"atrgc13 datasheet curves at code {code}") + body, "curves", run["folder"])
    if re.search(r"using klu", output, re.I):
        raise BenchError("curves: the noise run used KLU, which gives wrong noise")

    names = [f"step_{step}" for step in range(16)] + ["output_noise", "rest", "plateau"]
    for sweep in END_CODES + [code]:
        names += [f"midband_{sweep}", f"bw_hz_{sweep}"]
    values = read_values(output, names)
    folder = run["folder"]
    return {
        "code": code,
        "steps_db": [decibels(values[f"step_{step}"]) for step in range(16)],
        "midband_db": {sweep: decibels(values[f"midband_{sweep}"]) for sweep in END_CODES + [code]},
        "bw_mhz": {sweep: values[f"bw_hz_{sweep}"] / 1e6 for sweep in END_CODES + [code]},
        "ac": {sweep: table(folder / f"ac_{sweep}.txt", "zt") for sweep in END_CODES + [code]},
        "noise": table(folder / "noise.txt", "inoise_spectrum"),
        "noise_na": values["output_noise"] / values[f"midband_{code}"] * 1e9,
        "pulse": table(folder / "pulse.txt", "v(out)"),
        "rest_v": values["rest"],
        "pulse_mv": (values["rest"] - values["plateau"]) * 1e3,
    }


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
save v(out) v(vdd)
op
let supply = v(vdd)
print supply
RUNS
.endc
.end
"""

HELD_RUN = """option temp=TEMP
ac lin 1 10e6 10e6
let held_INDEX = mag(v(out))
print held_INDEX
"""


# The .param line after the header sets the supply. Every run's temperature is
# read back from ngspice's log to make sure that option temp took effect.
def held(run, code, supply):
    runs = "".join(HELD_RUN.replace("TEMP", str(temperature)).replace("INDEX", str(index))
                   for index, temperature in enumerate(TEMPERATURES))
    body = HELD.replace("RUNS", runs).replace("ROOT", str(ROOT))
    for bit, level in bits(code, supply).items():
        body = body.replace(f"BIT{bit}", str(level))
    name = f"held_{supply:g}"
    deck = preamble(run, f"atrgc13 held at code {code}, {supply:g} V", f".param vdd={supply:g}\n") + body
    output = ngspice(deck, name, run["folder"])

    values = read_values(output, ["supply"] + [f"held_{index}" for index in range(len(TEMPERATURES))])
    if abs(values["supply"] - supply) > 1e-6:
        raise BenchError(f"{name}: supply is {values['supply']} V")
    analyses = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", output)]
    if [round(value, 3) for value in analyses[1:]] != [float(value) for value in TEMPERATURES]:
        raise BenchError(f"{name}: analyses ran at {analyses[1:]} C")
    return [decibels(values[f"held_{index}"]) for index in range(len(TEMPERATURES))]


def table(path, name):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != 2 or header[1] != name:
        raise BenchError(f"{path}: columns {header}, expected {name}")
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise BenchError(f"{path}: no data")
    return [row[0] for row in rows], [row[1] for row in rows]


# PROVENANCE

def revision():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], capture_output=True, text=True, cwd=ROOT)
        if result.returncode != 0:
            raise BenchError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    # The curves written by this script do not count as local changes.
    outputs = {f"doc/{png}" for png in PNGS}
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if line[3:] not in outputs]
    return f"commit {commit}" + (" + local changes" if changed else "")


def limit(name):
    for spec in tomllib.loads(LIMITS.read_text())["spec"]:
        if spec["name"] == name:
            return spec
    raise BenchError(f"{LIMITS}: no row {name}")


# FIGURES

def figure(title):
    drawing, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    return drawing, axis


def save(drawing, name, footnote):
    lines = textwrap.wrap(footnote, 115)
    drawing.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.35")
    drawing.tight_layout(rect=(0, 0.01 + 0.035 * len(lines), 1, 1))
    drawing.savefig(DOC / name, dpi=90)
    plt.close(drawing)


STYLES = {"typ": "-", "slow_hot": "--"}
COLORS = {0: "tab:blue", "found": "tab:red", 15: "tab:green"}


def plot_transimpedance(results, footnote):
    drawing, axis = figure("atrgc13 transimpedance, extracted core")
    for corner in PLOTTED:
        result = results[corner]
        for key, code in [(0, 0), ("found", result["code"]), (15, 15)]:
            frequency, magnitude = result["ac"][code]
            label = f"{corner}, code {code}" + (" (found)" if key == "found" else "")
            axis.semilogx([value / 1e6 for value in frequency], [decibels(value) for value in magnitude],
                          STYLES[corner], color=COLORS[key], label=label)
    bandwidth = limit("bandwidth")["min"]
    axis.axvline(bandwidth, color="0.5", linewidth=0.8, linestyle=":", label=f"{bandwidth:g} MHz limit")
    axis.set_xlim(1, 1e4)
    axis.set_ylim(40, 75)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    save(drawing, "transimpedance.png", footnote)


def plot_pulse(results, footnote):
    drawing, axis = figure("atrgc13 output for a 20 uA, 5 ns photocurrent pulse, extracted core")
    for corner in PLOTTED:
        result = results[corner]
        moment, level = result["pulse"]
        axis.plot([value * 1e9 for value in moment], [(value - result["rest_v"]) * 1e3 for value in level],
                  STYLES[corner], color="tab:red" if corner == "typ" else "tab:purple",
                  label=f"{corner}, code {result['code']}, rest {result['rest_v'] * 1e3:.0f} mV")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("out less its rest level (mV)")
    axis.legend(fontsize=8, loc="lower right")
    save(drawing, "pulse.png", footnote)


def plot_noise(results, footnote):
    drawing, axis = figure("atrgc13 input-referred noise current at the found code, extracted core")
    for corner in PLOTTED:
        result = results[corner]
        frequency, density = result["noise"]
        axis.semilogx([value / 1e6 for value in frequency], [value * 1e12 for value in density], STYLES[corner],
                      color="tab:red" if corner == "typ" else "tab:purple",
                      label=f"{corner}, code {result['code']}, {result['noise_na']:.0f} nA rms to 2 GHz")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("noise current (pA/sqrt(Hz))")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=8, loc="upper center")
    save(drawing, "noise.png", footnote)


def plot_temperature(held_db, code, footnote):
    window = limit("zt_trimmed")
    drawing, axis = figure(f"atrgc13 at 10 MHz, code {code} held from a trim at 27 C and 1.2 V")
    for supply, levels in held_db.items():
        axis.plot(TEMPERATURES, levels, marker=".", label=f"{supply:.2f} V")
    axis.axhspan(window["min"], window["max"], color="tab:green", alpha=0.08, label="trimmed limits")
    axis.set_ylim(window["min"] - 0.5, window["max"] + 0.5)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.legend(fontsize=8, loc="lower right", ncol=2)
    save(drawing, "temperature.png", footnote)


def plot_trim_steps(results, footnote):
    window = limit("zt_trimmed")
    drawing, axis = figure("atrgc13 transimpedance at 10 MHz against trim code, extracted core")
    for corner in CORNERS:
        result = results[corner]
        line, = axis.plot(range(16), result["steps_db"], marker=".", label=f"{corner} (found {result['code']})")
        axis.plot(result["code"], result["steps_db"][result["code"]], "o", markersize=8, fillstyle="none",
                  color=line.get_color())
    axis.axhspan(window["min"], window["max"], color="tab:green", alpha=0.08, label="trimmed limits")
    axis.set_xticks(range(16))
    axis.set_xlabel("trim code")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.legend(fontsize=8)
    save(drawing, "trim_steps.png", footnote)


# REPORT

def report(results, production, held_db):
    print("Found code from the model and the transistor search, then at the found code the 10 MHz transimpedance,")
    print("-3 dB bandwidth (also at codes 0 and 15), noise from 1 MHz to 2 GHz and the 20 uA pulse.")
    print(f"{'corner':<10} {'model':>5} {'found':>5} {'Zt dBohm':>9} {'BW MHz':>7} {'BW 0':>6} {'BW 15':>6} "
          f"{'noise nA':>8} {'pulse mV':>8}")
    for corner in CORNERS:
        result = results[corner]
        code = result["code"]
        print(f"{corner:<10} {result['model_code']:>5} {code:>5} {result['midband_db'][code]:>9.2f} "
              f"{result['bw_mhz'][code]:>7.0f} {result['bw_mhz'][0]:>6.0f} {result['bw_mhz'][15]:>6.0f} "
              f"{result['noise_na']:>8.0f} {result['pulse_mv']:>8.2f}")
    print(f"held code {production} (search at 27 C, 1.2 V, typ process), 10 MHz over -40 to 125 C:")
    for supply, levels in held_db.items():
        print(f"  {supply:.2f} V: {min(levels):.2f} to {max(levels):.2f} dBohm")


def main():
    start = time.monotonic()
    if not (ROOT / "build/trim_search_cosim.vvp").exists() or not all(
            (ROOT / f"build/{cell}.gds").exists() for cell in DRAWN):
        raise BenchError("build/trim_search_cosim.vvp or a build/*.gds is missing (make cosim layout)")
    provenance = revision()
    WORK.mkdir(parents=True, exist_ok=True)

    def corner_chain(corner):
        run = signoff_sim(corner)
        result = curves(run, search(run))
        return run, {**result, "model_code": run["model_code"]}

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        chains = dict(zip(CORNERS, pool.map(corner_chain, CORNERS)))
        runs = {corner: chain[0] for corner, chain in chains.items()}
        results = {corner: chain[1] for corner, chain in chains.items()}

        typical = runs["typ"]
        if (typical["temp"], typical["vdd"]) == PRODUCTION:
            production = results["typ"]["code"]
        else:
            production = search(typical, production=True)
        held_db = dict(zip(SUPPLIES, pool.map(lambda supply: held(typical, production, supply), SUPPLIES)))

    plotted = " and ".join(PLOTTED)
    plot_transimpedance(results, f"extracted core, signoff sim at {plotted}, codes from the transistor search, "
                                 f"{provenance}")
    plot_pulse(results, f"extracted core, signoff sim at {plotted}, found code, {provenance}")
    plot_noise(results, f"extracted core, ngspice .noise after signoff sim at {plotted}, found code, {provenance}")
    plot_temperature(held_db, production, f"extracted core, signoff sim at typ (tt process and resistors), "
                                          f"supply and temperature swept, {provenance}")
    plot_trim_steps(results, f"extracted core, signoff sim at {', '.join(CORNERS)}, {provenance}")

    report(results, production, held_db)
    print(f"{len(PNGS)} curves in doc/ ({provenance}), {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"plot_datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
