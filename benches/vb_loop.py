#!/usr/bin/env python3
"""Loop gain of the varactor gate bias source."""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
from fixture import core_fixture  # noqa: E402

# code 0 leaves VB with the four halves alone, code 7 adds every switched unit
CODES = {"c0": (0, 0, 0), "c7": (1, 1, 1)}


class BenchError(Exception):
    pass


def break_loop(netlist):
    """vco_core with the input pair's inverting gate moved to VS_LOOP, fed from VS by a probe."""
    lines = netlist.splitlines()
    inside = False
    found = 0
    name_vs = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "vco_core"
            continue
        if words[0].lower() == ".ends":
            if inside:
                lines.insert(index, f"vloop vs_loop {name_vs} dc 0 ac 1")
                break
            continue
        if not inside or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        if words[5].lower() != "sg13_lv_nmos" or words[2].lower() != "vs":
            continue
        if "atl" not in (words[1].lower(), words[3].lower()):
            continue
        name_vs = words[2]
        words[2] = "vs_loop"
        lines[index] = " ".join(words)
        found += 1
    if not found:
        raise BenchError("no input device of the VB amplifier (gate on VS, source on ATL) in vco_core")
    return "\n".join(lines) + "\n"


def deck(header, netlist, bits):
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    sources = "\n".join(f"vc{bit} c{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits))
    return f"""Loop gain of the VB source
.include {header}
.include {netlist}
.include {stdcells}
.include {ROOT / 'netlist' / 'coil.spice'}
{core_fixture()}
vdd vdd 0 {{vdd}}
vpd pd 0 0
vct vct 0 {{vdd/2}}
rct vct vc 10k
cct vc 0 100p
{sources}
vk0 k0 0 0
vk1 k1 0 0
.control
op
ac dec 40 100 1g
let ratio = v(xcore.vs)/v(xcore.vs_loop)
let gain = mag(ratio)
let phase = cph(ratio)*180/pi
wrdata loop.dat gain phase
.endc
.end
"""


def read_loop(path):
    """Frequency, gain and phase columns of the loop file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise measure.MeasureError(f"{path}:{number}: expected four columns")
        try:
            frequency, gain, _, phase = (float(word) for word in words)
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a number") from None
        rows.append((frequency, gain, phase))
    if len(rows) < 3:
        raise measure.MeasureError(f"{path}: too few points")
    return rows


def phase_margin(rows):
    """Unity-gain frequency and phase margin of V(VS)/V(VS_LOOP), which starts near -A."""
    first_phase = rows[0][2] % 360.0
    if abs(first_phase - 180.0) > 45.0:
        raise measure.MeasureError(f"loop starts at {first_phase:.1f} degrees, not inverting")
    shift = first_phase - rows[0][2]
    if rows[0][1] <= 1.0:
        raise measure.MeasureError("loop gain below 1 at the lowest frequency")
    for (f1, g1, p1), (f2, g2, p2) in zip(rows, rows[1:]):
        if g1 > 1.0 >= g2:
            share = math.log(g1) / (math.log(g1) - math.log(g2))
            crossing = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
            return crossing, p1 + share * (p2 - p1) + shift
    raise measure.MeasureError("loop gain never falls through 1")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        print(f"vb_loop: missing signoff setting or netlist: {error}", file=sys.stderr)
        return 1
    try:
        broken = folder / "vb_loop_cells.spice"
        broken.write_text(break_loop(netlist))
        margins = {}
        for name, bits in CODES.items():
            work = folder / name
            work.mkdir(exist_ok=True)
            (work / "loop.sp").write_text(deck(header, broken, bits))
            print(f"vb_loop: running code {name[1:]}", flush=True)
            with open(work / "loop.log", "w") as log:
                result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=work, stdout=log,
                                        stderr=subprocess.STDOUT)
            if result.returncode:
                raise BenchError(f"ngspice failed at code {name[1:]} (exit {result.returncode})")
            crossing, margin = phase_margin(read_loop(work / "loop.dat"))
            print(f"code {name[1:]}: unity gain at {crossing / 1e6:.3f} MHz, phase margin {margin:.1f} degrees")
            print(f"unity_gain_{name}_mhz = {crossing / 1e6:.4f}")
            print(f"phase_margin_{name}_deg = {margin:.2f}")
            margins[name] = margin
        print(f"phase_margin_deg = {min(margins.values()):.2f}")
    except (BenchError, measure.MeasureError) as error:
        print(f"vb_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
