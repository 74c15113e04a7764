#!/usr/bin/env python3
"""cal_fsm bench and reset test on the FARIQ model."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("rtl/cal_fsm.sv", "model/fariq.sv")

# Testbench, its source and the figure that it prints last
BENCHES = (
    ("logic_tb", "benches/logic_tb.sv", "failures"),
    ("logic_reset_tb", "benches/logic_reset_tb.sv", "reset_unknowns"),
)



class LogicBenchError(Exception):
    pass


def read_figure(text, name):
    """The count that a testbench printed on its own line as 'name = N'."""
    found = []
    for line in text.splitlines():
        if not re.match(rf"\s*{re.escape(name)}\b", line):
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
        if not match:
            raise LogicBenchError(f"cannot read {line.strip()!r} as '{name} = N'")
        found.append(int(match[1]))
    if not found:
        raise LogicBenchError(f"no line '{name} = N' was printed")
    if len(found) > 1:
        raise LogicBenchError(f"'{name} = N' was printed {len(found)} times")
    return found[0]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicBenchError(f"{name} is not on PATH")
    return path


def run(command, label):
    """Run a tool from the project root, echoing each line it prints with a label."""
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise LogicBenchError(f"{label} could not start: {error}") from None
    lines = []
    for line in process.stdout:
        lines.append(line)
        print(f"{label}: {line.rstrip()}", flush=True)
    return process.wait(), "".join(lines)


def run_bench(folder, iverilog, vvp, name, source, figure):
    image = folder / f"{name}.vvp"
    sources = [str(ROOT / path) for path in (*SOURCES, source)]

    # Compile
    print(f"compiling {source}", flush=True)
    status, _ = run([iverilog, "-g2012", "-Wall", "-s", name, "-o", str(image), *sources], "iverilog")
    if status != 0:
        raise LogicBenchError(f"iverilog failed on {source} with exit code {status}")

    # Simulate and read the figure
    print(f"running {name}", flush=True)
    status, output = run([vvp, "-n", str(image)], name)
    (folder / f"{name}.log").write_text(output)
    if status != 0:
        raise LogicBenchError(f"{name} ended with exit code {status}")
    return read_figure(output, figure)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or os.getcwd()).resolve()
    try:
        iverilog = tool("iverilog")
        vvp = tool("vvp")
        folder.mkdir(parents=True, exist_ok=True)
        figures = {figure: run_bench(folder, iverilog, vvp, name, source, figure)
                   for name, source, figure in BENCHES}
    except LogicBenchError as error:
        print(f"logic bench stopped: {error}", flush=True)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
