#!/usr/bin/env python3
"""Built-in parameters of the real-number model"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "fariq.sv"
BEGIN = "// BEGIN GENERATED DEFAULTS"
END = "// END GENERATED DEFAULTS"
CODES, KNOTS, TEMPERATURES = 8, 5, 3
SCALARS = ("wake_delay_ns", "growth_ns", "final_amplitude")


class DefaultsError(Exception):
    pass


def read_parameters(text):
    """Tables of a fariq_params.txt: c_tank, c_fsk and the wake-up scalars."""
    tank, fsk, scalars = {}, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            name, code, knot, column, value = words[0], int(words[1]), int(words[2]), int(words[3]), float(words[4])
            if len(words) != 5:
                raise ValueError
        except (ValueError, IndexError):
            raise DefaultsError(f"line {number} is not 'name code knot temperature value': {line}") from None
        if name == "c_tank":
            tank[(code, knot, column)] = value
        elif name == "c_fsk":
            fsk[column] = value
        elif name in SCALARS:
            scalars[name] = value
        else:
            raise DefaultsError(f"line {number}: unknown parameter {name}")
    wanted = {(c, k, t) for c in range(CODES) for k in range(KNOTS) for t in range(TEMPERATURES)}
    if set(tank) != wanted or set(fsk) != set(range(TEMPERATURES)) or set(scalars) != set(SCALARS):
        raise DefaultsError("the file does not hold every c_tank, c_fsk and wake-up parameter once")
    return tank, fsk, scalars


def block(tank, fsk, scalars, source, indent="        "):
    """SystemVerilog lines that load the tables into the model."""
    lines = [f"{BEGIN} by tools/model_defaults.py from {source}",
             "static real tank [0:7][0:4][0:2] = '{"]
    for code in range(CODES):
        knots = ", ".join("'{" + ", ".join(f"{tank[(code, k, t)]:.5e}" for t in range(TEMPERATURES)) + "}"
                          for k in range(KNOTS))
        lines.append(f"    '{{{knots}}}" + ("," if code < CODES - 1 else "};"))
    lines += ["for (int index = 0; index < 8; index++)",
              "    for (int k = 0; k < 5; k++)",
              "        for (int column = 0; column < 3; column++)",
              "            c_tank[index][k][column] = tank[index][k][column];",
              "c_fsk = '{" + ", ".join(f"{fsk[t]:.4e}" for t in range(TEMPERATURES)) + "};"]
    lines += [f"{name} = {scalars[name]:.4g};" for name in SCALARS]
    lines.append(END)
    return [indent + line for line in lines]


def rewrite(model_text, new_lines):
    """The model with the lines between the markers replaced."""
    lines = model_text.splitlines()
    starts = [i for i, line in enumerate(lines) if BEGIN in line]
    ends = [i for i, line in enumerate(lines) if END in line]
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise DefaultsError("the model does not hold one pair of default markers")
    return "\n".join(lines[:starts[0]] + new_lines + lines[ends[0] + 1:]) + "\n"


def main():
    if len(sys.argv) != 3:
        print("usage: model_defaults.py FARIQ_PARAMS_TXT 'name of the run'", file=sys.stderr)
        return 2
    try:
        tank, fsk, scalars = read_parameters(pathlib.Path(sys.argv[1]).read_text())
        text = rewrite(MODEL.read_text(), block(tank, fsk, scalars, sys.argv[2]))
    except (DefaultsError, OSError) as error:
        print(f"model_defaults: {error}", file=sys.stderr)
        return 1
    MODEL.write_text(text)
    print(f"model_defaults: wrote the built-in parameters of {MODEL.name} from {sys.argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
