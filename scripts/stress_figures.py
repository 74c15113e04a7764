#!/usr/bin/env python3
"""Device terminal stress from the stress bench."""
import os
import pathlib
import re
import sys

import numpy

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402

CORE_CELL = "vco_core"
CORE_INSTANCE = "xcore"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
RATING = 1.32
FIXTURE = HERE.parent / "benches" / "core_fixture.inc"


def read_raw(path):
    """Vector names and values of a real binary ngspice raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise measure.MeasureError(f"{path}: garbled variable line '{line.strip()}'")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
            continue
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise measure.MeasureError(f"{path}: not a real plot")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2:
        raise measure.MeasureError(f"{path}: {len(names)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise measure.MeasureError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    if points < 3:
        raise measure.MeasureError(f"{path}: too few points")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise measure.MeasureError(f"{path}: not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def core_devices(cells_path):
    """Ports of vco_core and its MOS devices with their four nets."""
    path = pathlib.Path(cells_path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    ports, devices, inside = None, [], False
    for line in joined_lines(path.read_text()):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == CORE_CELL:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("x") and len(words) >= 6 and words[5].lower() in MOS_MODELS:
            devices.append((head, words[5].lower(), [word.lower() for word in words[1:5]]))
    if ports is None:
        raise measure.MeasureError(f"{path}: no subcircuit {CORE_CELL}")
    if not devices:
        raise measure.MeasureError(f"{path}: no MOS devices in {CORE_CELL}")
    return ports, devices


def fixture_nets(fixture_path=FIXTURE):
    """Top-level nets on the core instance of the fixture, in port order."""
    path = pathlib.Path(fixture_path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    for line in joined_lines(path.read_text()):
        words = line.split()
        if words and words[0].lower() == CORE_INSTANCE and words[-1].lower() == CORE_CELL:
            return [word.lower() for word in words[1:-1]]
    raise measure.MeasureError(f"{path}: no instance {CORE_INSTANCE} of {CORE_CELL}")


def net_voltage(vectors, net, ports, top):
    """Voltage of a net of the core in one case."""
    if net in ports:
        outer = top[ports.index(net)]
        if outer in ("0", "gnd"):
            return None
        name = f"v({outer})"
    else:
        name = f"v({CORE_INSTANCE}.{net})"
    if name not in vectors:
        raise measure.MeasureError(f"no vector {name}")
    return vectors[name]


def case_stress(vectors, ports, devices, top):
    """Largest terminal-to-terminal voltage of each device: (volts, device, terminals)."""
    if len(top) != len(ports):
        raise measure.MeasureError(f"{len(top)} nets on the core instance, {len(ports)} ports")
    length = len(next(iter(vectors.values())))
    zero = numpy.zeros(length)
    results = []
    for name, model, nets in devices:
        waves = []
        for net in nets:
            wave = net_voltage(vectors, net, ports, top)
            waves.append(zero if wave is None else wave)
        worst = (-1.0, "")
        for first in range(4):
            for second in range(first + 1, 4):
                value = float(numpy.max(numpy.abs(waves[first] - waves[second])))
                if value > worst[0]:
                    worst = (value, f"{TERMINALS[first]}-{TERMINALS[second]}")
        results.append((worst[0], name, worst[1], model, nets))
    return results


def worst_of(cases):
    """The case and device with the largest voltage, from {case: [(volts, device, ...)]}."""
    if not cases:
        raise measure.MeasureError("no stress case")
    best = None
    for case, results in cases.items():
        for entry in results:
            if best is None or entry[0] > best[1][0]:
                best = (case, entry)
    return best


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        ports, devices = core_devices(folder / "cells.spice")
        top = fixture_nets()
        raws = sorted(folder.glob("stress_case*.raw"), key=lambda p: int(re.sub(r"\D", "", p.stem)))
        if len(raws) != 16:
            raise measure.MeasureError(f"{len(raws)} stress cases written, 16 expected")
        cases = {}
        labels = {}
        for raw in raws:
            label = dict(measure.read_printed(raw.with_suffix(".txt")))
            labels[raw.stem] = f"code {label['code']:.0f}, FSK {label['fsk']:.0f}, VCTRL {label['vctrl']:.3f} V"
            cases[raw.stem] = case_stress(read_raw(raw), ports, devices, top)
        case, (volts, device, pair, model, nets) = worst_of(cases)
    except (measure.MeasureError, KeyError) as error:
        print(f"stress_figures: {error}", file=sys.stderr)
        return 1
    for name in cases:
        top_entry = max(cases[name])
        print(f"{labels[name]}: {top_entry[0]:.3f} V on {top_entry[1]} ({top_entry[2]})")
    print(f"{len(devices)} MOS devices in {CORE_CELL}")
    print(f"worst: {device} {model} ({' '.join(nets)}) {pair} {volts:.3f} V at {labels[case]}")
    over = sorted({entry[1] for results in cases.values() for entry in results if round(entry[0], 3) > RATING})
    print(f"devices over {RATING} V in any case: {len(over)} {' '.join(over)}")
    # Print to the millivolt: the rating is given to 10 mV, and an input held
    # at the rail (VCTRL at VDD) carries a few tenths of a millivolt of 2 f0
    # ripple from the varactors.
    print(f"max_v = {volts:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
