"""Tests of the model's cluster curves and of its built-in parameter writer."""
import math
import pathlib
import shutil
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_defaults  # noqa: E402

L_TANK = 23.2e-9
KNOTS = (0.0, 1 / 6, 7 / 12, 5 / 6, 1.0)
TEMPERATURES = (0.0, 42.5, 85.0)


def straight_tank(code, x, temperature):
    """Straight in x and a parabola in temperature, which the model must reproduce."""
    return 7.8e-12 - 0.29e-12 * code - 0.42e-12 * x + 4e-15 * temperature - 2e-17 * temperature ** 2


def parameter_text(tank, fsk=(2.7e-15, 2.9e-15, 3.3e-15)):
    lines = [f"c_tank {code} {k} {column} {tank(code, x, t):.12e}"
             for code in range(8) for k, x in enumerate(KNOTS) for column, t in enumerate(TEMPERATURES)]
    lines += [f"c_fsk 0 0 {column} {value:.6e}" for column, value in enumerate(fsk)]
    lines += ["wake_delay_ns 0 0 0 180", "growth_ns 0 0 0 9", "final_amplitude 0 0 0 0.5"]
    return "\n".join(lines) + "\n"


def frequency(capacitance):
    return 1.0 / (2 * math.pi * math.sqrt(L_TANK * capacitance))


def run_points(folder, model_source, points, params=None):
    """Model frequencies at (code, temperature, x, fsk) points, supply 1.2 V."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} not found")
    subprocess.run(["iverilog", "-g2012", "-o", "points.vvp", str(ROOT / "rtl" / "cal_fsm.sv"),
                    str(model_source), str(HERE / "cases" / "model_points_tb.sv")], cwd=folder, check=True)
    (folder / "points.txt").write_text("".join(
        f"{code} {t} {model.window_vctrl(1.2, x):.9f} {fsk}\n" for code, t, x, fsk in points))
    command = ["vvp", "-n", "points.vvp", "+points=points.txt"]
    if params is not None:
        (folder / "params.txt").write_text(params)
        command.append("+fariq_params=params.txt")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=True)
    frequencies, _ = model.read_loop(result.stdout + "channels_missed = 0\n", len(points))
    return frequencies


def test_straight_curve_and_parabola_in_temperature_are_reproduced():
    points = [(5, 27.0, 0.5, 0), (2, 60.0, 0.1, 0), (0, 0.0, 0.9, 0), (7, 85.0, 1 / 6, 0),
              (3, 42.5, 0.3, 3), (6, 10.0, 0.7, 1), (1, 70.0, 1.25, 0), (4, 20.0, -0.4, 0)]
    fsk = (2.7e-15, 2.9e-15, 3.3e-15)
    with tempfile.TemporaryDirectory() as folder:
        found = run_points(pathlib.Path(folder), ROOT / "model" / "fariq.sv", points,
                           parameter_text(straight_tank, fsk))
    for (code, t, x, bits), value in zip(points, found):
        # FSK capacitance through the same parabola
        step = sum(f * (t - a) * (t - b) / ((ta - a) * (ta - b))
                   for f, ta, (a, b) in zip(fsk, TEMPERATURES, ((42.5, 85.0), (0.0, 85.0), (0.0, 42.5))))
        expected = frequency(straight_tank(code, x, t) + bin(bits).count("1") * step)
        assert abs(value - expected) < 2e3, (code, t, x, bits, value, expected)


def saturating_tank(code, x, temperature):
    """A varactor edge that flattens towards VH, as the core's does."""
    return 7.8e-12 - 0.29e-12 * code - 0.45e-12 * math.tanh(2.5 * x) / math.tanh(2.5) - 3e-15 * temperature


def test_curve_passes_the_knots_and_rises_between_them():
    knots = [(code, t, x, 0) for code in (0, 7) for t in TEMPERATURES for x in KNOTS]
    between = [(3, 42.5, k / 40, 0) for k in range(41)]
    with tempfile.TemporaryDirectory() as folder:
        found = run_points(pathlib.Path(folder), ROOT / "model" / "fariq.sv", knots + between,
                           parameter_text(saturating_tank))
    for (code, t, x, _), value in zip(knots, found):
        assert abs(value - frequency(saturating_tank(code, x, t))) < 2e3, (code, t, x)
    curve = found[len(knots):]
    assert all(b > a for a, b in zip(curve, curve[1:])), "frequency does not rise with VCTRL"
    # a straight line between knots would miss the curve by far more
    middle = (3, 42.5, 0.375, 0)
    chord = frequency((saturating_tank(3, 1 / 6, 42.5) + saturating_tank(3, 7 / 12, 42.5)) / 2)
    exact = frequency(saturating_tank(*middle[:3]))
    assert abs(curve[15] - exact) < abs(chord - exact) / 3, (curve[15], exact, chord)


def test_written_defaults_equal_the_file_they_came_from():
    points = [(code, t, x, fsk) for code, t, x, fsk in
              ((0, 0.0, 0.25, 0), (3, 27.0, 0.5, 0), (7, 85.0, 0.75, 0), (5, 42.5, 0.1, 3))]
    params = parameter_text(saturating_tank)
    tank, fsk, scalars = model_defaults.read_parameters(params)
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        copy = folder / "fariq.sv"
        copy.write_text(model_defaults.rewrite((ROOT / "model" / "fariq.sv").read_text(),
                                               model_defaults.block(tank, fsk, scalars, "a test file")))
        built_in = run_points(folder, copy, points)
        loaded = run_points(folder, ROOT / "model" / "fariq.sv", points, params)
    for a, b in zip(built_in, loaded):
        assert abs(a - b) < 5e3, (a, b)


def refuses(text):
    try:
        model_defaults.read_parameters(text)
    except model_defaults.DefaultsError:
        return
    raise AssertionError("read_parameters accepted a bad file")


def test_defaults_writer_refuses_missing_garbled_or_unknown_lines():
    good = parameter_text(straight_tank)
    model_defaults.read_parameters(good)
    lines = good.splitlines()
    refuses("\n".join(lines[1:]))
    refuses("\n".join(lines[:-1]))
    refuses(good.replace("c_fsk 0 0 1", "c_fsk 0 0 x", 1))
    refuses(good + "c_width 0 0 0 1.0\n")
    refuses(good.replace("growth_ns 0 0 0 9", "growth_ns 0 0 0"))
    refuses(good + good.splitlines()[0] + " extra\n")


def test_defaults_writer_needs_one_pair_of_markers():
    block = ["x"]
    for text in ("no markers\n", f"{model_defaults.BEGIN}\n", f"{model_defaults.END}\n{model_defaults.BEGIN}\n",
                 f"{model_defaults.BEGIN}\n{model_defaults.END}\n{model_defaults.BEGIN}\n{model_defaults.END}\n"):
        try:
            model_defaults.rewrite(text, block)
        except model_defaults.DefaultsError:
            continue
        raise AssertionError(f"rewrite accepted {text!r}")
    assert model_defaults.rewrite(f"a\n{model_defaults.BEGIN}\nold\n{model_defaults.END}\nb\n", block) == "a\nx\nb\n"
