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


def edge_points(frequencies, temperature=0.0):
    points = []
    for code, (low, high) in enumerate(frequencies):
        for knot, frequency in ((0, low), (len(model.KNOTS) - 1, high)):
            point = model.Point(model.knot_name(code, knot, temperature), code, temperature, model.KNOTS[knot])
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


def checked_point(name, frequency, code=3, temperature=0.0, position=0.5, fsk=0):
    point = model.Point(name, code, temperature, position, fsk)
    point.frequency = frequency
    return point


def test_worst_error_picks_the_largest_either_sign_in_both_orders():
    low = checked_point("low", 400.0e6)
    high = checked_point("high", 410.0e6)
    # 0.3 MHz above at the first point, 1.2 MHz below at the second
    error, point = model.worst_error([low, high], [400.3e6, 408.8e6])
    assert abs(error - 1.2) < 1e-9 and point is high
    error, point = model.worst_error([high, low], [408.8e6, 400.3e6])
    assert abs(error - 1.2) < 1e-9 and point is high
    # the same with the signs exchanged
    error, point = model.worst_error([low, high], [398.8e6, 410.3e6])
    assert abs(error - 1.2) < 1e-9 and point is low
    error, point = model.worst_error([low], [400.0e6 + 0.7e6])
    assert abs(error - 0.7) < 1e-9


def test_worst_error_refuses_missing_frequencies():
    points = [checked_point("a", 400e6), checked_point("b", 401e6)]
    raises(model.worst_error, points, [400e6])
    raises(model.worst_error, [], [])


def test_points_file_gives_window_voltage_and_fsk():
    points = [checked_point("a", 0.0, code=7, temperature=85.0, position=1.0),
              checked_point("b", 0.0, code=3, temperature=0.0, position=1 / 3, fsk=3)]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "points.txt"
        model.write_points(path, points, 1.2)
        lines = path.read_text().splitlines()
    assert lines == ["7 85 0.900000 0", "3 0 0.500000 3"]


class FinishedRun:
    def __init__(self, returncode):
        self.returncode = returncode

    def wait(self):
        return self.returncode


def test_defaults_reader():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "defaults.log").write_text(
            "point 0 frequency_hz = 402000000.000\npoint 1 frequency_hz = 440500000.000\n"
            "channels_missed = 3\n")
        assert model.finish_defaults(folder, FinishedRun(0), 2) == [402e6, 440.5e6]


def test_defaults_reader_refuses_a_failed_or_short_run():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "defaults.log").write_text("point 0 frequency_hz = 402000000.000\nchannels_missed = 0\n")
        raises(model.finish_defaults, folder, FinishedRun(1), 1)
        raises(model.finish_defaults, folder, FinishedRun(0), 2)
        (folder / "defaults.log").write_text("point 0 frequency_hz = fast\nchannels_missed = 0\n")
        raises(model.finish_defaults, folder, FinishedRun(0), 1)
        (folder / "defaults.log").unlink()
        try:
            model.finish_defaults(folder, FinishedRun(0), 1)
        except (model.BenchError, OSError):
            pass
        else:
            raise AssertionError("finish_defaults accepted a missing log")


def test_default_checks_at_the_corner_temperature():
    points = model.default_checks(27.0, 1.2)
    assert len({p.name for p in points}) == len(points) == 6
    assert {p.code for p in points} == {0, 3, 7}
    assert all(p.temperature == 27.0 and p.fsk == 0 for p in points)
    volts = sorted({round(model.window_vctrl(1.2, p.position), 9) for p in points})
    assert volts == [0.35, 0.85]
    volts = sorted({round(model.window_vctrl(1.08, p.position), 9) for p in model.default_checks(0.0, 1.08)})
    assert volts == [0.29, 0.79]


def test_plan_holds_every_knot_and_checks_at_the_corner_temperature():
    points = model.plan(27.0)
    names = [p.name for p in points]
    assert len(set(names)) == len(names) == 3 * (8 * 5 + 1) + 3 + 3
    for temperature in (0.0, 42.5, 85.0):
        knots = [p for p in points if p.name.startswith("knot_") and p.temperature == temperature]
        assert sorted((p.code, p.position) for p in knots) == \
            sorted((code, x) for code in range(8) for x in model.KNOTS)
    corner = [p for p in points if p.name.startswith("check_") and p.temperature == 27.0]
    assert sorted(p.code for p in corner) == [0, 3, 7]
    assert all(p.position == 0.5 for p in corner)
    # no check sits on a knot of its own code and temperature
    knots = {(p.code, p.temperature, p.position) for p in points if p.name.startswith("knot_")}
    assert all((p.code, p.temperature, p.position) not in knots for p in points if p.name.startswith("check_"))


def fitted_points(tank, fsk_step):
    """Points of a plan whose frequencies follow known tank capacitances."""
    points = model.plan(27.0)
    for point in points:
        if point.name.startswith("knot_") or point.name.startswith("fsk_"):
            value = tank(point.code, point.position, point.temperature) + 2 * fsk_step * (point.fsk == 3)
            point.frequency = 1.0 / (2 * math.pi * math.sqrt(model.L_TANK * value))
    return points


def test_fit_returns_the_capacitances_at_the_knots():
    def tank(code, x, temperature):
        return 7.8e-12 - 0.3e-12 * code - 0.45e-12 * x + 0.005e-12 * temperature
    rows = model.fit(fitted_points(tank, 2.9e-15), (180e-9, 9e-9, 0.5))
    table = {(name, code, knot, column): value for name, code, knot, column, value in rows}
    assert len(table) == len(rows) == 3 * 8 * 5 + 3 + 3
    for column, temperature in enumerate(model.TEMPERATURES):
        for code in range(8):
            for knot, x in enumerate(model.KNOTS):
                found = table[("c_tank", code, knot, column)]
                assert abs(found - tank(code, x, temperature)) < 1e-20, (code, knot, column)
        assert abs(table[("c_fsk", 0, 0, column)] - 2.9e-15) < 1e-20
    assert abs(table[("wake_delay_ns", 0, 0, 0)] - 180.0) < 1e-9
    assert abs(table[("growth_ns", 0, 0, 0)] - 9.0) < 1e-9
