"""Tests of the model bench's fit and readers."""
import math
import pathlib
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import model  # noqa: E402


def raises(function, *args):
    try:
        function(*args)
    except (model.BenchError, model.measure.MeasureError):
        return
    raise AssertionError(f"{function.__name__} accepted bad input")


def test_capacitance_of_the_tank_budget():
    # 23.2 nH resonates with 6.70 pF at 403.5 MHz
    assert abs(model.capacitance(403.5e6) - 6.706e-12) < 0.005e-12
    assert abs(model.capacitance(2 * 403.5e6) * 4 - model.capacitance(403.5e6)) < 1e-18


def test_window_positions():
    assert abs(model.window_vctrl(1.2, 0.0) - 0.3) < 1e-12
    assert abs(model.window_vctrl(1.2, 1.0) - 0.9) < 1e-12
    assert abs(model.window_vctrl(1.08, 0.5) - 0.54) < 1e-12


def test_shape_ends():
    for centre, width in ((0.3, 0.3), (0.7, 0.2), (-0.2, 1.5)):
        assert abs(model.shape(0.0, centre, width)) < 1e-12
        assert abs(model.shape(1.0, centre, width) - 1.0) < 1e-12


def test_shape_fit_recovers_known_edges():
    for centre, width in ((0.3, 0.3), (0.6, 0.2), (0.45, 1.0)):
        s1 = model.shape(1 / 3, centre, width)
        s2 = model.shape(2 / 3, centre, width)
        found_centre, found_width = model.fit_shape(s1, s2)
        assert abs(found_centre - centre) < 1e-3, (found_centre, centre)
        assert abs(found_width - width) < 1e-3, (found_width, width)


def test_shape_fit_refuses_falling_or_outside_shares():
    raises(model.fit_shape, 0.9, 0.5)
    raises(model.fit_shape, -0.1, 0.5)
    raises(model.fit_shape, 0.5, 1.2)


def edge_points(frequencies, temperature=0.0):
    points = []
    for code, (low, high) in enumerate(frequencies):
        for position, frequency in ((0.0, low), (1.0, high)):
            point = model.Point(f"edge_c{code}_x{position:.0f}_t{temperature:.0f}", code, temperature, position)
            point.frequency = frequency
            points.append(point)
    return points


def test_cluster_order_accepts_rising_codes():
    rising = [(370e6 + 8e6 * code, 382e6 + 8e6 * code) for code in range(8)]
    model.check_order(edge_points(rising), 0.0)


def test_cluster_order_catches_exchanged_bits():
    rising = [(370e6 + 8e6 * code, 382e6 + 8e6 * code) for code in range(8)]
    exchanged = [rising[code] for code in (0, 1, 4, 5, 2, 3, 6, 7)]
    raises(model.check_order, edge_points(exchanged), 0.0)
    swapped_top = rising[:6] + [rising[7], rising[6]]
    raises(model.check_order, edge_points(swapped_top), 0.0)


def test_loop_reader():
    text = ("point 0 frequency_hz = 390764478.074\n"
            "point 1 frequency_hz = 399022728.342\n"
            "channel 0 at 402.1 MHz, 0 C, wake-up 1: code 3, landed\n"
            "channels_missed = 2\n")
    frequencies, missed = model.read_loop(text, 2)
    assert frequencies == [390764478.074, 399022728.342]
    assert missed == 2


def test_loop_reader_refuses_missing_lines():
    raises(model.read_loop, "point 0 frequency_hz = 1.0\nchannels_missed = 0\n", 2)
    raises(model.read_loop, "point 0 frequency_hz = 1.0\npoint 1 frequency_hz = 2.0\n", 2)


def test_loop_reader_refuses_garbled_numbers():
    raises(model.read_loop, "point 0 frequency_hz = abc\nchannels_missed = 0\n", 1)
    raises(model.read_loop, "point 0 frequency_hz = 1.0\nchannels_missed = many\n", 1)


def write_envelope(path, delay, growth, final, release, length=600e-9):
    """A 400 MHz carrier under a van der Pol envelope, 10% at release + delay."""
    frequency = 400e6
    step = 1 / frequency / 50
    lines = []
    for index in range(int(length / step)):
        time = index * step
        since = time - release
        if since < 0:
            amplitude = 0.0
        else:
            amplitude = final / math.sqrt(1 + 99 * math.exp(-2 * (since - delay) / growth))
        lines.append(f"{time:.6e} {amplitude * math.sin(2 * math.pi * frequency * time):.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_wake_parameters_of_known_envelope():
    release = model.WAKE_RELEASE_NS * 1e-9
    for delay, growth in ((150e-9, 10e-9), (80e-9, 25e-9)):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            write_envelope(folder / "wake.dat", delay, growth, 0.55, release)
            found_delay, found_growth, found_final = model.wake_parameters(folder)
        # one carrier cycle of reading resolution on each time
        assert abs(found_delay - delay) < 3e-9, (found_delay, delay)
        assert abs(found_growth - growth) < 0.15 * growth, (found_growth, growth)
        assert abs(found_final - 0.55) < 0.01


def test_wake_parameters_refuse_missing_or_flat_records():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        raises(model.wake_parameters, folder)
        (folder / "wake.dat").write_text("0 0\n1e-9 0\n2e-9 0\n3e-9 0\n")
        raises(model.wake_parameters, folder)
        (folder / "wake.dat").write_text("0 0\n1e-9 x\n")
        raises(model.wake_parameters, folder)
