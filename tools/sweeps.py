#!/usr/bin/env python3
"""Corner crossings, comparator offsets and Kvco at the window edges"""
import argparse
import datetime
import pathlib
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

SCRATCH = ROOT / "signoff" / "sweeps.toml"
OUT = ROOT / "build" / "sweeps"

# Crossings that the locked corners do not contain
CROSSINGS = {
    "slow_hot": dict(process="ss", vdd=1.08, temp=85, res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot_low": dict(process="ff", vdd=1.08, temp=85, res="bcs", cap="bcs", hbt="bcs"),
    "fast_cold": dict(process="ff", vdd=1.32, temp=0, res="bcs", cap="bcs", hbt="bcs"),
    "slow_cold_passive_fast": dict(process="ss", vdd=1.08, temp=0, res="bcs", cap="bcs", hbt="bcs"),
    "fast_hot_passive_slow": dict(process="ff", vdd=1.32, temp=85, res="wcs", cap="wcs", hbt="wcs"),
    "slow_cold_cap_bcs_res_wcs": dict(process="ss", vdd=1.08, temp=0, res="wcs", cap="bcs", hbt="bcs"),
    "slow_cold_cap_bcs_res_bcs": dict(process="ss", vdd=1.08, temp=0, res="bcs", cap="bcs", hbt="bcs"),
}
MOS_CROSSINGS = ["slow_hot", "fast_hot_low", "fast_cold"]
PASSIVE_CROSSINGS = ["slow_cold_passive_fast", "fast_hot_passive_slow"]
BAND_CROSSINGS = ["slow_cold_cap_bcs_res_wcs", "slow_cold_cap_bcs_res_bcs"]

# Bench, corners, its share of the cores and the figures that go into the table
PLAN = [
    ("tuning", MOS_CROSSINGS, 3,
     ["band_low_mhz", "band_high_mhz", "overlap_min_mhz", "kvco_min_mhz_v", "kvco_max_mhz_v",
      "pushing_mhz_ma"]),
    ("wakeup", MOS_CROSSINGS, 2, ["settle_us"]),
    ("startup", MOS_CROSSINGS + PASSIVE_CROSSINGS, 1, ["settle_us", "por_misses"]),
    ("comparator", MOS_CROSSINGS + PASSIVE_CROSSINGS, 3,
     ["trip_h_mv", "trip_l_mv", "hyst_mv", "delay_ps", "vh_ratio", "vl_ratio"]),
    ("iq", MOS_CROSSINGS + PASSIVE_CROSSINGS, 1, ["error_deg"]),
    ("phase_noise", BAND_CROSSINGS, 2, ["pn_160k_dbc", "worst_carrier_mhz", "code_402", "code_405"]),
]

OFFSET_ROWS = """
[[spec]]
name = "offset_above"
figure = "offset.trip_h_mv"
max = 100
unit = "mV"
samples = 20
stretch = true
corners = ["tt", "slow_cold"]
reason = "recorded for the datasheet, untrimmed"
about = "trip of strongarm_n against VH"

[[spec]]
name = "offset_below"
figure = "offset.trip_l_mv"
max = 100
unit = "mV"
samples = 20
stretch = true
corners = ["tt", "slow_cold"]
reason = "recorded for the datasheet, untrimmed"
about = "trip of strongarm_p against VL"
"""


def write_scratch(extra):
    SCRATCH.write_text("# Written by tools/sweeps.py for one sweep; not committed\n"
                       'include = "signoff/fariq.toml"\n' + extra)


def crossing_corners():
    text = ""
    for name, corner in CROSSINGS.items():
        text += f'\n[[corner]]\nname = "{name}"\n'
        for key, value in corner.items():
            text += f'{key} = "{value}"\n' if isinstance(value, str) else f"{key} = {value}\n"
    return text


def command_of(bench, corners, cores, extra=()):
    out = OUT / bench
    return out, ["signoff", "sim", str(SCRATCH.relative_to(ROOT)), bench, "--corner", ",".join(corners),
                 "-j", str(cores), "--out", str(out.relative_to(ROOT)), *extra]


def run_all(jobs):
    """Run signoff sim for every (bench, corners, cores, extra) at once; their folders and commands."""
    started = []
    for bench, corners, cores, extra in jobs:
        out, command = command_of(bench, corners, cores, extra)
        print("sweeps: " + " ".join(command), flush=True)
        (OUT / f"{bench}.command").write_text(" ".join(command) + "\n")
        log = open(OUT / f"{bench}.log", "w")
        started.append((bench, out, command, subprocess.Popen(command, cwd=ROOT, stdout=log,
                                                                stderr=subprocess.STDOUT), log))
    results = {}
    for bench, out, command, process, log in started:
        process.wait()
        log.close()
        lines = (OUT / f"{bench}.log").read_text().strip().splitlines()
        print(f"sweeps: {bench}: " + (lines[-1] if lines else "no output"), flush=True)
        results[bench] = (out, command)
    return results


def figures_of(folder):
    """Every 'name = value' printed by a run's deck and post script."""
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            try:
                values.update(dict(measure.read_printed(path)))
            except measure.MeasureError:
                pass
    return values


def run_folders(out, bench, corner):
    base = out / "spec" / bench
    return sorted(p for p in base.glob(f"{corner}*") if p.is_dir()) if base.is_dir() else []


def summarise(bench, corner, folders, names):
    """Table lines of one bench at one corner; mismatch samples give their worst."""
    samples = [folder for folder in folders if "_sample_" in folder.name]
    single = [folder for folder in folders if folder not in samples]
    lines = []
    for folder in single:
        values = figures_of(folder)
        shown = [f"{name} {values[name]:.4g}" for name in names if name in values]
        missing = [name for name in names if name not in values]
        lines.append((bench, corner, folder.name, ", ".join(shown),
                      "ran" if not missing else "missing " + ", ".join(missing)))
    if samples:
        values = [figures_of(folder) for folder in samples]
        complete = [v for v in values if all(name in v for name in names)]
        shown = [f"{name} {max(v[name] for v in complete):.4g} worst" for name in names] if complete else []
        status = "ran" if len(complete) == len(samples) else f"missing in {len(samples) - len(complete)} samples"
        lines.append((bench, corner, f"{len(samples)} samples", ", ".join(shown), status))
    return lines


def crossings(benches):
    """Run the chosen benches at their crossings, then tabulate every bench's latest run."""
    unknown = set(benches) - {bench for bench, _, _, _ in PLAN}
    if unknown:
        raise SystemExit(f"sweeps: no crossing bench {', '.join(sorted(unknown))}")
    write_scratch(crossing_corners())
    OUT.mkdir(parents=True, exist_ok=True)
    run_all([(bench, corners, share, ()) for bench, corners, share, _ in PLAN if bench in benches])
    lines = []
    commands = []
    for bench, corners, _, names in PLAN:
        out = OUT / bench
        command = OUT / f"{bench}.command"
        commands.append(command.read_text().strip() if command.is_file() else f"{bench}: never run")
        for corner in corners:
            folders = run_folders(out, bench, corner)
            if not folders:
                lines.append((bench, corner, "", "no run", "failed"))
                continue
            lines += summarise(bench, corner, folders, names)
    SCRATCH.unlink(missing_ok=True)
    return lines, commands


def offsets(cores):
    write_scratch(OFFSET_ROWS)
    OUT.mkdir(parents=True, exist_ok=True)
    results = run_all([("offset", ["tt", "slow_cold"], cores, ("--samples", "20"))])
    out, command = results["offset"]
    SCRATCH.unlink(missing_ok=True)
    table = out / "spec" / "values.csv"
    if not table.is_file():
        raise SystemExit(f"sweeps: {table} missing")
    return offset_samples(table.read_text()), " ".join(command)


def offset_samples(text):
    """Offset samples by (row, corner) from a values.csv of the offset rows."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("row,where,value"):
        raise ValueError("values.csv: no header")
    samples = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) < 3:
            raise ValueError(f"values.csv: short line '{line}'")
        row, where, value = fields[:3]
        if row in ("offset_above", "offset_below") and " sample " in where:
            corner = where.split(" sample ")[0]
            samples.setdefault((row, corner), []).append(float(value))
    if not samples:
        raise ValueError("values.csv: no offset samples")
    return samples


def offset_table(samples):
    """Mean, sigma, 3 sigma and range of each row and corner, in mV."""
    rows = []
    for (row, corner), values in sorted(samples.items()):
        if len(values) < 2:
            raise ValueError(f"{row} at {corner}: {len(values)} samples")
        mean = statistics.mean(values)
        sigma = statistics.stdev(values)
        rows.append((row, corner, len(values), mean, sigma, 3 * sigma, min(values), max(values)))
    return rows


KVCO_CORNERS = ["tt", "slow_cold", "fast_hot"]
KVCO_HEADER = "temperature_c,code,f_vl_mhz,kvco_vl_mhz_v,f_vh_mhz,kvco_vh_mhz_v"


def kvco(cores):
    """Run the kvco bench at the three corners; its rows by corner and the command."""
    write_scratch("")
    OUT.mkdir(parents=True, exist_ok=True)
    results = run_all([("kvco", KVCO_CORNERS, cores, ())])
    out, command = results["kvco"]
    SCRATCH.unlink(missing_ok=True)
    rows = {}
    for corner in KVCO_CORNERS:
        folders = run_folders(out, "kvco", corner)
        if len(folders) != 1:
            raise SystemExit(f"sweeps: kvco at {corner}: {len(folders)} run folders")
        table = folders[0] / "kvco.csv"
        if not table.is_file():
            raise SystemExit(f"sweeps: {table} missing")
        rows[corner] = kvco_rows(table.read_text())
    return rows, " ".join(command)


def kvco_rows(text):
    """(temperature, code, f at VL, Kvco at VL, f at VH, Kvco at VH) from a kvco.csv."""
    lines = text.splitlines()
    if not lines or lines[0] != KVCO_HEADER:
        raise ValueError("kvco.csv: no header")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 6:
            raise ValueError(f"kvco.csv: bad line '{line}'")
        rows.append((float(fields[0]), int(fields[1]), *(float(field) for field in fields[2:])))
    codes = sorted((t, c) for t, c, *_ in rows)
    if codes != [(t, c) for t in (0.0, 85.0) for c in range(8)]:
        raise ValueError("kvco.csv: not every code at 0 and 85 C")
    return rows


def kvco_drift(rows):
    """(code, drift at VL, drift at VH) in MHz per kelvin from 0 to 85 C, at a fixed code and VCTRL."""
    at = {(t, c): (f_low, f_high) for t, c, f_low, _, f_high, _ in rows}
    drifts = []
    for code in sorted({c for _, c, *_ in rows}):
        if (0.0, code) not in at or (85.0, code) not in at:
            raise ValueError(f"kvco: code {code} lacks 0 or 85 C")
        (cold_low, cold_high), (hot_low, hot_high) = at[(0.0, code)], at[(85.0, code)]
        drifts.append((code, (hot_low - cold_low) / 85.0, (hot_high - cold_high) / 85.0))
    return drifts


def rst_table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    out += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows]
    out.append(rule)
    return "\n".join(out)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["crossings", "offsets", "kvco"])
    parser.add_argument("-j", type=int, default=6, help="cores of the offset or kvco run")
    parser.add_argument("--benches", default=",".join(bench for bench, _, _, _ in PLAN),
                        help="crossing benches to run again; the others keep their last run")
    args = parser.parse_args(argv)
    today = datetime.date.today().isoformat()
    if args.sweep == "crossings":
        lines, commands = crossings(args.benches.split(","))
        corners = [[name] + [str(v) for v in c.values()] for name, c in CROSSINGS.items()]
        text = ["Corner crossings", "================", "",
                f"Written by ``make crossings`` (tools/sweeps.py) on {today}. The runs use the",
                "configuration signoff/fariq.toml with the crossings added as corners, so vco_core and",
                "ppf are their extracted layouts and the other blocks their schematics. A bench with",
                "mismatch samples gives the worst of its samples. Each bench's table lines come from",
                "the latest of these runs:", ""]
        text += [f"    {c}" for c in commands]
        text += ["", rst_table(["Crossing", "MOS", "VDD", "Temp", "rppd", "cap_cmim", "HBT"], corners), "",
                 rst_table(["Bench", "Corner", "Run", "Figures", "Status"],
                           [(b, c, w or "-", f or "-", s) for b, c, w, f, s in lines]), ""]
        (ROOT / "doc" / "crossings.rst").write_text("\n".join(text))
        print("sweeps: wrote doc/crossings.rst")
        return 0 if all(line[4] == "ran" for line in lines) else 1
    if args.sweep == "kvco":
        rows, command = kvco(args.j)
        text = ["Kvco at the window edges", "========================", "",
                f"Written by ``make kvco`` (tools/sweeps.py) on {today}, from the extracted core and",
                "filter with the bias from its schematic (signoff/fariq.toml). Every code runs at VL",
                "and VH and 5% of the window inside each, at 0 and 85 C, each point from its own",
                "operating point (``benches/kvco.py``). Kvco at an edge is the slope over that 5%,",
                "and the drift is the change of frequency from 0 to 85 C divided by 85 K.",
                "The run was:", "", f"    {command}", ""]
        for corner in KVCO_CORNERS:
            text += [corner, "-" * len(corner), "",
                     rst_table(["Temp (C)", "Code", "f at VL (MHz)", "Kvco at VL (MHz/V)", "f at VH (MHz)",
                                "Kvco at VH (MHz/V)"],
                               [(f"{t:g}", c, f"{fl:.3f}", f"{kl:.2f}", f"{fh:.3f}", f"{kh:.2f}")
                                for t, c, fl, kl, fh, kh in rows[corner]]), "",
                     f"Drift from 0 to 85 C at a fixed code and VCTRL, {corner}:", "",
                     rst_table(["Code", "Drift at VL (kHz/K)", "Drift at VH (kHz/K)"],
                               [(c, f"{1e3 * dl:.1f}", f"{1e3 * dh:.1f}")
                                for c, dl, dh in kvco_drift(rows[corner])]), ""]
        (ROOT / "doc" / "kvco.rst").write_text("\n".join(text))
        print("sweeps: wrote doc/kvco.rst")
        return 0
    samples, command = offsets(args.j)
    rows = offset_table(samples)
    text = ["Comparator offsets", "==================", "",
            f"Written by ``make offsets`` (tools/sweeps.py) on {today}, from the schematic. The run was:", "",
            f"    {command}", "",
            rst_table(["Row", "Corner", "Samples", "Mean (mV)", "Sigma (mV)", "3 sigma (mV)", "Least",
                       "Greatest"],
                      [(r, c, n, f"{m:.2f}", f"{s:.2f}", f"{t:.2f}", f"{a:.2f}", f"{b:.2f}")
                       for r, c, n, m, s, t, a, b in rows]), ""]
    (ROOT / "doc" / "comparator_offsets.rst").write_text("\n".join(text))
    print("sweeps: wrote doc/comparator_offsets.rst")
    return 0 if len(rows) == 4 and all(r[2] == 20 for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
