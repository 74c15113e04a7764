"""Core fixture for the Python benches"""
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def core_fixture():
    """The core fixture, with the blocks from signoff's netlist in place of build/."""
    lines = []
    for line in (ROOT / "benches" / "core_fixture.inc").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if words[1].startswith("build/"):
                continue
            line = f".include {ROOT / words[1]}"
        lines.append(line)
    return "\n".join(lines)
