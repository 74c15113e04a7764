#!/usr/bin/env python3
"""Merge MOS fingers of an extracted netlist"""
import collections
import pathlib
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\s+(.*)$", re.I)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * UNITS[match.group(2)]


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"not a parameter: {item}")
        key, value = item.split("=", 1)
        values[key.lower()] = value
    return values


def join_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """The netlist with parallel MOS fingers as one device each, and the counts before and after.

    Fingers are parallel when they share model, gate, bulk, length and the
    pair of source and drain nets in either order. Widths add, the count
    becomes ng, and each junction's area and perimeter go to the terminal
    on the net that it touches.
    """
    groups = collections.OrderedDict()
    out = []
    fingers = 0
    for line in join_lines(text):
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise NetlistError(f"{name}: no {key}")
        if values.get("ng", "1") != "1" or values.get("m", "1") != "1":
            raise NetlistError(f"{name}: already has ng or m")
        key = (model.lower(), gate, bulk, values["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0, "w": 0.0,
                           "area": collections.Counter(), "perimeter": collections.Counter(),
                           "extra": {k: v for k, v in values.items()
                                     if k not in ("w", "l", "ad", "as", "pd", "ps")}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        group["w"] += number(values["w"])
        # a device with source and drain on one net keeps the two sums apart
        if drain == source:
            drain_key, source_key = "drain", "source"
        elif drain == group["drain"]:
            drain_key, source_key = "drain", "source"
        else:
            drain_key, source_key = "source", "drain"
        group["area"][drain_key] += number(values["ad"])
        group["area"][source_key] += number(values["as"])
        group["perimeter"][drain_key] += number(values["pd"])
        group["perimeter"][source_key] += number(values["ps"])
        fingers += 1
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        model, gate, bulk, length, _ = item
        group = groups[item]
        drain, source = group["drain"], group["source"]
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
        area, perimeter = group["area"], group["perimeter"]
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.6g}u "
                     f"l={length} ng={group['count']} ad={area['drain']:.6g} as={area['source']:.6g} "
                     f"pd={perimeter['drain']:.6g} ps={perimeter['source']:.6g} {extra}".rstrip())
    if fingers == 0:
        raise NetlistError("no MOS devices")
    return "\n".join(lines) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(pathlib.Path, argv)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: missing")
        text, fingers, devices = merge(source.read_text())
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.write_text(f"* Written by tools/merge_fingers.py from {source.name}\n" + text)
    print(f"merge_fingers: {source.name}: {fingers} fingers into {devices} devices, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
