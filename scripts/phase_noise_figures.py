#!/usr/bin/env python3
"""Phase-noise estimate from the phase_noise bench."""
import math
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402

OFFSET = 160e3
KVCO_STEP = 0.1
CORE_CELL = "vco_core"
TANK_BLOCKS = ("xcore", "xcoil", "xppf")
COMMUTATION = (2 / math.pi) ** 2
CARRIERS = (402, 405)
CARRIER_TOLERANCE_MHZ = 0.5
COPY_BIAS = "xbiascopy"
COPY_TOLERANCE = 0.005
GATE_TOLERANCE = 2e-3
CONTRIBUTORS = 3
LEAST_VB_STEP = 0.01


def read_printed(path):
    return dict(measure.read_printed(path))


def one_value(path, name):
    values = read_printed(path)
    if name not in values:
        raise measure.MeasureError(f"{path}: no {name}")
    return values[name]


def device_totals(values):
    """Noise power of each device, from the per-device output densities."""
    names = [n for n in values if n.startswith("onoise_") and n != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        totals[name] = values[name] ** 2
    total = values.get("onoise_spectrum")
    if total is None:
        raise measure.MeasureError("no onoise_spectrum")
    summed = sum(totals.values())
    if not summed > 0 or abs(summed / total ** 2 - 1) > 0.02:
        raise measure.MeasureError(f"device noise adds to {summed:.3e}, total is {total ** 2:.3e}")
    return totals


def instance_path(name):
    """Hierarchy of a contribution name such as onoise_n.xcore.xmn1.nsg13_lv_nmos."""
    body = name[len("onoise_"):]
    parts = body.split(".")
    return [part.lower() for part in parts[1:]]


def core_devices(cells_path):
    """MOS devices of vco_core as (name, drain, gate, source, model, parameters)."""
    path = pathlib.Path(cells_path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside, found = [], False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == CORE_CELL:
            inside = found = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x") or len(words) < 6:
            continue
        nets = [word.lower() for word in words[1:5]]
        model = words[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        parameters = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
        devices.append((head, nets[0], nets[1], nets[2], model, parameters))
    if not found:
        raise measure.MeasureError(f"{path}: no subcircuit {CORE_CELL}")
    return devices


def core_roles(cells_path):
    """Names of the cross-coupled pair devices and of the tail device in vco_core.

    The roles come from the nets, so that the schematic's names (xmn1) and the
    renumbered devices of an extracted netlist (x2) are sorted alike: a pair
    device has its gate on TP or TN and its drain or source (an extracted
    netlist may swap them) on the other, the tail has its gate on TAILG.
    """
    pairs, tail = set(), set()
    for name, drain, gate, source, model, _ in core_devices(cells_path):
        other = {"tp": "tn", "tn": "tp"}.get(gate)
        if other is not None and other in (drain, source):
            pairs.add(name)
        elif gate == "tailg" and model == "sg13_lv_pmos":
            tail.add(name)
    if len(pairs) < 4 or not tail:
        raise measure.MeasureError(f"{cells_path}: {len(pairs)} pair devices and {len(tail)} tail devices in {CORE_CELL}")
    return pairs, tail


def tail_size(cells_path):
    """Total width and the length of the core's tail devices, in metres."""
    widths, lengths = [], set()
    for _, _, gate, _, model, parameters in core_devices(cells_path):
        if gate != "tailg" or model != "sg13_lv_pmos":
            continue
        if "w" not in parameters or "l" not in parameters:
            raise measure.MeasureError(f"{cells_path}: a tail device without w or l")
        multiplier = spice_number(parameters.get("m", "1"))
        widths.append(spice_number(parameters["w"]) * multiplier)
        lengths.add(round(spice_number(parameters["l"]), 12))
    if not widths:
        raise measure.MeasureError(f"{cells_path}: no tail device in {CORE_CELL}")
    if len(lengths) != 1:
        raise measure.MeasureError(f"{cells_path}: tail devices of unequal length")
    return sum(widths), lengths.pop()


def check_copy(copy, tail):
    """The tail copy of the bench must match the core's tail in width and length."""
    for name, made, real in zip(("width", "length"), copy, tail):
        if not real > 0 or abs(made / real - 1) > COPY_TOLERANCE:
            raise measure.MeasureError(f"tail copy {name} {made:.4g} m, core's tail {real:.4g} m")


def read_copy(path):
    values = read_printed(path)
    if "width" not in values or "length" not in values:
        raise measure.MeasureError(f"{path}: no width and length of the tail copy")
    return values["width"], values["length"]


def check_gates(path):
    """The copy's bias must sit where the core's does, or its noise is not the core's."""
    values = read_printed(path)
    if "copy_gate" not in values or "core_gate" not in values:
        raise measure.MeasureError(f"{path}: no gate voltages")
    difference = values["copy_gate"] - values["core_gate"]
    if abs(difference) > GATE_TOLERANCE:
        raise measure.MeasureError(f"{path}: the tail copy's gate is {difference * 1e3:.1f} mV off the core's")
    return difference


def bias_kvco(f0, f_pulled, vb, vb_pulled):
    """Kvco of the varactor gate bias VB in Hz/V, from a pull on the VB source's input.

    Raising VB raises the varactors' gate voltage over VCTRL, so the reading is
    negative. A pull that moved VB by less than LEAST_VB_STEP cannot be read.
    """
    step = vb_pulled - vb
    if not abs(step) >= LEAST_VB_STEP:
        raise measure.MeasureError(f"the pull moved VB by {step * 1e3:.2f} mV")
    return (f_pulled - f0) / step


def bias_contributors(values, count=CONTRIBUTORS):
    """The largest devices of the copy's bias cell in the tail noise, with their shares."""
    totals = device_totals(values)
    total = sum(totals.values())
    devices = {}
    for name, power in totals.items():
        path = instance_path(name)
        if len(path) > 1 and path[0] == COPY_BIAS:
            devices[path[1]] = devices.get(path[1], 0.0) + power
    if not devices:
        raise measure.MeasureError(f"no device of {COPY_BIAS} in the tail noise")
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    return [(name, power / total) for name, power in ranked[:count]]


def split_noise(totals, roles):
    pairs_set, tail_set = roles
    pairs = tail = tank = 0.0
    for name, power in totals.items():
        path = instance_path(name)
        if not path:
            continue
        if path[0] == "xcore" and len(path) > 1 and path[1] in pairs_set:
            pairs += power
        elif path[0] == "xcore" and len(path) > 1 and path[1] in tail_set:
            tail += power
        elif path[0] in TANK_BLOCKS:
            tank += power
    return pairs, tail, tank


def white_of_pairs(values, roles):
    pairs_set = roles[0]
    white = 0.0
    for name, value in values.items():
        path = instance_path(name) if name.startswith("onoise_") else []
        if len(path) > 2 and path[0] == "xcore" and path[1] in pairs_set and name.endswith("_idid"):
            white += value ** 2
    return white


def coil_values(path):
    inductance = resistance = None
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper() == "L1":
            inductance = spice_number(words[3])
        if len(words) == 4 and words[0].upper() == "R1":
            resistance = spice_number(words[3])
    if inductance is None or resistance is None:
        raise measure.MeasureError(f"{path}: no L1 and R1")
    return inductance, resistance


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", text.lower())
    if not match:
        raise measure.MeasureError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_impedance(path):
    """Frequency, real and imaginary tank impedance from wrdata of two vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise measure.MeasureError(f"{path}: expected four columns in '{line.strip()}'")
        try:
            rows.append((float(words[0]), float(words[1]), float(words[3])))
        except ValueError:
            raise measure.MeasureError(f"{path}: not a number in '{line.strip()}'") from None
    if len(rows) < 3:
        raise measure.MeasureError(f"{path}: too few points")
    return rows


def interpolate(points, frequency):
    """Linear interpolation in a list of (frequency, value...) rows."""
    for before, after in zip(points, points[1:]):
        if before[0] <= frequency <= after[0]:
            share = (frequency - before[0]) / (after[0] - before[0])
            return tuple(a + share * (b - a) for a, b in zip(before[1:], after[1:]))
    raise measure.MeasureError(f"{frequency:.4g} Hz outside the tank sweep")


def tank_rp(noise_path, impedance_path, temperature, frequency):
    """Parallel tank resistance at frequency from the tank's own noise, and from Re(Y) as a check.

    The short-circuit noise current of a passive network is 4kT Re(Y), so the
    noise voltage density is turned into a current with |Y| from the AC run.
    """
    frequencies, densities = measure.read_columns(noise_path)
    (power,) = interpolate([(f, d ** 2) for f, d in zip(frequencies, densities)], frequency)
    real_part, imaginary_part = interpolate(read_impedance(impedance_path), frequency)
    magnitude = real_part ** 2 + imaginary_part ** 2
    if not magnitude > 0 or not real_part > 0:
        raise measure.MeasureError("tank impedance is not passive at f0")
    admittance_squared = 1 / magnitude
    conductance = real_part / magnitude
    return 4 * measure.BOLTZMANN * temperature / (power * admittance_squared), 1 / conductance


def estimate(folder, coil, temperature, prefix, roles):
    """The estimate and its terms at one carrier, from the files named prefix_*."""
    def path(name):
        return folder / f"{prefix}_{name}"

    times, values = measure.read_columns(path("centre.dat"))
    f0 = measure.trapezoidal_frequency(times, values)
    amplitude = measure.final_amplitude(times, values)
    low = measure.trapezoidal_frequency(*measure.read_columns(path("low.dat")))
    high = measure.trapezoidal_frequency(*measure.read_columns(path("high.dat")))
    kvco = (high - low) / KVCO_STEP
    pushed = measure.trapezoidal_frequency(*measure.read_columns(path("push.dat")))
    current = -one_value(path("icore_centre.txt"), "icore")
    current_pushed = -one_value(path("icore_push.txt"), "icore")
    if current_pushed == current:
        raise measure.MeasureError("the pull on the tail gate moved no current")
    pushing = (pushed - f0) / (current_pushed - current)
    pulled = measure.trapezoidal_frequency(*measure.read_columns(path("vbpull.dat")))
    kvco_bias = bias_kvco(f0, pulled, one_value(path("vb_centre.txt"), "vb"),
                          one_value(path("vb_pull.txt"), "vb"))
    point = read_printed(path("point.txt"))

    balance = read_printed(path("noise_f0.txt"))
    pairs, _, tank = split_noise(device_totals(balance), roles)
    if not tank > 0:
        raise measure.MeasureError("no tank noise at the balance point")
    excess = 1 + pairs / tank
    low_offset = read_printed(path("noise_low.txt"))
    pairs_low, _, _ = split_noise(device_totals(low_offset), roles)
    white_low = white_of_pairs(low_offset, roles)
    if not white_low > 0:
        raise measure.MeasureError("no white channel noise of the pairs at the low offset")
    corner = low_offset["frequency"] * max(pairs_low / white_low - 1, 0.0)

    rp, rp_ac = tank_rp(path("tank.dat"), path("tank_z.dat"), temperature, f0)
    series_l, series_r = coil
    coil_q = 2 * math.pi * f0 * series_l / series_r
    inductance = series_l * (1 + 1 / coil_q ** 2)

    check_gates(path("gates.txt"))
    tail_values = read_printed(path("tail_low.txt"))
    if "onoise_spectrum" not in tail_values:
        raise measure.MeasureError(f"{path('tail_low.txt')}: no onoise_spectrum")
    tail_low = tail_values["onoise_spectrum"] ** 2
    contributors = bias_contributors(tail_values)
    tail_2f0 = one_value(path("tail_2f0.txt"), "onoise_spectrum") ** 2
    excess_tail = COMMUTATION * tail_2f0 / (4 * measure.BOLTZMANN * temperature / rp)
    bias = one_value(path("vbias.txt"), "onoise_spectrum") ** 2
    gate = one_value(path("gpa.txt"), "onoise_spectrum") ** 2
    vctrl = one_value(path("vctrl.txt"), "onoise_spectrum") ** 2

    leeson = measure.leeson_dbc(OFFSET, f0, amplitude, rp, inductance, excess + excess_tail,
                                corner, temperature)
    terms = {
        "term_push_dbc": measure.fm_dbc(OFFSET, pushing, math.sqrt(tail_low)),
        "term_bias_dbc": measure.fm_dbc(OFFSET, kvco_bias, math.sqrt(bias)),
        "term_gate_dbc": measure.fm_dbc(OFFSET, kvco_bias / 2, math.sqrt(max(gate - bias, 0.0))),
        "term_vctrl_dbc": measure.fm_dbc(OFFSET, kvco, math.sqrt(vctrl)),
    }
    total = measure.add_dbc(leeson, *terms.values())
    figures = {
        "pn_dbc": total,
        "leeson_dbc": leeson,
        "leeson_push_dbc": measure.add_dbc(leeson, terms["term_push_dbc"]),
        "push_margin_db": leeson - terms["term_push_dbc"],
        "tail_noise_a": math.sqrt(tail_low),
        "f0_mhz": f0 / 1e6,
        "code": point.get("code", float("nan")),
        "vctrl_v": point.get("vctrl", float("nan")),
        "amplitude_v": amplitude,
        "rp_ohm": rp,
        "rp_ac_ohm": rp_ac,
        "excess_f": excess,
        "excess_tail_2f0": excess_tail,
        "corner_khz": corner / 1e3,
        "kvco_mhz_v": kvco / 1e6,
        "kvco_bias_mhz_v": kvco_bias / 1e6,
        "vb_noise_nv": math.sqrt(bias) * 1e9,
        "pushing_mhz_ma": pushing / 1e9,
    }
    figures.update(terms)
    return figures, contributors


def worst(estimates):
    """The carrier whose estimate is highest, with its figure."""
    if not estimates:
        raise measure.MeasureError("no carrier estimated")
    carrier = max(estimates, key=lambda name: estimates[name]["pn_dbc"])
    return carrier, estimates[carrier]["pn_dbc"]


def push_margin(estimates):
    """The smaller margin of the Leeson part over the push term, over the carriers."""
    if not estimates:
        raise measure.MeasureError("no carrier estimated")
    return min(figures["push_margin_db"] for figures in estimates.values())


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if "SIGNOFF_TEMP" not in os.environ:
            raise measure.MeasureError("SIGNOFF_TEMP is not set")
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        coil = coil_values(HERE.parent / "netlist" / "coil.spice")
        roles = core_roles(folder / "cells.spice")
        check_copy(read_copy(folder / "pn_tail_copy.txt"), tail_size(folder / "cells.spice"))
        estimates, breakdown = {}, {}
        for carrier in CARRIERS:
            figures, contributors = estimate(folder, coil, temperature, f"pn_{carrier}e6", roles)
            if abs(figures["f0_mhz"] - carrier) > CARRIER_TOLERANCE_MHZ:
                raise measure.MeasureError(f"carrier {figures['f0_mhz']:.3f} MHz is not {carrier} MHz")
            estimates[carrier] = figures
            breakdown[carrier] = contributors
        carrier, total = worst(estimates)
        margin = push_margin(estimates)
    except (measure.MeasureError, ValueError) as error:
        print(f"phase_noise_figures: {error}", file=sys.stderr)
        return 1
    for name in estimates:
        shares = ", ".join(f"{device} {share:.1%}" for device, share in breakdown[name])
        print(f"tail noise at 160 kHz, {name} MHz, largest in the bias chain: {shares}")
        for key, value in estimates[name].items():
            print(f"{key}_{name} = {value:.4g}")
    print(f"worst_carrier_mhz = {carrier}")
    print(f"push_margin_db = {margin:.4g}")
    print(f"pn_160k_dbc = {total:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
