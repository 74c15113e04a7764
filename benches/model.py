#!/usr/bin/env python3
"""Model bench: fit the real-number model to the transistors and close its loop."""
import concurrent.futures
import math
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
from fixture import core_fixture  # noqa: E402

L_TANK = 23.2e-9

# Fit temperatures and the knots of each cluster curve, as in model/fariq.sv
TEMPERATURES = (0.0, 42.5, 85.0)
KNOTS = (0.0, 1.0 / 6.0, 7.0 / 12.0, 5.0 / 6.0, 1.0)
FSK_CODE = 3
FSK_KNOT = 1
FSK_BOTH = 3

# Checks away from every knot: (code, temperature, position in the window),
# and codes 0, 3 and 7 at VDD/2 at the corner's own temperature
CHECKS = ((1, 0.0, 0.5), (4, 85.0, 0.25), (6, 0.0, 0.75))
CORNER_CODES = (0, 3, 7)

# The model's built-in parameters are its fit at this corner, so here every
# point of the bench also checks them (model.default_error_mhz), together
# with codes 0, 3 and 7 at 0.25 V either side of VDD/2
DEFAULTS_CORNER = "tt"
DEFAULT_OFFSETS = (-0.25, 0.25)

# Transients of the points and of the retry for a point that has not settled.
# A 24 ps step with the trapezoidal rule's frequency error taken out reads
# within 10 kHz of a 12 ps step in less than half the time.
POINT_NS = 50
RETRY_NS = 70
STEP_PS = 24
WAKE_RELEASE_NS = 20

# Two single-threaded ngspice processes share the points, and the wake-up,
# about seven points long, runs beside them. signoff runs the
# configuration's other benches on the other cores at the same time.
WORKERS = 2
WAKE_POINTS = 7
WAKE_NS = 800

# Growth from 10% to 90% of the final amplitude in a van der Pol envelope
# takes ln(99 / (1 / 0.81 - 1)) / 2 growth time constants.
GROWTH_SPAN = math.log(99.0 / (1.0 / 0.81 - 1.0)) / 2.0


class BenchError(Exception):
    pass


def capacitance(frequency):
    """Tank capacitance that resonates with L_TANK at frequency."""
    return 1.0 / (4.0 * math.pi ** 2 * L_TANK * frequency ** 2)


def window_vctrl(supply, position):
    """VCTRL at a position from 0 (VL) to 1 (VH) in the comparator window."""
    return supply * (0.25 + 0.5 * position)


class Point:
    def __init__(self, name, code, temperature, position, fsk=0):
        self.name = name
        self.code = code
        self.temperature = temperature
        self.position = position
        self.fsk = fsk
        self.frequency = None
        self.folder = None


def knot_name(code, knot, temperature):
    return f"knot_c{code}_k{knot}_t{temperature:g}"


def plan(corner_temperature):
    """Fit points first, then the checks."""
    points = []
    for temperature in TEMPERATURES:
        for code in range(8):
            for knot, position in enumerate(KNOTS):
                points.append(Point(knot_name(code, knot, temperature), code, temperature, position))
        points.append(Point(f"fsk_t{temperature:g}", FSK_CODE, temperature, KNOTS[FSK_KNOT], FSK_BOTH))
    for index, (code, temperature, position) in enumerate(CHECKS):
        points.append(Point(f"check_{index}", code, temperature, position))
    for code in CORNER_CODES:
        points.append(Point(f"check_c{code}_t{corner_temperature:g}", code, corner_temperature, 0.5))
    return points


def default_checks(temperature, supply):
    """Points at the corner's own temperature for the built-in parameters alone."""
    points = []
    for code in CORNER_CODES:
        for offset in DEFAULT_OFFSETS:
            position = 0.5 + offset / (0.5 * supply)
            points.append(Point(f"default_c{code}_{1000 * offset:+.0f}mv_t{temperature:g}",
                                code, temperature, position))
    return points


def deck_head(title, header, netlist):
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    netlist_dir = ROOT / "netlist"
    return f"""{title}
.include {header}
.include {netlist}
.include {stdcells}
.include {netlist_dir / 'coil.spice'}
{core_fixture()}
.param vctrl=0.6 c0v=0 c1v=0 c2v=0 kv=0
.csparam supply={{vdd}}
vdd vdd 0 {{vdd}}
vct vct 0 {{vctrl}}
rct vct vc 10k
cct vc 0 100p
vc0 c0s 0 {{c0v*vdd}}
rc0 c0s c0 1k
vc1 c1s 0 {{c1v*vdd}}
rc1 c1s c1 1k
vc2 c2s 0 {{c2v*vdd}}
rc2 c2s c2 1k
vk k 0 {{kv*vdd}}
rk0 k k0 1k
rk1 k k1 1k
"""


def points_deck(points, supply, header, netlist, length_ns, step_ps):
    """One transient per point, each from its own operating point."""
    lines = [deck_head("Model bench points", header, netlist)]
    lines.append("vpd pd 0 0")
    lines.append("* kick across the tank, as in the tuning bench")
    lines.append("ikick tn tp pwl(0 0 0.1n 30m 0.2n 0)")
    # KLU, as in the benches' own decks (doc/design_notes.rst, "CI run times cut")
    lines.append(".option klu")
    lines.append(".option method=trap")
    lines.append(".control")
    lines.append("save v(tp) v(tn)")
    for point in points:
        bits = [(point.code >> bit) & 1 for bit in range(3)]
        lines.append(f"alterparam c0v = {bits[0]}")
        lines.append(f"alterparam c1v = {bits[1]}")
        lines.append(f"alterparam c2v = {bits[2]}")
        lines.append(f"alterparam kv = {1 if point.fsk else 0}")
        lines.append(f"alterparam vctrl = {window_vctrl(supply, point.position):.6f}")
        lines.append("reset")
        lines.append(f"option temp = {point.temperature:g}")
        lines.append(f"tran {step_ps}p {length_ns}n 0 {step_ps}p")
        lines.append("let vd = v(tp) - v(tn)")
        lines.append(f"wrdata {point.name}.dat vd")
        lines.append(f"echo \"model point {point.name}\"")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def wake_deck(supply, header, netlist):
    """Code 0 at VL at 0 C, the slowest start, released from power-down."""
    lines = [deck_head("Model bench wake-up", header, netlist)]
    release = WAKE_RELEASE_NS
    lines.append(f"vpd pdsrc 0 pwl(0 {{vdd}} {release}n {{vdd}} {release}.1n 0)")
    lines.append("rpd pdsrc pd 1k")
    lines.append("* tank noise as in the wakeup bench")
    lines.append("vnoise nz 0 dc 0 trrandom(2 400p 50p 0.26)")
    lines.append("rnoise nz tp 1meg")
    lines.append(".option klu")
    lines.append(".option method=trap rshunt=1e12")
    lines.append(".control")
    lines.append("save v(tp) v(tn)")
    lines.append(f"alterparam vctrl = {window_vctrl(supply, 0.0):.6f}")
    lines.append("reset")
    lines.append("option temp = 0")
    lines.append(f"tran 80p {WAKE_NS}n 0 80p")
    lines.append("let vd = v(tp) - v(tn)")
    lines.append("linearize vd")
    lines.append("wrdata wake.dat vd")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running ngspice on {deck.name}", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (folder / f"{name}.log").read_text(errors="replace").splitlines()[-5:]
        for line in tail:
            print(f"model: {line}")
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode})")


def run_parallel(jobs):
    """Run (folder, name, deck) jobs in WORKERS ngspice processes, one folder each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for future in [pool.submit(run_ngspice, *job) for job in jobs]:
            future.result()


def simulate(folder, points, supply, header, netlist):
    """Frequencies of the points, and the wake-up record in folder.

    The points are shared between the workers, the one that also runs the
    wake-up taking fewer. A point that has not settled runs again, longer.
    """
    workers = [folder / f"worker_{index}" for index in range(WORKERS)]
    for worker in workers:
        worker.mkdir(exist_ok=True)
    share = [[] for _ in workers]
    for index, point in enumerate(points):
        share[index % WORKERS if index < len(points) - WAKE_POINTS else 0].append(point)
    for worker, group in zip(workers, share):
        for point in group:
            point.folder = worker
    jobs = [(worker, "points", points_deck(group, supply, header, netlist, POINT_NS, STEP_PS))
            for worker, group in zip(workers, share)]
    run_parallel(jobs + [(folder, "wake", wake_deck(supply, header, netlist))])

    retry = []
    for point in points:
        try:
            point.frequency = measure.trapezoidal_frequency(*measure.read_columns(point.folder / f"{point.name}.dat"))
        except measure.MeasureError as error:
            print(f"model: {point.name} at {POINT_NS} ns: {error}; running {RETRY_NS} ns")
            retry.append(point)
    if retry:
        groups = [retry[index::WORKERS] for index in range(WORKERS)]
        run_parallel([(worker, "retry", points_deck(group, supply, header, netlist, RETRY_NS, STEP_PS))
                      for worker, group in zip(workers, groups) if group])
        for point in retry:
            point.frequency = measure.trapezoidal_frequency(*measure.read_columns(point.folder / f"{point.name}.dat"))
    for point in points:
        print(f"model: {point.name} code {point.code} {point.temperature:g} C "
              f"x {point.position:.3f} fsk {point.fsk}: {point.frequency / 1e6:.4f} MHz")


def check_order(points, temperature):
    """The clusters must rise with the code, as cal_fsm's search assumes."""
    edges = {(p.code, p.position): p.frequency for p in points
             if p.name.startswith("knot_") and p.temperature == temperature
             and p.position in (KNOTS[0], KNOTS[-1])}
    positions = sorted({position for _, position in edges})
    if not positions or sorted(edges) != [(code, x) for code in range(8) for x in positions]:
        raise BenchError(f"edge points at {temperature:g} C do not cover the eight codes")
    for code in range(7):
        for position in positions:
            if not edges[(code + 1, position)] > edges[(code, position)]:
                raise BenchError(
                    f"code {code + 1} lies at or below code {code} at x = {position:.0f} and "
                    f"{temperature:g} C ({edges[(code + 1, position)] / 1e6:.3f} against "
                    f"{edges[(code, position)] / 1e6:.3f} MHz): the clusters do not rise with the code")


def fit(points, wake):
    """Model parameters as (name, code, knot, temperature index, value) rows."""
    by_name = {point.name: point for point in points}
    rows = []
    for column, temperature in enumerate(TEMPERATURES):
        for code in range(8):
            for knot in range(len(KNOTS)):
                rows.append(("c_tank", code, knot, column,
                             capacitance(by_name[knot_name(code, knot, temperature)].frequency)))
        fsk_step = (capacitance(by_name[f"fsk_t{temperature:g}"].frequency)
                    - capacitance(by_name[knot_name(FSK_CODE, FSK_KNOT, temperature)].frequency)) / 2.0
        rows.append(("c_fsk", 0, 0, column, fsk_step))
    delay, growth, final = wake
    rows.append(("wake_delay_ns", 0, 0, 0, delay * 1e9))
    rows.append(("growth_ns", 0, 0, 0, growth * 1e9))
    rows.append(("final_amplitude", 0, 0, 0, final))
    return rows


def wake_parameters(folder):
    """Delay to 10% of the final amplitude, growth time constant and final amplitude."""
    times, values = measure.read_columns(folder / "wake.dat")
    cycles = measure.cycle_amplitudes(times, values)
    final = measure.final_amplitude(times, values)
    release = WAKE_RELEASE_NS * 1e-9
    t10 = next((t for t, a in cycles if t > release and a >= 0.1 * final), None)
    t90 = next((t for t, a in cycles if t > release and a >= 0.9 * final), None)
    if t10 is None or t90 is None or not t90 > t10:
        raise BenchError("wake-up: the amplitude never passes 10% and then 90% of its final value")
    return t10 - release, (t90 - t10) / GROWTH_SPAN, final


def write_points(path, points, supply):
    """Lines of "code temperature vctrl fsk" for the loop's +points file."""
    path.write_text("".join(
        f"{p.code} {p.temperature:g} {window_vctrl(supply, p.position):.6f} {p.fsk}\n" for p in points))


def compile_model(folder):
    """Compile the model, cal_fsm and the loop testbench into folder/loop.vvp."""
    sources = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "model" / "fariq.sv", ROOT / "model" / "fariq_loop_tb.sv"]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    print("model: compiling the model and its loop", flush=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "loop.vvp"] + [str(s) for s in sources],
                   cwd=folder, check=True)


def start_defaults(folder, points, supply):
    """Start the loop with the model's built-in parameters, no parameter file.

    It runs beside the transistor points and gives the model's frequency at
    each of them; its channels are not used.
    """
    write_points(folder / "default_points.txt", points, supply)
    print("model: running the model with its built-in parameters", flush=True)
    with open(folder / "defaults.log", "w") as log:
        return subprocess.Popen(["vvp", "-n", "loop.vvp", "+points=default_points.txt", f"+supply={supply}"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_defaults(folder, process, count):
    """Model frequencies with the built-in parameters at the count points."""
    if process.wait() != 0:
        raise BenchError(f"vvp with the built-in parameters: exit {process.returncode} (defaults.log)")
    frequencies, _ = read_loop((folder / "defaults.log").read_text(errors="replace"), count)
    return frequencies


def worst_error(points, model_frequencies):
    """Largest model error against the transistors in MHz, with its point."""
    if not points or len(points) != len(model_frequencies):
        raise BenchError(f"{len(model_frequencies)} model frequencies for {len(points)} points")
    pairs = [(abs(model_frequency - point.frequency) / 1e6, point)
             for point, model_frequency in zip(points, model_frequencies)]
    return max(pairs, key=lambda pair: pair[0])


def run_model(folder, rows, checks, supply):
    """Write the parameters and run the compiled model in its loop."""
    params = folder / "fariq_params.txt"
    params.write_text("".join(f"{name} {code} {knot} {column} {value:.9e}\n"
                              for name, code, knot, column, value in rows))
    check_file = folder / "check_points.txt"
    write_points(check_file, checks, supply)
    print("model: running the loop", flush=True)
    result = subprocess.run(["vvp", "-n", "loop.vvp", f"+fariq_params={params.name}",
                             f"+points={check_file.name}", f"+supply={supply}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(result.stdout + result.stderr)
    print(result.stdout, end="")
    if result.returncode != 0:
        raise BenchError(f"vvp exit {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def read_loop(text, count):
    """Model frequencies at the check points and the missed channels."""
    frequencies = {}
    missed = None
    for line in text.splitlines():
        words = line.split()
        try:
            if line.startswith("point ") and len(words) == 5 and words[2] == "frequency_hz":
                frequencies[int(words[1])] = float(words[4])
            elif line.startswith("channels_missed = "):
                missed = int(words[2])
        except (ValueError, IndexError):
            raise BenchError(f"the loop printed an unreadable line: {line}") from None
    if sorted(frequencies) != list(range(count)):
        raise BenchError(f"the loop printed check points {sorted(frequencies)}, expected {count}")
    if missed is None:
        raise BenchError("the loop printed no channels_missed")
    return [frequencies[index] for index in range(count)], missed


def signoff_settings():
    """Run folder, model header, netlist and supply that signoff passes to a command bench."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def main():
    try:
        folder, header, netlist, supply = signoff_settings()
        corner = os.environ["SIGNOFF_CORNER"]
        corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: missing or bad signoff setting: {error}", file=sys.stderr)
        return 1

    defaults = None
    try:
        points = plan(corner_temperature)
        compile_model(folder)
        if corner == DEFAULTS_CORNER:
            default_points = points + default_checks(corner_temperature, supply)
            defaults = start_defaults(folder, default_points, supply)
        else:
            default_points = points
            print(f"model: the built-in parameters are the fit at {DEFAULTS_CORNER}, "
                  f"so they are not checked at {corner}")
        simulate(folder, default_points, supply, header, netlist)
        default_frequencies = (finish_defaults(folder, defaults, len(default_points))
                               if defaults is not None else None)

        # Report a bank whose clusters do not rise with the code, then go on:
        # the loop shows what cal_fsm makes of it
        for temperature in TEMPERATURES:
            try:
                check_order(points, temperature)
            except BenchError as error:
                print(f"model: warning: {error}")

        wake = wake_parameters(folder)
        print(f"model: wake-up delay {wake[0] * 1e9:.1f} ns, growth {wake[1] * 1e9:.1f} ns, "
              f"final amplitude {wake[2]:.4f} V")

        rows = fit(points, wake)
        checks = [p for p in points if p.name.startswith("check_")]
        loop_text = run_model(folder, rows, checks, supply)
        model_frequencies, missed = read_loop(loop_text, len(checks))
        worst_check, _ = worst_error(checks, model_frequencies)
        if default_frequencies is not None:
            worst_default, worst_point = worst_error(default_points, default_frequencies)
    except (BenchError, measure.MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        if defaults is not None and defaults.poll() is None:
            defaults.kill()

    for point, model_frequency in zip(checks, model_frequencies):
        print(f"check code {point.code} at {point.temperature:g} C, x {point.position:.2f}: "
              f"transistors {point.frequency / 1e6:.4f} MHz, model {model_frequency / 1e6:.4f} MHz, "
              f"error {(model_frequency - point.frequency) / 1e6:+.4f} MHz")
    print(f"freq_error_mhz = {worst_check:.4f}")
    print(f"channels_missed = {missed}")
    if default_frequencies is not None:
        for point, model_frequency in zip(default_points, default_frequencies):
            print(f"built-in parameters, {point.name}: transistors {point.frequency / 1e6:.4f} MHz, "
                  f"model {model_frequency / 1e6:.4f} MHz, error {(model_frequency - point.frequency) / 1e6:+.4f} MHz")
        print(f"model: largest error of the built-in parameters at {worst_point.name}")
        print(f"default_error_mhz = {worst_default:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
