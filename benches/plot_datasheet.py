"""Datasheet curves at typ: transimpedance at codes 0, 8 and 15, and the 20 uA pulse at code 8."""

import math
import os
import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
WORK = ROOT / "build/plots"
CELLS = ["bias", "rgc_input", "interstage", "trim_array", "cs1", "cs2", "out_buffer", "atrgc13"]

DECK = """* atrgc13 datasheet curves at code {code}
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
{includes}
.option method=gear reltol=1e-4
.temp 27

Vdd vdd 0 1.2
Vss vss 0 0
Iref vdd iref 20u
.include {root}/benches/frontend.inc
Isignal 0 pd dc 0 ac 1 pulse(0 20u 5n 200p 200p 4.8n 1u)
Vt0 t0 0 {bit0}
Vt1 t1 0 {bit1}
Vt2 t2 0 {bit2}
Vt3 t3 0 {bit3}

.control
ac dec 40 1e6 1e10
wrdata {work}/ac{code}.txt mag(v(out))
tran 5p 20n
wrdata {work}/pulse{code}.txt v(out)
.endc
.end
"""


def simulate(code):
    bits = {f"bit{bit}": 1.2 if code >> bit & 1 else 0 for bit in range(4)}
    includes = "\n".join(f".include {ROOT}/cells/{cell}.spice" for cell in CELLS)
    deck = WORK / f"code{code}.sp"
    deck.write_text(DECK.format(code=code, root=ROOT, models=MODELS, includes=includes, work=WORK, **bits))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=WORK,
                   env={**os.environ, "PDK": "ihp-sg13g2"})


def columns(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text() + "\nset num_threads=1\n")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for code in (0, 8, 15):
        simulate(code)
        frequency, magnitude = columns(WORK / f"ac{code}.txt")
        axis.semilogx([f / 1e6 for f in frequency], [20 * math.log10(m) for m in magnitude], label=f"code {code}")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.set_ylim(40, 75)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("atrgc13 at typ, schematic")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/transimpedance.png", dpi=90)

    figure, axis = plt.subplots(figsize=(6, 3.6))
    time, voltage = columns(WORK / "pulse8.txt")
    axis.plot([t * 1e9 for t in time], [v * 1e3 for v in voltage])
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("out (mV)")
    axis.grid(True, alpha=0.3)
    axis.set_title("20 uA, 5 ns pulse at code 8, typ, schematic")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/pulse.png", dpi=90)


if __name__ == "__main__":
    main()
