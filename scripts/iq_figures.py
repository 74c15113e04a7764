#!/usr/bin/env python3
"""Quadrature phase error from the iq bench."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ORDER = ("phase_ip", "phase_qp", "phase_in", "phase_qn")
FIELDS = ("frequency",) + ORDER


def wrap(angle):
    """Angle in degrees folded into (-180, 180]."""
    angle = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if angle == -180.0 else angle


def phase_error(phases):
    """Largest departure from 90 degrees of lag between adjacent taps, I+ Q+ I- Q-."""
    worst = 0.0
    for index, name in enumerate(ORDER):
        following = ORDER[(index + 1) % len(ORDER)]
        lag = wrap(phases[name] - phases[following])
        worst = max(worst, abs(lag - 90.0))
    return worst


def read_blocks(path):
    blocks, current = [], {}
    for name, value in measure.read_printed(path):
        if name == "frequency" and current:
            blocks.append(current)
            current = {}
        current[name] = value
    if current:
        blocks.append(current)
    for block in blocks:
        missing = [f for f in FIELDS if f not in block]
        if missing:
            raise measure.MeasureError(f"{path}: block without {', '.join(missing)}")
    if len(blocks) != 3:
        raise measure.MeasureError(f"{path}: {len(blocks)} frequencies, expected 3")
    return blocks


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        blocks = read_blocks(folder / "iq_phases.txt")
    except measure.MeasureError as error:
        print(f"iq_figures: {error}", file=sys.stderr)
        return 1
    errors = []
    for block in blocks:
        error = phase_error(block)
        errors.append(error)
        print(f"at {block['frequency'] / 1e6:.1f} MHz: phase error {error:.3f} deg")
    print(f"error_deg = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
