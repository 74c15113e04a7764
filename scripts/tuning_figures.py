#!/usr/bin/env python3
"""Tuning figures from the tuning bench."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLED = 60e-9
KVCO_STEP = 0.1


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = {}
    try:
        for code in range(8):
            row = []
            for point in range(4):
                times, values = measure.read_columns(folder / f"tune_c{code}_p{point}.dat")
                row.append(measure.frequency(times, values, start=SETTLED))
            table[code] = tuple(row)
            print(f"code {code}: " + " ".join(f"{f / 1e6:.2f}" for f in row) + " MHz")
        figures = measure.tuning_figures(table, KVCO_STEP)
    except measure.MeasureError as error:
        print(f"tuning_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
