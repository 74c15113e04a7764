#!/usr/bin/env python3
"""Schematic writer for leaf cells.

Reads a device table (cells/NAME.devices) and writes the xschem schematic
cells/NAME.sch and its symbol cells/NAME.sym. Every device pin gets a net
label, so the schematic connects by name and has no drawn wires.

Table lines:
    title Short cell title
    port NAME in|out|inout
    NAME KIND NET... key=value ...   # reason for the size
KIND is nmos, pmos (pins d g s b), rppd or rhigh (p m, body= defaults to VSS),
cmim (top bottom) or wire (a b, value=, an estimated wire load).
"""
import pathlib
import sys

KINDS = {
    "nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
             "model=sg13_lv_nmos spiceprefix=X", ("w", "l", "ng")),
    "pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
             "model=sg13_lv_pmos spiceprefix=X", ("w", "l", "ng")),
    "rppd": ("sg13g2_pr/rppd.sym", [("P", 0, -30), ("M", 0, 30)],
             "model=rppd spiceprefix=X", ("w", "l", "b")),
    "rhigh": ("sg13g2_pr/rhigh.sym", [("P", 0, -30), ("M", 0, 30)],
              "model=rhigh spiceprefix=X", ("w", "l", "b")),
    "cmim": ("sg13g2_pr/cap_cmim.sym", [("c0", 0, -30), ("c1", 0, 30)],
             "model=cap_cmim spiceprefix=X", ("w", "l")),
    "wire": ("capa.sym", [("p", 0, -30), ("m", 0, 30)], "", ("value",)),
}

PIN_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
COLUMN = 260
ROW = 180
PER_ROW = 6


class TableError(Exception):
    pass


def parse(path):
    title, ports, devices = None, [], []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        body, _, reason = raw.partition("#")
        words = body.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "title":
            title = " ".join(words[1:])
            continue
        if words[0] == "port":
            if len(words) != 3 or words[2] not in PIN_SYMBOL:
                raise TableError(f"{where}: port needs a name and in, out or inout")
            ports.append((words[1], words[2]))
            continue
        if len(words) < 2 or words[1] not in KINDS:
            raise TableError(f"{where}: unknown device kind in '{raw.strip()}'")
        name, kind = words[0], words[1]
        symbol, pins, fixed, needed = KINDS[kind]
        nets = [w for w in words[2:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
        if len(nets) != len(pins):
            raise TableError(f"{where}: {name} needs {len(pins)} nets, has {len(nets)}")
        missing = [k for k in needed if k not in params]
        if missing:
            raise TableError(f"{where}: {name} lacks {', '.join(missing)}")
        if kind != "wire" and not reason.strip():
            raise TableError(f"{where}: {name} has no reason for its size")
        devices.append((name, kind, nets, params, reason.strip()))
    if title is None or not ports:
        raise TableError(f"{path}: needs a title and at least one port")
    names = [d[0] for d in devices]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: repeated device name")
    return title, ports, devices


def attributes(name, kind, params):
    _, _, fixed, _ = KINDS[kind]
    params = dict(params)
    if kind == "wire":
        return f"name={name} value={params['value']}"
    if kind in ("nmos", "pmos"):
        params.setdefault("m", "1")
    if kind in ("rppd", "rhigh"):
        params.setdefault("body", "VSS")
        params.setdefault("m", "1")
    if kind == "cmim":
        params.setdefault("m", "1")
    text = " ".join(f"{k}={v}" for k, v in params.items())
    return f"name={name} {text} {fixed}".strip()


def schematic(stem, title, ports, devices):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{title}}} 0 -220 0 0 0.6 0.6 {{}}")
    lines.append(f"T {{Written by tools/schgen.py from cells/{stem}.devices}} 0 -170 0 0 0.3 0.3 {{}}")
    label = 0
    for index, (port, direction) in enumerate(ports):
        lines.append(f"C {{{PIN_SYMBOL[direction]}}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (name, kind, nets, params, reason) in enumerate(devices):
        x = (index % PER_ROW) * COLUMN
        y = (index // PER_ROW) * ROW
        symbol, pins, _, _ = KINDS[kind]
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(name, kind, params)}}}")
        for (pin, dx, dy), net in zip(pins, nets):
            label += 1
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
        if kind == "wire" and not reason:
            reason = "estimated wire load"
        if reason:
            lines.append(f"T {{{reason}}} {x - 20} {y + 45} 0 0 0.16 0.16 {{layer=8}}")
    return "\n".join(lines) + "\n"


def symbol(stem, ports):
    height = max(len(ports), 1) * 20 + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
             f'generator="tools/schgen.py from cells/{stem}.devices"\n}}',
             "V {}", "S {}", "E {}",
             f"B 4 -80 -20 80 {height - 20} {{}}",
             f"T {{@symname}} -70 -40 0 0 0.3 0.3 {{}}",
             f"T {{@name}} -70 {height - 15} 0 0 0.3 0.3 {{}}"]
    for index, (port, direction) in enumerate(ports):
        y = index * 20
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"L 4 -100 {y} -80 {y} {{}}")
        lines.append(f"T {{{port}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 2:
        print("usage: schgen.py cells/NAME.devices ...", file=sys.stderr)
        return 2
    for item in argv[1:]:
        path = pathlib.Path(item)
        try:
            title, ports, devices = parse(path)
        except (TableError, OSError) as error:
            print(f"schgen: {error}", file=sys.stderr)
            return 1
        stem = path.stem
        path.with_suffix(".sch").write_text(schematic(stem, title, ports, devices))
        path.with_suffix(".sym").write_text(symbol(stem, ports))
        print(f"schgen: {stem}: {len(devices)} devices, {len(ports)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
