#!/usr/bin/env python3
"""Results tables for the README"""
import collections
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


class ResultsError(Exception):
    pass


def limits(config):
    """Rows and corners of a configuration, following its includes."""
    data = tomllib.loads((ROOT / config).read_text())
    rows, corners = [], []
    if "include" in data:
        rows, corners = limits(data["include"])
    for corner in data.get("corner", []):
        corners.append(corner["name"])
    for spec in data.get("spec", []):
        rows.append(spec)
    return rows, corners


def bound(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


def read_values(path):
    """Values by row and corner, with the netlist kinds seen, from a run's values.csv."""
    if not path.is_file():
        raise ResultsError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("row,where,value,unit,netlist"):
        raise ResultsError(f"{path}: no header")
    values = collections.defaultdict(lambda: collections.defaultdict(list))
    kinds = collections.defaultdict(set)
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 5:
            raise ResultsError(f"{path}: bad line '{line}'")
        row, where, value, _, netlist = fields
        corner = where.split()[0]
        detail = " ".join(where.split()[1:])
        try:
            number = float(value)
        except ValueError:
            raise ResultsError(f"{path}: not a number in '{line}'") from None
        values[row][corner].append((detail, number))
        kinds[row].add(netlist)
    return values, kinds


def cell(entries, spec):
    """One table cell: temperatures side by side, samples as their worst."""
    if not entries:
        return "—"
    samples = [v for d, v in entries if d.startswith("sample")]
    if samples:
        worst = max(samples) if "max" in spec else min(samples)
        return f"{worst:.4g} (worst of {len(samples)})"
    return " / ".join(f"{v:.4g}" for _, v in entries)


def table(config, values_path):
    rows, corners = limits(config)
    values, kinds = read_values(values_path)
    header = ["Row", "Limit", "Unit"] + corners + ["Netlist"]
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for spec in rows:
        name = spec["name"]
        row_corners = spec.get("corners", corners)
        cells = [cell(values[name].get(c, []), spec) if c in row_corners else "—" for c in corners]
        kind = ", ".join(sorted(kinds[name])) if name in kinds else "not run"
        out.append("| " + " | ".join([name, bound(spec), spec.get("unit", "")] + cells + [kind]) + " |")
    return "\n".join(out)


def main(argv):
    if len(argv) % 2 or not argv:
        print("usage: results_table.py CONFIG VALUES.csv [CONFIG VALUES.csv ...]", file=sys.stderr)
        return 2
    try:
        for config, path in zip(argv[::2], argv[1::2]):
            print(f"{config}\n")
            print(table(config, pathlib.Path(path)))
            print()
    except (ResultsError, OSError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
