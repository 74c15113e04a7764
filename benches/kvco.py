#!/usr/bin/env python3
"""Kvco bench: the tuning slope at both window edges of every code.

Each code runs at VL and a step inside it and at VH and a step inside it,
at 0 and 85 C, on the model bench's fixture (extracted core and filter
through signoff's netlist), every point from its own operating point. The
slope at an edge is the one-sided difference over that step. The bench
writes kvco.csv in its run folder for ``make kvco`` (tools/sweeps.py).
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model  # noqa: E402

TEMPERATURES = (0.0, 85.0)

# Share of the window between an edge and its inner point: 30 mV at 1.2 V,
# inside the flat top that a channel at the end of a code can need
STEP = 0.05

# Positions in the window, 0 at VL and 1 at VH
POSITIONS = {"vl": 0.0, "vl_in": STEP, "vh_in": 1.0 - STEP, "vh": 1.0}

POINT_NS = model.POINT_NS
RETRY_NS = model.RETRY_NS
STEP_PS = 12


class BenchError(Exception):
    pass


def plan():
    points = []
    for temperature in TEMPERATURES:
        for code in range(8):
            for tag, position in POSITIONS.items():
                point = model.Point(f"c{code}_{tag}_t{temperature:.0f}", code, temperature, position)
                point.tag = tag
                points.append(point)
    return points


def edge_slopes(frequencies, supply):
    """Kvco at VL and at VH in Hz/V from the four frequencies of one code.

    frequencies maps the POSITIONS tags to Hz. The slope at VL is taken
    from VL to the point inside it, at VH from the point inside it to VH.
    """
    missing = [tag for tag in POSITIONS if tag not in frequencies]
    if missing:
        raise BenchError(f"no frequency at {', '.join(missing)}")
    if not supply > 0:
        raise BenchError(f"supply {supply} V")
    step_volts = model.window_vctrl(supply, STEP) - model.window_vctrl(supply, 0.0)
    low = (frequencies["vl_in"] - frequencies["vl"]) / step_volts
    high = (frequencies["vh"] - frequencies["vh_in"]) / step_volts
    return low, high


def table_rows(points, supply):
    """(temperature, code, f at VL, Kvco at VL, f at VH, Kvco at VH) for every code."""
    found = {}
    for point in points:
        if point.frequency is None:
            raise BenchError(f"{point.name} has no frequency")
        found.setdefault((point.temperature, point.code), {})[point.tag] = point.frequency
    rows = []
    for (temperature, code), frequencies in sorted(found.items()):
        low, high = edge_slopes(frequencies, supply)
        rows.append((temperature, code, frequencies["vl"], low, frequencies["vh"], high))
    return rows


def write_csv(path, rows):
    lines = ["temperature_c,code,f_vl_mhz,kvco_vl_mhz_v,f_vh_mhz,kvco_vh_mhz_v"]
    lines += [f"{t:g},{c},{fl / 1e6:.4f},{kl / 1e6:.3f},{fh / 1e6:.4f},{kh / 1e6:.3f}"
              for t, c, fl, kl, fh, kh in rows]
    path.write_text("\n".join(lines) + "\n")


def simulate(folder, points, supply, header, netlist):
    workers = [folder / f"worker_{index}" for index in range(model.WORKERS)]
    groups = [points[index::model.WORKERS] for index in range(model.WORKERS)]
    for worker, group in zip(workers, groups):
        worker.mkdir(exist_ok=True)
        for point in group:
            point.folder = worker

    def run(length_ns, name, chosen):
        model.run_parallel([(worker, name, model.points_deck([p for p in chosen if p.folder == worker], supply,
                                                             header, netlist, length_ns, STEP_PS))
                            for worker in workers if any(p.folder == worker for p in chosen)])

    def read(point):
        times, values = measure.read_columns(point.folder / f"{point.name}.dat")
        return measure.trapezoidal_frequency(times, values)

    run(POINT_NS, "points", points)
    retry = []
    for point in points:
        try:
            point.frequency = read(point)
        except measure.MeasureError as error:
            print(f"kvco: {point.name} at {POINT_NS} ns: {error}; running {RETRY_NS} ns")
            retry.append(point)
    if retry:
        run(RETRY_NS, "retry", retry)
        for point in retry:
            point.frequency = read(point)


def main():
    try:
        folder, header, netlist, supply = model.signoff_settings()
    except (KeyError, ValueError) as error:
        print(f"kvco: missing or bad signoff setting: {error}", file=sys.stderr)
        return 1
    points = plan()
    try:
        simulate(folder, points, supply, header, netlist)
        rows = table_rows(points, supply)
    except (BenchError, model.BenchError, measure.MeasureError, OSError) as error:
        print(f"kvco: {error}", file=sys.stderr)
        return 1
    write_csv(folder / "kvco.csv", rows)
    for temperature, code, f_low, k_low, f_high, k_high in rows:
        print(f"kvco: code {code} at {temperature:g} C: VL {f_low / 1e6:.3f} MHz {k_low / 1e6:.2f} MHz/V, "
              f"VH {f_high / 1e6:.3f} MHz {k_high / 1e6:.2f} MHz/V")
    print(f"kvco_vl_min_mhz_v = {min(r[3] for r in rows) / 1e6:.3f}")
    print(f"kvco_vh_min_mhz_v = {min(r[5] for r in rows) / 1e6:.3f}")
    print(f"kvco_edge_max_mhz_v = {max(max(r[3], r[5]) for r in rows) / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
