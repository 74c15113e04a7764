#!/usr/bin/env python3
"""Wiring resistance of the drawn core"""
import argparse
import pathlib
import re
import sys

import numpy as np

# Cut resistance of the kit's Magic extraction rules (style ngspice), in ohm
CUTS = {"contact": 17.0, "poly contact": 15.0, "Via1 to Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
MOST_CUTS = 1000
CUT_TOLERANCE = 0.005
VIA_FACTOR = 2.0

# On-resistance of an sg13_lv_nmos switch times its width, in ohm um
# From scripts/switch_ron.sp at tt: 15.87, 7.93 and 3.97 ohm for 40, 80 and 160 um.
SWITCH_OHM_UM = 634.6

SUPPLY_LIMIT = 1.0
SWITCH_SHARE = 0.25

MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
TWO_TERMINAL = {"cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil"}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class ResistanceError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ResistanceError(f"not a number: {text!r}")
    unit = match.group(2).lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if unit.startswith(suffix):
            return float(match.group(1)) * SCALE[suffix]
    if unit:
        raise ResistanceError(f"unknown unit in {text!r}")
    return float(match.group(1))


def net_of(node):
    return node.split("__", 1)[0].lower()


def read_netlist(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResistanceError(f"{path}: missing file")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ResistanceError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    resistors, devices = [], []
    inside = False
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if head.startswith("."):
            continue
        if not inside:
            raise ResistanceError(f"{path}:{number}: element outside a subcircuit: {text}")
        try:
            if head[0] == "r":
                if len(words) != 4:
                    raise ResistanceError("a resistor needs two nodes and a value")
                ohms = value(words[3])
                if ohms < 0:
                    raise ResistanceError("negative resistance")
                resistors.append((words[0], words[1], words[2], ohms))
            elif head[0] == "c":
                if len(words) != 4:
                    raise ResistanceError("a capacitor needs two nodes and a value")
                value(words[3])
            elif head[0] == "x":
                params = {}
                positional = []
                for word in words[1:]:
                    if "=" in word:
                        key, _, text_value = word.partition("=")
                        params[key.lower()] = text_value
                    else:
                        positional.append(word)
                if len(positional) < 3:
                    raise ResistanceError("a device needs nodes and a model")
                model = positional[-1].lower()
                nodes = positional[:-1]
                if model in MOS and len(nodes) != 4:
                    raise ResistanceError(f"{model} needs four nodes")
                devices.append({"name": words[0], "model": model, "nodes": nodes,
                                "w": value(params["w"]) if "w" in params else 0.0})
            else:
                raise ResistanceError("unknown element")
        except ResistanceError as error:
            raise ResistanceError(f"{path}:{number}: {error}: {text}")
    if not resistors:
        raise ResistanceError(f"{path}: no resistors, not a resistance extraction")
    return resistors, devices


def is_cut(ohms):
    for cut in CUTS.values():
        count = round(cut / ohms) if ohms > 0 else 0
        if 1 <= count <= MOST_CUTS and abs(ohms * count - cut) <= CUT_TOLERANCE * cut:
            return True
    return False


def effective(resistors, first, second, via_factor=VIA_FACTOR):
    first, second = set(first), set(second)
    if not first or not second:
        raise ResistanceError("an empty terminal set")
    if first & second:
        return 0.0

    # Join each terminal set into one node
    def merged(node):
        if node in first:
            return "<first>"
        if node in second:
            return "<second>"
        return node

    edges = []
    for _, a, b, ohms in resistors:
        a, b = merged(a), merged(b)
        if a == b:
            continue
        if ohms == 0:
            raise ResistanceError(f"zero resistor between {a} and {b}")
        factor = via_factor if is_cut(ohms) else 1.0
        edges.append((a, b, 1.0 / (ohms * factor)))

    # Keep the part reached from the first set
    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    for name, nodes in (("first", first), ("second", second)):
        absent = [n for n in nodes if merged(n) not in neighbours]
        if absent:
            raise ResistanceError(f"{name} set has nodes with no resistor: {' '.join(sorted(absent)[:5])}")
    reached = {"<first>"}
    stack = ["<first>"]
    while stack:
        for other in neighbours[stack.pop()]:
            if other not in reached:
                reached.add(other)
                stack.append(other)
    if "<second>" not in reached:
        raise ResistanceError("the two terminal sets are not connected")

    # Solve the nodal equations with the first set at 0 V and the second at 1 V
    inner = sorted(reached - {"<first>", "<second>"})
    index = {node: k for k, node in enumerate(inner)}
    size = len(inner)
    matrix = np.zeros((size, size))
    source = np.zeros(size)
    fixed = {"<first>": 0.0, "<second>": 1.0}
    current = 0.0
    for a, b, g in edges:
        if a not in reached:
            continue
        for here, there in ((a, b), (b, a)):
            if here in index:
                k = index[here]
                matrix[k, k] += g
                if there in index:
                    matrix[k, index[there]] -= g
                else:
                    source[k] += g * fixed[there]
    voltages = np.linalg.solve(matrix, source) if size else np.zeros(0)
    for a, b, g in edges:
        if "<second>" in (a, b) and a in reached:
            there = b if a == "<second>" else a
            level = fixed[there] if there in fixed else voltages[index[there]]
            current += g * (1.0 - level)
    if current <= 0:
        raise ResistanceError("no current between the terminal sets")
    return 1.0 / current


def terminals(devices, pick, net, roles):
    found = []
    for device in devices:
        if not pick(device):
            continue
        for role in roles:
            node = device["nodes"][role]
            if net_of(node) == net:
                found.append(node)
    return found


def mos(kind, gates=None, channel=None):
    def pick(device):
        if MOS.get(device["model"]) != kind:
            return False
        drain, gate, source, _ = device["nodes"]
        if gates is not None and net_of(gate) not in gates:
            return False
        if channel is not None and not {net_of(drain), net_of(source)} & channel:
            return False
        return True
    return pick


def between(kind, first, second):
    def pick(device):
        if MOS.get(device["model"]) != kind:
            return False
        drain, _, source, _ = device["nodes"]
        return {net_of(drain), net_of(source)} == {first, second}
    return pick


def capacitor(bottom):
    def pick(device):
        return device["model"].startswith("cap_") and net_of(device["nodes"][1]) == bottom
    return pick


def pins(resistors, net):
    found = {node for _, a, b, _ in resistors for node in (a, b) if node.lower() == net}
    return sorted(found)


def width(devices, pick):
    return sum(device["w"] for device in devices if pick(device))


def paths(resistors, devices):
    drain_source = (0, 2)
    tail = mos("pmos", gates={"tailg"})
    nmos_pair = mos("nmos", gates={"tp", "tn"}, channel={"vss"})
    pmos_pair = mos("pmos", gates={"tp", "tn"}, channel={"vt"})
    tail_sources = terminals(devices, tail, "vdd", drain_source)
    rows = [
        ("VDD pin to tail sources", pins(resistors, "vdd"), tail_sources, SUPPLY_LIMIT, None),
        ("VSS pin to NMOS pair sources", pins(resistors, "vss"),
         terminals(devices, nmos_pair, "vss", drain_source), SUPPLY_LIMIT, None),
        ("tail sources to bias reference (VDD pin)", tail_sources, pins(resistors, "vdd"), SUPPLY_LIMIT, None),
        ("VT, tail drains to PMOS pair sources", terminals(devices, tail, "vt", drain_source),
         terminals(devices, pmos_pair, "vt", drain_source), SUPPLY_LIMIT, None),
    ]

    # Bank capacitors to their switches
    switch_ohms = {}
    for bit in range(3):
        switch = between("nmos", f"s{bit}p", f"s{bit}n")
        total = width(devices, switch)
        if total <= 0:
            raise ResistanceError(f"no switch for bank bit {bit}")
        switch_ohms[bit] = SWITCH_OHM_UM / (total * 1e6)
        for side in "pn":
            net = f"s{bit}{side}"
            rows.append((f"bank {bit}{side.upper()} capacitor to switch",
                         terminals(devices, capacitor(net), net, (1,)),
                         terminals(devices, switch, net, drain_source),
                         SWITCH_SHARE * switch_ohms[bit], switch_ohms[bit]))

    # Coupling capacitors to varactor gates
    # The halves that are always on take the smallest switch on-resistance.
    couplings = [(f"g{bit}{side}", switch_ohms[bit]) for bit in range(3) for side in "pn"]
    couplings += [(f"g{side}{half}", min(switch_ohms.values())) for side in "pn" for half in "ab"]
    for net, ohms in couplings:
        varactor = mos("nmos", gates={net})
        rows.append((f"coupling {net.upper()} to varactor gate",
                     terminals(devices, capacitor(net), net, (1,)),
                     terminals(devices, varactor, net, (1,)), SWITCH_SHARE * ohms, ohms))
    return rows


PENDING_PREFIX = "wire_resistance:"


def pending_key(name):
    return PENDING_PREFIX + "_".join(name.split())


def read_pending(path):
    """The path keys that the pending list holds as misses."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResistanceError(f"{path}: missing file")
    keys = set()
    for raw in path.read_text().splitlines():
        words = raw.split()
        if words and words[0].startswith(PENDING_PREFIX):
            keys.add(words[0])
    return keys


def judge(name, doubled, limit, listed):
    """Verdict of one path, and whether it fails the run.

    A path over its limit passes only while the pending list holds it, and a
    listed path that meets its limit fails until its row is removed.
    """
    key = pending_key(name)
    if doubled <= limit:
        if key in listed:
            return f"ok, but {key} is still pending", True
        return "ok", False
    if key in listed:
        return f"OVER, pending as {key}", False
    return "OVER", True


def main():
    parser = argparse.ArgumentParser(description="Effective wiring resistances of the drawn core")
    parser.add_argument("netlist", help="resistance extraction of vco_core (signoff extract, parasitics rc)")
    parser.add_argument("--pending", help="pending list whose wire_resistance rows are listed misses")
    args = parser.parse_args()

    try:
        listed = read_pending(args.pending) if args.pending else set()
        resistors, devices = read_netlist(args.netlist)
        cuts = sum(1 for resistor in resistors if is_cut(resistor[3]))
        print(f"{args.netlist}: {len(resistors)} resistors, {len(devices)} devices, "
              f"{cuts} taken as vias or contacts and doubled")
        failures = 0
        seen = set()
        for name, first, second, limit, switch in paths(resistors, devices):
            if not first or not second:
                raise ResistanceError(f"{name}: no terminals found")
            plain = effective(resistors, first, second, via_factor=1.0)
            doubled = effective(resistors, first, second)
            verdict, failed = judge(name, doubled, limit, listed)
            failures += failed
            seen.add(pending_key(name))
            beside = f", switch on {switch:.2f} ohm" if switch else ""
            print(f"{name}: {doubled:.3f} ohm with vias doubled ({plain:.3f} as extracted, "
                  f"{2 * plain:.3f} with every resistor doubled), limit {limit:.3f}{beside} {verdict}")
        for key in sorted(listed - seen):
            print(f"{key}: pending, but no such path")
            failures += 1
    except ResistanceError as error:
        print(f"error: {error}")
        print("FAIL")
        return 1
    print("PASS" if failures == 0 else "FAIL")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
