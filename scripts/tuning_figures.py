#!/usr/bin/env python3
"""Tuning figures from the tuning bench."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

KVCO_STEP = 0.1


def pushing(folder):
    """Frequency change per tail current change, from the two pushing runs, in Hz/A."""
    points = []
    for pull in ("0", "20n"):
        frequency = measure.trapezoidal_frequency(*measure.read_columns(folder / f"tune_push_{pull}.dat"))
        values = dict(measure.read_printed(folder / f"tune_icore_{pull}.txt"))
        if "icore" not in values:
            raise measure.MeasureError(f"tune_icore_{pull}.txt: no icore")
        points.append((frequency, -values["icore"]))
    (f_nominal, i_nominal), (f_pulled, i_pulled) = points
    if i_pulled == i_nominal:
        raise measure.MeasureError("the pull on the tail gate moved no current")
    return (f_pulled - f_nominal) / (i_pulled - i_nominal), i_nominal


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = {}
    try:
        for code in range(8):
            row = []
            for point in range(4):
                times, values = measure.read_columns(folder / f"tune_c{code}_p{point}.dat")
                row.append(measure.trapezoidal_frequency(times, values))
            table[code] = tuple(row)
            print(f"code {code}: " + " ".join(f"{f / 1e6:.2f}" for f in row) + " MHz")
        figures = measure.tuning_figures(table, KVCO_STEP)
        slope, current = pushing(folder)
    except measure.MeasureError as error:
        print(f"tuning_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"core_current_ma = {current * 1e3:.4f}")
    print(f"pushing_mhz_ma = {slope / 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
