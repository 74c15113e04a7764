#!/usr/bin/env python3
"""cal_fsm through the stock ORFS flow."""
import os
import pathlib
import shutil
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
WORK = ROOT / "build" / "flow"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORES = 2
IGNORED = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "KLAYOUT_PATH")

sys.path.insert(0, str(HERE))
import flow_figures  # noqa: E402


def fail(reason):
    print(f"flow: FAILED, {reason}", file=sys.stderr, flush=True)
    sys.exit(1)


def environment():
    # Keep an outer make's flags and the project's KLayout path away from the flow
    values = {key: value for key, value in os.environ.items() if key not in IGNORED}
    values.setdefault("FLOW_HOME", "/opt/orfs/flow")
    values.setdefault("PDK_ROOT", "/opt/pdk")
    return values


def run_stage(command, stage, log):
    with open(log, "a") as stream:
        stream.write(f"\n### make {stage}\n")
        stream.flush()
        code = subprocess.run(command + [stage], cwd=ROOT, env=environment(), stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT).returncode
    if code != 0:
        fail(f"make {stage} exited with {code}; see {log}")


def main():
    flow_home = pathlib.Path(environment()["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        fail(f"no ORFS Makefile in {flow_home}")

    # Start from an empty work area
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "flow.log"
    log.write_text("")

    # Run the stages one make call at a time
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={HERE / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"]
    start = time.monotonic()
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        began = time.monotonic()
        run_stage(command, stage, log)
        print(f"flow: {stage} done in {time.monotonic() - began:.0f} s", flush=True)
    print(f"flow: all stages done in {time.monotonic() - start:.0f} s, log in {log.relative_to(ROOT)}", flush=True)

    # Read the figures
    place = pathlib.Path("ihp-sg13g2") / "cal_fsm" / "base"
    try:
        figures = flow_figures.read(WORK / "logs" / place, WORK / "reports" / place)
    except flow_figures.FlowError as error:
        fail(str(error))
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
