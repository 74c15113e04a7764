#!/usr/bin/env python3
"""Wake-up settling from the wakeup bench."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

RELEASE = 200e-9
STARTS = {"c0": "code 0 at VL", "c7": "code 7 at VH"}


def slowest(folder):
    """Settling time and final amplitude of each start, and the slowest start."""
    results = {}
    for name in STARTS:
        times, values = measure.read_columns(folder / f"wake_{name}.dat")
        results[name] = measure.settle_time(times, values, release=RELEASE)
    worst = max(results, key=lambda name: results[name][0])
    return results, worst


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results, worst = slowest(folder)
    except measure.MeasureError as error:
        print(f"wakeup_figures: {error}", file=sys.stderr)
        return 1
    for name, (settled, final) in results.items():
        print(f"{STARTS[name]}: settled after {settled * 1e6:.4f} us at {final:.4f} V")
        print(f"settle_{name}_us = {settled * 1e6:.4f}")
        print(f"final_amplitude_{name}_v = {final:.4f}")
    print(f"slowest start: {STARTS[worst]}")
    print(f"settle_us = {results[worst][0] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
