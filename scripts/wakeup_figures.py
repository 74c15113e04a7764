#!/usr/bin/env python3
"""Wake-up settling from the wakeup bench."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

RELEASE = 200e-9


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        times, values = measure.read_columns(folder / "wake.dat")
        settled, final = measure.settle_time(times, values, release=RELEASE)
    except measure.MeasureError as error:
        print(f"wakeup_figures: {error}", file=sys.stderr)
        return 1
    print(f"final_amplitude_v = {final:.4f}")
    print(f"settle_us = {settled * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
