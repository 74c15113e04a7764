#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import io
import json
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import phase_noise_figures  # noqa: E402
import wakeup_figures  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
SUPPLIES = {"tt": 1.20, "slow_cold": 1.08, "fast_hot": 1.32}
CONFIGURATION = "fariq"
BAND_MHZ = (402.0, 405.0)
KVCO_STEP = 0.1
OFFSET = phase_noise_figures.OFFSET
CARRIERS = phase_noise_figures.CARRIERS

# Control voltages of benches/tuning.sp against VDD/2, in its point order
TUNING_POINTS = (-0.25, 0.25, -0.05, 0.05)

# Printed values agree with their sums within the rounding of post.log
TUNING_TOLERANCE_MHZ = 0.02
KVCO_TOLERANCE_MHZ_V = 0.15
SUM_TOLERANCE_DB = 0.15
SETTLE_TOLERANCE_US = 2e-4
AMPLITUDE_TOLERANCE_V = 2e-4

TERMS = (
    ("tank", "tank"),
    ("active", "active (pairs)"),
    ("flicker", "flicker"),
    ("tail_2f0", "tail near 2 f0"),
    ("push", "tail pushing"),
    ("bias", "varactor bias"),
    ("gate", "varactor gate resistors"),
    ("vctrl", "VCTRL"),
)
PRINTED_TERMS = {"push": "term_push_dbc", "bias": "term_bias_dbc", "gate": "term_gate_dbc",
                 "vctrl": "term_vctrl_dbc"}

SIZE = (6.0, 4.0)
WIDE = (9.0, 3.8)
DPI = 100
SIZE_LIMIT = 80e3
FLOOR_DBC = -140.0

HEADER = re.compile(r"\*\s*run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C")
TEMPERATURE_FOLDER = re.compile(r"(\w+?)_temp_(-?\d+)")
CODE_LINE = re.compile(r"code (\d+):(.*)MHz")


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: not finite: {text!r}")
    return value


def printed(path):
    try:
        return dict(measure.read_printed(path))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def need(values, name, path):
    if name not in values:
        raise PlotError(f"{path}: no {name}")
    if not math.isfinite(values[name]):
        raise PlotError(f"{path}: {name} is not finite")
    return values[name]


def run_conditions(path):
    """Process, supply and temperature from the first line of a run deck."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().splitlines()
    match = HEADER.match(lines[0]) if lines else None
    if not match:
        raise PlotError(f"{path}: first line does not state the run's process, supply and temperature")
    return match.group(1), number(match.group(2), path), number(match.group(3), path)


def check_supply(path, corner):
    _, supply, temperature = run_conditions(path)
    if corner in SUPPLIES and abs(supply - SUPPLIES[corner]) > 1e-6:
        raise PlotError(f"{path}: {supply} V, but {corner} runs at {SUPPLIES[corner]} V")
    return supply, temperature


def netlist_label(folder):
    """Which drawn cells the configuration simulated extracted, from its report."""
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
        name, inputs = report["name"], report["inputs"]
    except (ValueError, KeyError, TypeError):
        raise PlotError(f"{path}: not a signoff report") from None
    if name != CONFIGURATION:
        raise PlotError(f"{path}: configuration {name!r}, expected {CONFIGURATION!r}")
    drawn = []
    if "build/extracted/vco_core_merged.spice" in inputs:
        drawn.append("vco_core")
    if "build/gds/ppf.gds" in inputs:
        drawn.append("ppf")
    if not drawn:
        return "all blocks from their schematics"
    return " and ".join(drawn) + " extracted, the other blocks from their schematics"


# Tuning curves

def read_tuning(folder, corner):
    """Supply and, for each code, (VCTRL, MHz) points in rising VCTRL."""
    folder = pathlib.Path(folder)
    supply, _ = check_supply(folder / "run.sp", corner)
    log = folder / "post.log"
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    table = {}
    for line in log.read_text().splitlines():
        match = CODE_LINE.fullmatch(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        words = match.group(2).split()
        if len(words) != len(TUNING_POINTS):
            raise PlotError(f"{log}: code {code}: {len(words)} frequencies, expected {len(TUNING_POINTS)}")
        if code in table:
            raise PlotError(f"{log}: code {code} twice")
        table[code] = [number(word, f"{log}: code {code}") for word in words]
    if sorted(table) != list(range(8)):
        raise PlotError(f"{log}: codes {sorted(table)}, expected 0 to 7")

    # Check the point order against the figures that the run printed
    values = printed(log)
    try:
        figures = measure.tuning_figures({c: [f * 1e6 for f in row] for c, row in table.items()}, KVCO_STEP)
    except measure.MeasureError as error:
        raise PlotError(f"{log}: {error}") from None
    for name, value in figures.items():
        tolerance = KVCO_TOLERANCE_MHZ_V if name.startswith("kvco") else TUNING_TOLERANCE_MHZ
        if abs(need(values, name, log) - value) > tolerance:
            raise PlotError(f"{log}: {name} = {values[name]} but the code lines give {value:.3f}")

    curves = {}
    for code, row in table.items():
        points = sorted((supply / 2 + step, frequency) for step, frequency in zip(TUNING_POINTS, row))
        if any(after[1] <= before[1] for before, after in zip(points, points[1:])):
            raise PlotError(f"{log}: code {code}: frequency does not rise with VCTRL")
        curves[code] = points
    return supply, curves


# Phase-noise breakdown

def leeson_shares(leeson_dbc, excess, excess_tail, corner, offset):
    """Tank, active, tail-2f0 and flicker shares of the Leeson term, in dBc/Hz.

    measure.leeson_dbc scales the tank's own noise by (excess + excess_tail)
    and then by (1 + corner / offset), with excess = 1 + pairs / tank. The
    shares are the parts of that product and add up to the Leeson term.
    """
    for name, value in (("leeson_dbc", leeson_dbc), ("excess", excess), ("excess_tail", excess_tail),
                        ("corner", corner), ("offset", offset)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotError(f"{name} = {value!r}: not a finite number")
    if excess < 1:
        raise PlotError(f"excess = {excess}: below 1")
    if excess_tail < 0 or corner < 0:
        raise PlotError("excess_tail and corner must not be negative")
    if not offset > 0:
        raise PlotError(f"offset = {offset}: must be positive")
    white = excess + excess_tail
    flicker = 1 + corner / offset
    tank = 10 ** (leeson_dbc / 10) / (white * flicker)
    parts = {
        "tank": tank,
        "active": tank * (excess - 1),
        "tail_2f0": tank * excess_tail,
        "flicker": tank * white * corner / offset,
    }
    return {name: 10 * math.log10(power) if power > 0 else -math.inf for name, power in parts.items()}


def power_sum(terms):
    total = sum(10 ** (value / 10) for value in terms if value != -math.inf)
    return 10 * math.log10(total) if total > 0 else -math.inf


def read_phase_noise(folder):
    """Corner, temperature, worse carrier and its breakdown from one phase_noise folder."""
    folder = pathlib.Path(folder)
    match = TEMPERATURE_FOLDER.fullmatch(folder.name)
    if not match:
        raise PlotError(f"{folder}: not a CORNER_temp_T folder")
    corner, temperature = match.group(1), int(match.group(2))
    deck = folder / "run.sp"
    _, deck_temperature = check_supply(deck, corner)
    if deck_temperature != temperature:
        raise PlotError(f"{deck}: {deck_temperature} C, but the folder is at {temperature} C")
    try:
        inductance, resistance = phase_noise_figures.coil_values(deck)
    except (measure.MeasureError, OSError) as error:
        raise PlotError(str(error)) from None

    log = folder / "post.log"
    values = printed(log)
    carrier = int(need(values, "worst_carrier_mhz", log))
    if carrier not in CARRIERS:
        raise PlotError(f"{log}: worst carrier {carrier} MHz is neither of {CARRIERS}")

    def at(name):
        return need(values, f"{name}_{carrier}", log)

    total = at("pn_dbc")
    for other in CARRIERS:
        if need(values, f"pn_dbc_{other}", log) > total + 0.05:
            raise PlotError(f"{log}: {other} MHz is worse than the worst carrier {carrier} MHz")
    if abs(need(values, "pn_160k_dbc", log) - total) > 0.05:
        raise PlotError(f"{log}: pn_160k_dbc differs from pn_dbc_{carrier}")
    leeson = at("leeson_dbc")
    excess, excess_tail, corner_hz = at("excess_f"), at("excess_tail_2f0"), at("corner_khz") * 1e3

    # Recompute the Leeson term as a check on the printed parts
    f0 = at("f0_mhz") * 1e6
    quality = 2 * math.pi * f0 * inductance / resistance
    try:
        again = measure.leeson_dbc(OFFSET, f0, at("amplitude_v"), at("rp_ohm"),
                                   inductance * (1 + 1 / quality ** 2), excess + excess_tail,
                                   corner_hz, temperature + 273.15)
    except measure.MeasureError as error:
        raise PlotError(f"{log}: {error}") from None
    if abs(again - leeson) > SUM_TOLERANCE_DB:
        raise PlotError(f"{log}: leeson_dbc_{carrier} = {leeson} but its parts give {again:.2f}")

    terms = leeson_shares(leeson, excess, excess_tail, corner_hz, OFFSET)
    for name, key in PRINTED_TERMS.items():
        value = values.get(f"{key}_{carrier}")
        if value is None or math.isnan(value) or value == math.inf:
            raise PlotError(f"{log}: no {key}_{carrier}")
        terms[name] = value
    if abs(power_sum(terms.values()) - total) > SUM_TOLERANCE_DB:
        raise PlotError(f"{log}: the terms add to {power_sum(terms.values()):.2f}, pn_dbc_{carrier} is {total}")
    return {"corner": corner, "temperature": temperature, "carrier": carrier, "total": total,
            "terms": {name: terms[name] for name, _ in TERMS}}


def phase_noise_folders(spec):
    """The CORNER_temp_T folders, in corner and then temperature order."""
    folder = pathlib.Path(spec) / "phase_noise"
    found = []
    for path in sorted(folder.glob("*_temp_*")) if folder.is_dir() else []:
        match = TEMPERATURE_FOLDER.fullmatch(path.name)
        if path.is_dir() and match and match.group(1) in CORNERS:
            found.append((CORNERS.index(match.group(1)), int(match.group(2)), path))
    missing = [corner for index, corner in enumerate(CORNERS) if index not in {entry[0] for entry in found}]
    if missing:
        raise PlotError(f"{folder}: no folder for {', '.join(missing)}")
    return [path for _, _, path in sorted(found)]


# Wake-up

def read_wakeup(folder):
    """Supply, temperature and each start's waveform, settling time and final amplitude."""
    folder = pathlib.Path(folder)
    match = TEMPERATURE_FOLDER.fullmatch(folder.name)
    if not match:
        raise PlotError(f"{folder}: not a CORNER_temp_T folder")
    supply, temperature = check_supply(folder / "run.sp", match.group(1))
    log = folder / "post.log"
    values = printed(log)
    starts = {}
    for name, label in wakeup_figures.STARTS.items():
        settle = need(values, f"settle_{name}_us", log)
        final = need(values, f"final_amplitude_{name}_v", log)
        # The bench settles each start against the final amplitude of its
        # reference run from the PD-low operating point
        try:
            times, wave = measure.read_columns(folder / f"wake_{name}.dat")
            _, final_again = wakeup_figures.reference(folder / f"wake_ref_{name}.dat")
            again = wakeup_figures.settle_against(times, wave, wakeup_figures.RELEASE, final_again)
        except measure.MeasureError as error:
            raise PlotError(str(error)) from None

        # Refuse a post.log that belongs to another waveform
        if abs(again * 1e6 - settle) > SETTLE_TOLERANCE_US or abs(final_again - final) > AMPLITUDE_TOLERANCE_V:
            raise PlotError(f"{log}: {name} settles after {settle} us at {final} V, "
                            f"the waveform after {again * 1e6:.4f} us at {final_again:.4f} V")
        starts[name] = {"label": label, "times": times, "values": wave, "settle_us": settle, "final_v": final}
    return {"corner": match.group(1), "supply": supply, "temperature": temperature, "starts": starts}


# Drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing: python3 -m pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def footnote(figure, run, netlist):
    figure.text(0.01, 0.01, f"{run}, {netlist}.", fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, path):
    plt = pyplot()
    from PIL import Image

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # Store a 256-colour palette, which keeps every plot well under the size limit
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(256).save(path, optimize=True)
    size = path.stat().st_size
    note = "" if size <= SIZE_LIMIT else f", over {SIZE_LIMIT / 1e3:.0f} kB"
    print(f"wrote {path} ({size / 1e3:.0f} kB{note})")


def draw_tuning(tunings, run, netlist, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(tunings), figsize=WIDE, sharey=True)
    axes = list(axes) if len(tunings) > 1 else [axes]
    for axis, (corner, (supply, curves)) in zip(axes, tunings.items()):
        axis.axhspan(*BAND_MHZ, color="tab:green", alpha=0.25, lw=0, label="402 to 405 MHz")
        for code, points in sorted(curves.items()):
            axis.plot([v for v, _ in points], [f for _, f in points], marker="o", markersize=3,
                      lw=1, label=f"code {code}")
        axis.set_title(f"{corner}, {supply:.2f} V", fontsize=9)
        axis.set_xlabel("VCTRL (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Frequency (MHz)", fontsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(reversed(handles), reversed(labels), fontsize=7, loc="center right")
    figure.suptitle("Tuning curves of the eight clusters (tuning bench)", fontsize=10)
    footnote(figure, run, netlist)
    figure.tight_layout(rect=(0, 0.05, 0.86, 1))
    save(figure, path)


def draw_breakdown(estimates, run, netlist, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(8.0, 4.2))
    names = ["total"] + [name for name, _ in TERMS]
    labels = ["total"] + [label for _, label in TERMS]
    width = 0.8 / len(estimates)
    for index, estimate in enumerate(estimates):
        values = [estimate["total"]] + [estimate["terms"][name] for name in names[1:]]
        heights = [max(value, FLOOR_DBC) - FLOOR_DBC for value in values]
        places = [position - 0.4 + (index + 0.5) * width for position in range(len(names))]
        axis.bar(places, heights, width, bottom=FLOOR_DBC,
                 label=f"{estimate['corner']}, {estimate['temperature']} C, {estimate['carrier']} MHz")
    axis.set_xticks(range(len(names)))
    axis.set_xticklabels(labels, rotation=30, ha="right", fontsize=7)
    axis.set_ylim(FLOOR_DBC, -95)
    axis.set_ylabel("dBc/Hz at 160 kHz", fontsize=8)
    axis.tick_params(axis="y", labelsize=7)
    axis.grid(axis="y", alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="upper right", title="corner, temperature, worse carrier",
                title_fontsize=6)
    axis.set_title("Phase-noise estimate and its terms at 160 kHz (phase_noise bench)", fontsize=10)
    footnote(figure, run, netlist)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def draw_wakeup(wakeup, run, netlist, path):
    plt = pyplot()
    release_us = wakeup_figures.RELEASE * 1e6
    starts = wakeup["starts"]
    end_us = release_us + 2.5 * max(start["settle_us"] for start in starts.values())
    figure, axes = plt.subplots(len(starts), 1, figsize=SIZE, sharex=True)
    for axis, start in zip(axes, starts.values()):
        times = [t * 1e6 for t in start["times"] if t * 1e6 <= end_us]
        values = start["values"][:len(times)]
        final, settled = start["final_v"], release_us + start["settle_us"]
        # Draw the carrier without antialiasing, which keeps the picture small
        axis.plot(times, values, lw=0.5, color="tab:blue", antialiased=False)
        for sign in (1, -1):
            axis.axhspan(sign * 0.9 * final, sign * 1.1 * final, color="tab:orange", alpha=0.3, lw=0,
                         label="final amplitude within 10%" if sign > 0 else None)
        axis.axvline(release_us, color="0.4", ls=":", lw=1, label="PD falls")
        axis.axvline(settled, color="tab:red", ls="--", lw=1,
                     label=f"settled {start['settle_us']:.3f} us after PD")
        axis.set_title(start["label"], fontsize=8)
        axis.set_ylabel("V(TP) - V(TN) (V)", fontsize=7)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6, loc="lower right")
    axes[-1].set_xlabel("Time (us)", fontsize=8)
    axes[-1].set_xlim(0, end_us)
    figure.suptitle(f"Wake-up at {wakeup['corner']}, {wakeup['supply']:.2f} V, "
                    f"{wakeup['temperature']:g} C (wakeup bench)", fontsize=10)
    footnote(figure, run, netlist)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="sign-off run folder of the whole macro, holding spec/")
    parser.add_argument("--run", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "images")
    parser.add_argument("--wakeup", default="tt_temp_0", help="wakeup folder to plot")
    args = parser.parse_args(argv)
    spec = args.folder / "spec"
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec}: missing")
        if not args.run.strip():
            raise PlotError("--run is empty")
        netlist = netlist_label(args.folder)
        print(f"run {args.run}: {netlist}")

        # Read every input before drawing
        tunings = {}
        for corner in CORNERS:
            tunings[corner] = read_tuning(spec / "tuning" / corner, corner)
            print(f"read tuning {corner} at {tunings[corner][0]:.2f} V")
        estimates = []
        for folder in phase_noise_folders(spec):
            estimate = read_phase_noise(folder)
            estimates.append(estimate)
            print(f"read phase_noise {folder.name}: {estimate['total']:.1f} dBc/Hz at {estimate['carrier']} MHz, "
                  + ", ".join(f"{name} {value:.1f}" for name, value in estimate["terms"].items()))
        wakeup = read_wakeup(spec / "wakeup" / args.wakeup)
        print(f"read wakeup {args.wakeup}: "
              + ", ".join(f"{name} {start['settle_us']:.4f} us" for name, start in wakeup["starts"].items()))

        draw_tuning(tunings, args.run, netlist, args.out / "tuning_curves.png")
        draw_breakdown(estimates, args.run, netlist, args.out / "phase_noise_breakdown.png")
        draw_wakeup(wakeup, args.run, netlist, args.out / "wakeup.png")
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
