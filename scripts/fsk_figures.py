#!/usr/bin/env python3
"""FSK deviation from the fsk bench."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

TARGET = 403.5e6


def deviations(states):
    """One-bit steps from f[state], state = 2*FSK1 + FSK0; asserting a bit lowers f."""
    if sorted(states) != [0, 1, 2, 3]:
        raise measure.MeasureError(f"states {sorted(states)}: need 0 to 3")
    return [states[0] - states[1], states[0] - states[2], states[1] - states[3], states[2] - states[3]]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = {}
        for code in (3, 4):
            table[code] = {}
            for state in range(4):
                times, values = measure.read_columns(folder / f"fsk_c{code}_s{state}.dat")
                table[code][state] = measure.trapezoidal_frequency(times, values)
        code = min(table, key=lambda c: abs(table[c][0] - TARGET))
        steps = deviations(table[code])
    except measure.MeasureError as error:
        print(f"fsk_figures: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"f0_mhz = {table[code][0] / 1e6:.4f}")
    print(f"dev_min_khz = {min(steps) / 1e3:.2f}")
    print(f"dev_max_khz = {max(steps) / 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
