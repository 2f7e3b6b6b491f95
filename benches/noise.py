"""Noise bench: the search, then .noise at the found code with every device's share, summed by block."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import ROOT, BenchError, preamble, read_values, run, search_result, with_code  # noqa: E402

# Second element of a device path, as the top level names its instances.
BLOCKS = {"xbias": "bias", "xinput": "input", "xinter": "inter", "xtrim": "trim",
          "xcs1": "cs1", "xcs2": "cs2", "xbuffer": "buffer"}
MOS_KINDS = {"nsg13_lv_nmos": "nmos", "nsg13_lv_pmos": "pmos"}
PHOTODIODE = "rpd"

NOISE = """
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
set sqrnoise
noise v(out) Itest dec 20 1e6 2e9 1
setplot noise2
print all > noise_devices.txt
.endc
.end
"""


# MEASUREMENTS

def read_totals(text):
    """Integrated output noise power (V^2) of every device in a noise2 'print all', and onoise_total.

    A name that extends another name by '_' is a part of that device (its _idid,
    _flicker, _thermal ...) and is left out, so nothing is counted twice."""
    entries = []
    for line in text.splitlines():
        match = re.match(r"^\s*(onoise_total[^=]*?)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError as error:
            raise BenchError(f"noise listing: '{line.strip()}' has no number") from error
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"noise listing: '{line.strip()}'")
        entries.append((match[1], value))
    names = {name for name, _ in entries}
    if "onoise_total" not in names:
        raise BenchError("noise listing: no onoise_total")
    devices = {name for name in names - {"onoise_total"}
               if not any(name.startswith(other + "_") for other in names - {"onoise_total", name})}
    totals = {}
    for name, value in entries:
        if name in devices or name == "onoise_total":
            if name in totals:
                raise BenchError(f"noise listing: {name} twice")
            totals[name] = value
    return totals


def device_group(name):
    """Block and kind of a device's total, as block_kind, or photodiode for the bench's series resistor."""
    path = name[len("onoise_total_"):]
    if path == PHOTODIODE:
        return "photodiode"
    element, *instances = path.split(".")
    if element == "n" and instances[-1] in MOS_KINDS:
        kind = MOS_KINDS[instances.pop()]
    elif element == "r" or element == "n" and instances[-1] == "nr1":
        kind = "res"
    else:
        raise BenchError(f"noise listing: {path} is no known kind of device")
    if len(instances) < 3 or instances[0] != "xdut" or instances[1] not in BLOCKS:
        raise BenchError(f"noise listing: {path} sits in no known block")
    return f"{BLOCKS[instances[1]]}_{kind}"


def group_powers(totals):
    """Noise power by block and kind; the devices must add up to onoise_total within 1%."""
    groups = {}
    for name, value in totals.items():
        if name != "onoise_total":
            group = device_group(name)
            groups[group] = groups.get(group, 0.0) + value
    whole = totals["onoise_total"]
    if not whole > 0 or abs(sum(groups.values()) - whole) > 0.01 * whole:
        raise BenchError(f"noise listing: devices add to {sum(groups.values()):.4g} V^2 against {whole:.4g}")
    return groups


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    found, rejected = search_result()
    deck = with_code(preamble(f"atrgc13 noise at code {found}") + NOISE.replace("ROOT", str(ROOT)), found)
    zt = read_values(run(deck, "noise"), ["zt_midband"])["zt_midband"]
    totals = read_totals((folder / "noise_devices.txt").read_text())
    groups = group_powers(totals)

    # Every device's share, largest first, for the noise record.
    devices = sorted((value, name[len("onoise_total_"):]) for name, value in totals.items() if name != "onoise_total")
    (folder / "noise_by_device.txt").write_text("".join(
        f"{math.sqrt(value) / zt * 1e9:10.2f} nA  {path}\n" for value, path in reversed(devices)))

    print(f"code = {found}")
    print(f"out_of_range = {int(rejected)}")
    print(f"zt_db = {20 * math.log10(zt):.4f}")
    print(f"noise_na = {math.sqrt(totals['onoise_total']) / zt * 1e9:.2f}")
    for group, power in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"noise_{group}_na = {math.sqrt(power) / zt * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
