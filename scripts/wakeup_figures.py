#!/usr/bin/env python3
"""Wake-up settling and carrier error from the wakeup benches."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

RELEASE = 30e-9
STEP = 60e-9
WAKE_READ = RELEASE + 2.5e-6
STEP_READ = STEP + 1.28e-6
FINE_STEP = 12.5e-12
STARTS = {"c0": "code 0 at VL", "c7": "code 7 at VH"}
WAKE_WORDS = {"c0_mid": "code 0 at VDD/2", "c0": STARTS["c0"], "c7_mid": "code 7 at VDD/2", "c7": STARTS["c7"]}
STEPS = {"step_34": ("ref_4", "code 3 to 4"), "step_43": ("ref_3", "code 4 to 3")}


def window(times, values, start):
    """The samples from start on, which must lie on the fine step."""
    chosen = [(t, v) for t, v in zip(times, values) if t >= start]
    if len(chosen) < 3:
        raise measure.MeasureError(f"no samples after {start * 1e6:.3f} us")
    widest = max(b[0] - a[0] for a, b in zip(chosen, chosen[1:]))
    if widest > FINE_STEP:
        raise measure.MeasureError(f"step of {widest * 1e12:.1f} ps in the read window, above 12 ps")
    return [t for t, _ in chosen], [v for _, v in chosen]


def settle_against(times, values, release, final, share=0.1):
    """Time after release until the cycle amplitude stays within share of a given final value."""
    if not final > 0.0:
        raise measure.MeasureError("zero final amplitude")
    settled = None
    for time, amplitude in measure.cycle_amplitudes(times, values):
        if abs(amplitude - final) > share * final:
            settled = None
        elif settled is None:
            settled = time
    if settled is None:
        raise measure.MeasureError("amplitude never settles")
    return max(settled - release, 0.0)


def reference(path):
    """Settled carrier and final amplitude of a run from the PD-low operating point."""
    times, values = measure.read_columns(path)
    times, values = window(times, values, 0.0)
    return measure.frequency(times, values), measure.final_amplitude(times, values)


def carrier_error(path, start, settled):
    """Carrier read over settled cycles from start on, against its settled value."""
    times, values = measure.read_columns(path)
    times, values = window(times, values, start)
    return abs(measure.frequency(times, values) - settled)


def printed_value(path):
    pairs = measure.read_printed(path)
    if len(pairs) != 1:
        raise measure.MeasureError(f"{path}: expected one value")
    return pairs[0][1]


def wake(folder):
    """Carrier error, settling time and tail-gate error of every wake case."""
    results = {}
    for name in WAKE_WORDS:
        settled, final = reference(folder / f"wake_ref_{name}.dat")
        times, values = measure.read_columns(folder / f"wake_{name}.dat")
        result = {"f_settled": settled, "final": final,
                  "error": carrier_error(folder / f"wake_{name}.dat", WAKE_READ, settled)}
        if name in STARTS:
            result["settle"] = settle_against(times, values, RELEASE, final)
        tail_ref = printed_value(folder / f"wake_tail_ref_{name}.txt")
        tail_open = printed_value(folder / f"wake_tail_open_{name}.txt")
        result["tail_error"] = tail_open - tail_ref
        results[name] = result
    return results


def steps(folder):
    """Carrier error 1.28 us after each code step."""
    results = {}
    for name, (reference_name, _) in STEPS.items():
        settled, _ = reference(folder / f"wake_{reference_name}.dat")
        results[name] = carrier_error(folder / f"wake_{name}.dat", STEP_READ, settled)
    return results


def worst(values):
    """Name and value of the largest magnitude."""
    if not values:
        raise measure.MeasureError("no cases")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def print_wake(results):
    for name, result in results.items():
        print(f"{WAKE_WORDS[name]}: carrier {result['f_settled'] / 1e6:.3f} MHz settled, "
              f"{result['error'] / 1e6:.4f} MHz off after 2.5 us")
        print(f"carrier_error_{name}_mhz = {result['error'] / 1e6:.4f}")
        print(f"tailgate_error_{name}_mv = {result['tail_error'] * 1e3:.3f}")
        if "settle" in result:
            print(f"settle_{name}_us = {result['settle'] * 1e6:.4f}")
            print(f"final_amplitude_{name}_v = {result['final']:.4f}")
    name, error = worst({key: value["error"] for key, value in results.items()})
    print(f"largest carrier error: {WAKE_WORDS[name]}")
    print(f"carrier_error_mhz = {error / 1e6:.4f}")
    name, settle = worst({key: results[key]["settle"] for key in STARTS})
    print(f"slowest start: {WAKE_WORDS[name]}")
    print(f"settle_us = {settle * 1e6:.4f}")
    _, tail = worst({key: value["tail_error"] for key, value in results.items()})
    print(f"tailgate_error_mv = {abs(tail) * 1e3:.3f}")


def print_steps(results):
    for name, error in results.items():
        print(f"step from {STEPS[name][1]}: {error / 1e6:.4f} MHz off after 1.28 us")
        print(f"carrier_error_{name}_mhz = {error / 1e6:.4f}")
    _, error = worst(results)
    print(f"carrier_error_mhz = {error / 1e6:.4f}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    mode = sys.argv[1] if len(sys.argv) > 1 else "wake"
    try:
        if mode == "wake":
            print_wake(wake(folder))
        elif mode == "step":
            print_steps(steps(folder))
        else:
            raise measure.MeasureError(f"unknown mode {mode}")
    except measure.MeasureError as error:
        print(f"wakeup_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
