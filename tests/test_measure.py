"""Tests of the waveform measurements."""
import math
import pathlib
import shutil
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
import measure  # noqa: E402

F0 = 403.5e6
STEP = 1 / F0 / 200


def sine(frequency, amplitude=0.5, length=60e-9, phase=0.3, offset=0.0, envelope=None):
    times, values = [], []
    count = int(length / STEP)
    for index in range(count):
        time = index * STEP
        scale = envelope(time) if envelope else 1.0
        times.append(time)
        values.append(offset + amplitude * scale * math.sin(2 * math.pi * frequency * time + phase))
    return times, values


def raises(function, *args, **kwargs):
    try:
        function(*args, **kwargs)
    except measure.MeasureError:
        return
    raise AssertionError(f"{function.__name__} accepted bad input")


def test_frequency_of_known_sine():
    for frequency in (F0, 2 * F0, F0 / 2):
        times, values = sine(frequency, length=80e-9)
        found = measure.frequency(times, values)
        assert abs(found / frequency - 1) < 1e-5, (found, frequency)


def test_frequency_skips_a_growing_envelope():
    # the frequency is pulled 2% low while the amplitude grows, as at start-up
    tau = 8e-9
    times, values = [], []
    phase = 0.0
    for index in range(int(120e-9 / STEP)):
        time = index * STEP
        pull = math.exp(-time / tau)
        phase += 2 * math.pi * F0 * (1 - 0.02 * pull) * STEP
        times.append(time)
        values.append(0.5 * (1 - pull) * math.sin(phase))
    found = measure.frequency(times, values)
    assert abs(found / F0 - 1) < 2e-4, found
    crossings = measure.rising_crossings(times, values)
    everything = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    assert abs(everything / F0 - 1) > 5e-4, everything


def test_frequency_of_a_settled_chirp():
    # a linear chirp reads its mean frequency over the whole record
    rate = 2e6 / 100e-9
    times, values = [], []
    for index in range(int(100e-9 / STEP)):
        time = index * STEP
        times.append(time)
        values.append(0.4 * math.sin(2 * math.pi * (F0 * time + rate * time * time / 2) + 0.3))
    found = measure.frequency(times, values)
    assert abs(found - (F0 + 1e6)) < 0.05e6, found


def test_frequency_refuses_an_unsettled_record():
    # an envelope still growing at the end leaves too few settled cycles
    envelope = lambda t: 1 - math.exp(-t / 30e-9)
    times, values = sine(F0, length=60e-9, envelope=envelope)
    raises(measure.frequency, times, values)
    times, values = sine(F0, length=20e-9)
    raises(measure.frequency, times, values)


def trapezoidal_lc(frequency, steps, length=100e-9, amplitude=0.5):
    """An LC's waveform as the trapezoidal rule gives it: each step h advances
    the phase by 2 atan(w h / 2), not by w h."""
    omega = 2 * math.pi * frequency
    times, values = [0.0], [0.0]
    phase = 0.0
    index = 0
    while times[-1] < length:
        step = steps[index % len(steps)]
        phase += 2 * math.atan(omega * step / 2)
        times.append(times[-1] + step)
        values.append(amplitude * math.sin(phase))
        index += 1
    return times, values


def test_trapezoidal_frequency_takes_out_the_rule_error():
    # 24 ps reads 3.1e-4 low without the correction; 12 ps a quarter of that
    for step, lag in ((24e-12, 3.1e-4), (12e-12, 0.77e-4)):
        times, values = trapezoidal_lc(F0, [step])
        plain = measure.frequency(times, values)
        assert abs(plain / F0 - 1 + lag) < 0.1 * lag, (step, plain / F0 - 1)
        found = measure.trapezoidal_frequency(times, values)
        assert abs(found / F0 - 1) < 2e-6, (step, found / F0 - 1)


def test_trapezoidal_frequency_weights_the_longer_steps():
    # unequal steps, in both orders: the lag follows the mean of h cubed over
    # the mean of h (1008 ps^2 here), not the square of the mean step (576)
    for steps in ([12e-12, 36e-12], [36e-12, 12e-12]):
        times, values = trapezoidal_lc(F0, steps)
        found = measure.trapezoidal_frequency(times, values)
        assert abs(found / F0 - 1) < 5e-6, (steps, found / F0 - 1)


def test_trapezoidal_frequency_refuses_an_unsettled_record():
    envelope = lambda t: 1 - math.exp(-t / 30e-9)
    times, values = sine(F0, length=60e-9, envelope=envelope)
    raises(measure.trapezoidal_frequency, times, values)
    times = [index * STEP for index in range(5000)]
    raises(measure.trapezoidal_frequency, times, [0.01] * len(times))


def test_rising_crossings_take_the_rising_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.rising_crossings(times, [-1.0, 1.0, 3.0, 1.0, -1.0]) == [0.5]
    assert measure.rising_crossings(times, [1.0, -1.0, -3.0, -1.0, 1.0]) == [3.5]


def test_flat_waveform_is_not_oscillating():
    times = [index * STEP for index in range(5000)]
    raises(measure.frequency, times, [0.01] * len(times))


def test_settle_time_of_known_envelope():
    tau = 100e-9
    start = 50e-9
    envelope = lambda t: 0.0 if t < start else 1 - math.exp(-(t - start) / tau)
    times, values = sine(F0, length=1.5e-6, envelope=envelope)
    settled, final = measure.settle_time(times, values, release=start)
    expected = tau * math.log(10)
    assert abs(settled - expected) < 3 / F0, (settled, expected)
    assert abs(final - 0.5) < 0.01


def test_settle_time_from_release_not_zero():
    tau = 100e-9
    envelope = lambda t: 1 - math.exp(-t / tau)
    times, values = sine(F0, length=1.5e-6, envelope=envelope)
    early, _ = measure.settle_time(times, values, release=0.0)
    late, _ = measure.settle_time(times, values, release=100e-9)
    assert abs((early - late) - 100e-9) < 1e-12


def tuning_table(narrow_code, slow_code):
    table = {}
    for code in range(8):
        base = 380e6 + 6e6 * code
        width = 8e6 if code == narrow_code else 10e6
        slope = 1.5e6 if code == slow_code else 2.5e6
        table[code] = (base, base + width, base + 4e6, base + 4e6 + slope)
    return table


def test_tuning_figures_pick_the_worst_in_both_orders():
    for narrow, slow in ((2, 1), (5, 6)):
        figures = measure.tuning_figures(tuning_table(narrow, slow), 0.1)
        assert abs(figures["overlap_min_mhz"] - 2.0) < 1e-9, figures
        assert abs(figures["kvco_min_mhz_v"] - 15.0) < 1e-9, figures
        assert abs(figures["kvco_max_mhz_v"] - 25.0) < 1e-9, figures
        assert abs(figures["band_low_mhz"] - 380.0) < 1e-9
        assert abs(figures["band_high_mhz"] - 432.0) < 1e-9


def test_tuning_figures_refuse_falling_curves_and_missing_codes():
    table = {code: (400e6 + code, 410e6 + code, 404e6, 406e6) for code in range(8)}
    falling = dict(table)
    falling[3] = (410e6, 400e6, 406e6, 404e6)
    raises(measure.tuning_figures, falling, 0.1)
    missing = dict(table)
    del missing[5]
    raises(measure.tuning_figures, missing, 0.1)


def test_leeson_white_and_flicker():
    white = measure.leeson_dbc(160e3, 403.5e6, 0.4, 280, 23.2e-9, 3.2, 0.0, 358.15)
    assert abs(white - (-111.1)) < 0.2, white
    flicker = measure.leeson_dbc(160e3, 403.5e6, 0.4, 280, 23.2e-9, 3.2, 1e6, 358.15)
    assert abs(flicker - white - 10 * math.log10(1 + 1e6 / 160e3)) < 1e-9
    doubled = measure.leeson_dbc(160e3, 403.5e6, 0.8, 280, 23.2e-9, 3.2, 0.0, 358.15)
    assert abs(white - doubled - 6.02) < 0.01
    raises(measure.leeson_dbc, 160e3, 403.5e6, 0.0, 280, 23.2e-9, 3.2, 0.0, 358.15)
    raises(measure.leeson_dbc, 160e3, 403.5e6, 0.4, -280, 23.2e-9, 3.2, 0.0, 358.15)


def test_fm_term_and_sum():
    term = measure.fm_dbc(160e3, 25e6, 1e-8)
    expected = 10 * math.log10((25e6 * 1e-8) ** 2 / (2 * 160e3 ** 2))
    assert abs(term - expected) < 1e-9
    assert abs(measure.add_dbc(-100.0, -100.0) - (-96.99)) < 0.01
    assert abs(measure.add_dbc(-100.0, -110.0) - measure.add_dbc(-110.0, -100.0)) < 1e-12
    raises(measure.add_dbc)


def test_read_columns_refuses_missing_and_garbled():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        raises(measure.read_columns, folder / "absent.dat")
        garbled = folder / "garbled.dat"
        garbled.write_text("0 1\n1e-12 x\n2e-12 3\n")
        raises(measure.read_columns, garbled)
        short = folder / "short.dat"
        short.write_text("0 1 2\n")
        raises(measure.read_columns, short)
        backwards = folder / "backwards.dat"
        backwards.write_text("0 1\n2e-12 1\n1e-12 1\n")
        raises(measure.read_columns, backwards)
        good = folder / "good.dat"
        good.write_text(" 0.0 1.0 \n 1e-12 2.0 \n 2e-12 3.0 \n")
        assert measure.read_columns(good) == ([0.0, 1e-12, 2e-12], [1.0, 2.0, 3.0])


def ideal_lc(folder, inductance, capacitance, step):
    deck = folder / "lc.sp"
    deck.write_text(f"""ideal LC
l1 a 0 {inductance}
c1 a 0 {capacitance} ic=0.5
.option klu
.option method=trap
.control
tran {step} 100n 0 {step} uic
wrdata {folder / 'lc.dat'} v(a)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=folder, timeout=120)
    assert run.returncode == 0, run.stderr
    return measure.read_columns(folder / "lc.dat")


def test_ideal_lc_under_bench_options():
    """An ideal LC under the benches' integration options reads its own f0:
    plainly at the 12 ps step, with the rule's error taken out at 24 ps."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice not found")
    inductance, capacitance = 23.2e-9, 6.70e-12
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    period = 1 / expected
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        fine = ideal_lc(folder, inductance, capacitance, period / 200)
        coarse = ideal_lc(folder, inductance, capacitance, period / 100)
    found = measure.frequency(*fine)
    assert abs(found / expected - 1) < 2e-4, (found, expected)
    plain = measure.frequency(*coarse)
    assert plain / expected - 1 < -2.5e-4, (plain, expected)
    corrected = measure.trapezoidal_frequency(*coarse)
    assert abs(corrected / expected - 1) < 2e-5, (corrected, expected)
