"""Waveform measurements for the FARIQ benches."""
import math
import pathlib

BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    pass


def read_columns(path):
    """Read an ngspice wrdata file of time and one value column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected two columns, got {len(words)}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: not finite")
        if times and time < times[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 3:
        raise MeasureError(f"{path}: too few points")
    return times, values


def read_printed(path):
    """Read the 'name = value' lines that ngspice prints, in order.

    A complex value printed as 're,im' gives its real part.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    pairs = []
    for line in path.read_text().splitlines():
        if " = " not in line:
            continue
        name, _, text = line.partition(" = ")
        try:
            pairs.append((name.strip(), float(text.split()[0].split(",")[0])))
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: not a number in '{line.strip()}'") from None
    if not pairs:
        raise MeasureError(f"{path}: no values")
    return pairs


def rising_crossings(times, values, level=0.0):
    """Times where the waveform rises through level, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0.0 <= after and after != before:
            share = -before / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def settled_edges(times, values, share=0.01, least_cycles=12, final_cycles=5):
    """Rising crossings of the cycles whose amplitude lies within share of the final one.

    The final amplitude is the mean of the last final_cycles cycles. Reading
    starts after the last cycle outside the band, so a growing or decaying
    envelope is never read.
    """
    crossings = rising_crossings(times, values)
    cycles = cycle_amplitudes(times, values)
    if len(cycles) < final_cycles:
        raise MeasureError(f"only {len(cycles)} cycles: not oscillating")
    final = sum(a for _, a in cycles[-final_cycles:]) / final_cycles
    if not final > 0.0:
        raise MeasureError("zero final amplitude")
    first = 0
    for index, (_, amplitude) in enumerate(cycles):
        if abs(amplitude - final) > share * final:
            first = index + 1
    settled = len(cycles) - first
    if settled < least_cycles:
        raise MeasureError(f"only {settled} cycles within {share:.0%} of the final amplitude, "
                           f"need {least_cycles}: not settled")
    return crossings[first:]


def frequency(times, values, share=0.01, least_cycles=12, final_cycles=5):
    """Mean frequency over the cycles whose amplitude lies within share of the final one."""
    return edge_rate(settled_edges(times, values, share, least_cycles, final_cycles))


def edge_rate(edges):
    """Edges per second from the first edge to the last."""
    return (len(edges) - 1) / (edges[-1] - edges[0])


def trapezoidal_frequency(times, values, share=0.01, least_cycles=12, final_cycles=5):
    """frequency() with the trapezoidal rule's own frequency error taken out.

    The trapezoidal rule turns an LC's w into (2/h) atan(w h / 2), so each
    step of length h lags the phase by about w^3 h^3 / 12. Over the read
    window the frequency reads low by w^2 sum(h^3) / (12 sum(h)), which is
    added back: 3.1e-4 of 403 MHz at a 24 ps step.
    """
    edges = settled_edges(times, values, share, least_cycles, final_cycles)
    found = edge_rate(edges)
    cubes = span = 0.0
    for before, after in zip(times, times[1:]):
        if after <= edges[0] or before >= edges[-1]:
            continue
        step = min(after, edges[-1]) - max(before, edges[0])
        cubes += (after - before) ** 2 * step
        span += step
    if not span > 0.0:
        raise MeasureError("no time steps in the read window")
    omega = 2 * math.pi * found
    return found * (1 + omega * omega * cubes / (12 * span))


def cycle_amplitudes(times, values):
    """Half the peak-to-peak value of each cycle, at the cycle's end time."""
    crossings = rising_crossings(times, values)
    result = []
    index = 0
    for first, last in zip(crossings, crossings[1:]):
        high, low = -math.inf, math.inf
        while index < len(times) and times[index] < first:
            index += 1
        scan = index
        while scan < len(times) and times[scan] <= last:
            high = max(high, values[scan])
            low = min(low, values[scan])
            scan += 1
        if high > low:
            result.append((last, (high - low) / 2.0))
    return result


def final_amplitude(times, values, final_cycles=20):
    """Mean cycle amplitude over the last cycles."""
    cycles = cycle_amplitudes(times, values)
    if len(cycles) < final_cycles:
        raise MeasureError(f"only {len(cycles)} cycles: not oscillating")
    return sum(a for _, a in cycles[-final_cycles:]) / final_cycles


def settle_time(times, values, release, share=0.1, final_cycles=20):
    """Time after release until the cycle amplitude stays within share of its final value."""
    cycles = cycle_amplitudes(times, values)
    if len(cycles) < final_cycles + 2:
        raise MeasureError(f"only {len(cycles)} cycles: not oscillating")
    final = sum(a for _, a in cycles[-final_cycles:]) / final_cycles
    if final <= 0.0:
        raise MeasureError("zero final amplitude")
    settled = None
    for time, amplitude in cycles:
        if abs(amplitude - final) > share * final:
            settled = None
        elif settled is None:
            settled = time
    if settled is None:
        raise MeasureError("amplitude never settles")
    return max(settled - release, 0.0), final


def tuning_figures(table, step):
    """Band edges, overlap and Kvco from f[code] = (low edge, high edge, below, above).

    step is the control-voltage difference between the two Kvco points.
    """
    codes = sorted(table)
    if codes != list(range(8)):
        raise MeasureError(f"codes {codes}: need 0 to 7")
    for code in codes:
        low, high, below, above = table[code]
        if not high > low:
            raise MeasureError(f"code {code}: frequency does not rise with VCTRL")
    overlaps = [table[code][1] - table[code + 1][0] for code in codes[:-1]]
    kvco = [(table[code][3] - table[code][2]) / step for code in codes]
    return {
        "band_low_mhz": min(table[code][0] for code in codes) / 1e6,
        "band_high_mhz": max(table[code][1] for code in codes) / 1e6,
        "overlap_min_mhz": min(overlaps) / 1e6,
        "kvco_min_mhz_v": min(kvco) / 1e6,
        "kvco_max_mhz_v": max(kvco) / 1e6,
    }


def leeson_dbc(offset, f0, amplitude, rp, inductance, excess, corner, temperature):
    """Leeson's phase noise with the flicker corner to the first power.

    amplitude is the peak differential swing, rp and inductance the tank's
    differential parallel values, temperature in kelvin.
    """
    for name, value in (("offset", offset), ("f0", f0), ("amplitude", amplitude), ("rp", rp),
                        ("inductance", inductance), ("excess", excess)):
        if not value > 0:
            raise MeasureError(f"{name} = {value}: must be positive")
    if corner < 0:
        raise MeasureError(f"corner = {corner}: negative")
    quality = rp / (2 * math.pi * f0 * inductance)
    white = 4 * excess * BOLTZMANN * temperature * rp / amplitude ** 2
    shape = (f0 / (2 * quality * offset)) ** 2
    return 10 * math.log10(white * shape * (1 + corner / offset))


def fm_dbc(offset, kvco, noise_density):
    """Phase noise of a noise voltage density (V/sqrt(Hz)) through kvco (Hz/V), small-angle form."""
    if not offset > 0:
        raise MeasureError("offset must be positive")
    if noise_density <= 0 or kvco == 0:
        return -math.inf
    deviation = kvco * noise_density
    return 10 * math.log10(deviation ** 2 / (2 * offset ** 2))


def add_dbc(*terms):
    """Power sum of terms in dBc/Hz."""
    total = sum(10 ** (term / 10) for term in terms if term != -math.inf)
    if total <= 0:
        raise MeasureError("no terms to add")
    return 10 * math.log10(total)
