"""Tests of the datasheet plots."""
import math
import pathlib
import shutil
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
CASE = HERE / "cases" / "datasheet_run"
sys.path.insert(0, str(HERE.parent / "tools"))
sys.path.insert(0, str(HERE.parent / "scripts"))
import datasheet_plots as plots  # noqa: E402
import measure  # noqa: E402

WAKE_STEP = 80e-12
WAKE_LENGTH = 1.0e-6
WAKE_CARRIER = 400e6
WAKE_TAU = {"c0": 40e-9, "c7": 25e-9}
WAKE_AMPLITUDE = {"c0": 0.55, "c7": 0.67}


def raises(function, *args):
    try:
        function(*args)
    except plots.PlotError as error:
        print(f"     refused: {error}")
        return
    raise AssertionError(f"{function.__name__} accepted bad input")


def copy_case(folder):
    target = pathlib.Path(folder) / "run"
    shutil.copytree(CASE, target)
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text, (path, old)
    path.write_text(text.replace(old, new, 1))


def write_wakeup(folder, supply=1.2, temperature=0, corner="tt"):
    """A wakeup folder whose envelope settles after tau ln 10."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run at {corner}, {supply} V, {temperature} C\n")
    release = plots.wakeup_figures.RELEASE
    lines = []
    for name in ("c0", "c7"):
        times, values = [], []
        for index in range(int(WAKE_LENGTH / WAKE_STEP)):
            time = index * WAKE_STEP
            grown = 1 - math.exp(-(time - release) / WAKE_TAU[name]) if time > release else 0.0
            times.append(time)
            values.append(WAKE_AMPLITUDE[name] * grown * math.sin(2 * math.pi * WAKE_CARRIER * time))
        (folder / f"wake_{name}.dat").write_text("".join(f" {t:.10e} {v:.10e} \n" for t, v in zip(times, values)))
        reference = [(index * 10e-12, WAKE_AMPLITUDE[name] * math.sin(2 * math.pi * WAKE_CARRIER * index * 10e-12))
                     for index in range(10000)]
        (folder / f"wake_ref_{name}.dat").write_text("".join(f" {t:.10e} {v:.10e} \n" for t, v in reference))
        _, final = plots.wakeup_figures.reference(folder / f"wake_ref_{name}.dat")
        settled = plots.wakeup_figures.settle_against(times, values, release, final)
        lines += [f"settle_{name}_us = {settled * 1e6:.4f}", f"final_amplitude_{name}_v = {final:.4f}"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


# Breakdown algebra

def test_shares_known_answer():
    # excess 4, tail 1.5, corner twice the offset: tank x (1 + 3 + 1.5 + 11) = tank x 16.5
    shares = plots.leeson_shares(-100.0, 4.0, 1.5, 320e3, 160e3)
    expected = {"tank": -112.175, "active": -107.404, "tail_2f0": -110.414, "flicker": -101.761}
    for name, value in expected.items():
        assert abs(shares[name] - value) < 0.005, (name, shares[name], value)
    assert abs(plots.power_sum(shares.values()) + 100.0) < 1e-9


def test_shares_follow_leeson():
    # each share is the Leeson term with only that noise switched on
    offset, f0, amplitude, rp, inductance, temperature = 160e3, 403e6, 0.6, 275.0, 23e-9, 300.0
    excess, excess_tail, corner = 3.2, 2.1, 900e3

    def leeson(excess_total, flicker_corner):
        return measure.leeson_dbc(offset, f0, amplitude, rp, inductance, excess_total, flicker_corner, temperature)

    shares = plots.leeson_shares(leeson(excess + excess_tail, corner), excess, excess_tail, corner, offset)
    tank = leeson(1.0, 0.0)
    assert abs(shares["tank"] - tank) < 1e-9
    assert abs(plots.power_sum([shares["tank"], shares["active"]]) - leeson(excess, 0.0)) < 1e-9
    assert abs(plots.power_sum([shares["tank"], shares["tail_2f0"]]) - leeson(1 + excess_tail, 0.0)) < 1e-9
    white = leeson(excess + excess_tail, 0.0)
    assert abs(shares["flicker"] - (white + 10 * math.log10(corner / offset))) < 1e-9


def test_shares_without_flicker_or_tail():
    shares = plots.leeson_shares(-110.0, 1.0, 0.0, 0.0, 160e3)
    assert shares["tank"] == -110.0
    assert shares["active"] == shares["tail_2f0"] == shares["flicker"] == -math.inf


def test_shares_refuse_bad_input():
    raises(plots.leeson_shares, -100.0, 0.5, 1.0, 1e5, 160e3)
    raises(plots.leeson_shares, -100.0, 2.0, -1.0, 1e5, 160e3)
    raises(plots.leeson_shares, -100.0, 2.0, 1.0, -1e5, 160e3)
    raises(plots.leeson_shares, math.nan, 2.0, 1.0, 1e5, 160e3)
    raises(plots.leeson_shares, -100.0, 2.0, 1.0, 1e5, 0.0)


# Tuning reader

def test_tuning_reads_points_in_vctrl_order():
    supply, curves = plots.read_tuning(CASE / "spec" / "tuning" / "tt", "tt")
    assert supply == 1.2
    expected = [(0.35, 371.87), (0.55, 378.21), (0.65, 380.83), (0.85, 382.62)]
    for (vctrl, frequency), (want_v, want_f) in zip(curves[0], expected):
        assert abs(vctrl - want_v) < 1e-9 and frequency == want_f, curves[0]
    assert sorted(curves) == list(range(8))
    supply, curves = plots.read_tuning(CASE / "spec" / "tuning" / "slow_cold", "slow_cold")
    assert supply == 1.08 and abs(curves[7][-1][0] - 0.79) < 1e-9 and curves[7][-1][1] == 462.77


def test_tuning_refuses_garbled_input():
    cases = [
        ("post.log", "code 3: 394.81 406.26 401.28 403.98 MHz", "code 3: 394.81 406.26 4O1.28 403.98 MHz"),
        ("post.log", "code 5: 412.81 424.86 419.41 422.16 MHz\n", ""),
        ("post.log", "code 0: 371.87 382.62 378.21 380.83 MHz", "code 0: 371.87 382.62 380.83 MHz"),
        ("post.log", "code 2: 386.82 398.03 393.25 395.92 MHz", "code 2: 386.82 393.25 398.03 395.92 MHz"),
        ("post.log", "kvco_max_mhz_v = 28.167", "kvco_max_mhz_v = 26.212"),
        ("run.sp", "1.2 V", "1.08 V"),
        ("run.sp", "* run at tt, 1.2 V, 27 C", "* tuning"),
    ]
    for name, old, new in cases:
        with tempfile.TemporaryDirectory() as scratch:
            folder = copy_case(scratch) / "spec" / "tuning" / "tt"
            edit(folder / name, old, new)
            raises(plots.read_tuning, folder, "tt")
    for name in ("post.log", "run.sp"):
        with tempfile.TemporaryDirectory() as scratch:
            folder = copy_case(scratch) / "spec" / "tuning" / "tt"
            (folder / name).unlink()
            raises(plots.read_tuning, folder, "tt")


# Phase-noise reader

def test_phase_noise_takes_the_worse_carrier():
    estimate = plots.read_phase_noise(CASE / "spec" / "phase_noise" / "fast_hot_temp_0")
    assert (estimate["corner"], estimate["temperature"], estimate["carrier"]) == ("fast_hot", 0, 405)
    assert estimate["total"] == -101.9
    terms = estimate["terms"]
    assert [name for name, _ in plots.TERMS] == list(terms)
    assert terms["push"] == -107.8 and terms["vctrl"] == -119.2

    # -103.5 dBc/Hz over (4.174 + 3.887) x (1 + 1228 / 160)
    assert abs(terms["tank"] + 121.95) < 0.02, terms["tank"]
    assert abs(terms["flicker"] + 104.03) < 0.02, terms["flicker"]
    assert abs(plots.power_sum(terms.values()) + 101.9) < plots.SUM_TOLERANCE_DB

    estimate = plots.read_phase_noise(CASE / "spec" / "phase_noise" / "tt_temp_85")
    assert estimate["carrier"] == 402 and estimate["total"] == -103.1


def test_phase_noise_folders_in_corner_order():
    names = [path.name for path in plots.phase_noise_folders(CASE / "spec")]
    assert names == ["tt_temp_0", "tt_temp_85", "slow_cold_temp_0", "slow_cold_temp_85",
                     "fast_hot_temp_0", "fast_hot_temp_85"], names
    with tempfile.TemporaryDirectory() as scratch:
        run = copy_case(scratch)
        for name in ("slow_cold_temp_0", "slow_cold_temp_85"):
            shutil.rmtree(run / "spec" / "phase_noise" / name)
        raises(plots.phase_noise_folders, run / "spec")


def test_phase_noise_refuses_garbled_input():
    cases = [
        ("post.log", "pn_dbc_405 = -101.9", "pn_dbc_405 = -104.9"),
        ("post.log", "term_push_dbc_405 = -107.8\n", ""),
        ("post.log", "term_push_dbc_405 = -107.8", "term_push_dbc_405 = -104.8"),
        ("post.log", "leeson_dbc_405 = -103.5", "leeson_dbc_405 = -100.5"),
        ("post.log", "excess_tail_2f0_405 = 3.887", "excess_tail_2f0_405 = seven"),
        ("post.log", "worst_carrier_mhz = 405", "worst_carrier_mhz = 403"),
        ("post.log", "pn_dbc_402 = -102.2", "pn_dbc_402 = -101.2"),
        ("post.log", "pn_160k_dbc = -101.9", "pn_160k_dbc = -102.2"),
        ("run.sp", "0 C", "85 C"),
        ("run.sp", "R1 MID TN 10.8\n", ""),
    ]
    for name, old, new in cases:
        with tempfile.TemporaryDirectory() as scratch:
            folder = copy_case(scratch) / "spec" / "phase_noise" / "fast_hot_temp_0"
            edit(folder / name, old, new)
            raises(plots.read_phase_noise, folder)
    with tempfile.TemporaryDirectory() as scratch:
        folder = copy_case(scratch) / "spec" / "phase_noise" / "fast_hot_temp_0"
        (folder / "post.log").unlink()
        raises(plots.read_phase_noise, folder)


# Wake-up reader

def test_wakeup_settles_after_tau_ln10():
    with tempfile.TemporaryDirectory() as scratch:
        folder = write_wakeup(pathlib.Path(scratch) / "tt_temp_0")
        wakeup = plots.read_wakeup(folder)
        assert (wakeup["corner"], wakeup["supply"], wakeup["temperature"]) == ("tt", 1.2, 0)
        for name, start in wakeup["starts"].items():
            expected = WAKE_TAU[name] * math.log(10) * 1e6
            assert abs(start["settle_us"] - expected) < 0.005, (name, start["settle_us"], expected)
            assert abs(start["final_v"] - WAKE_AMPLITUDE[name]) < 0.01


def test_wakeup_refuses_missing_and_mismatched_input():
    with tempfile.TemporaryDirectory() as scratch:
        folder = write_wakeup(pathlib.Path(scratch) / "tt_temp_0")
        edit(folder / "post.log", "settle_c7_us = ", "settle_c7_us = 1")
        raises(plots.read_wakeup, folder)
    with tempfile.TemporaryDirectory() as scratch:
        folder = write_wakeup(pathlib.Path(scratch) / "tt_temp_0")
        (folder / "wake_c7.dat").unlink()
        raises(plots.read_wakeup, folder)
    with tempfile.TemporaryDirectory() as scratch:
        folder = write_wakeup(pathlib.Path(scratch) / "tt_temp_0")
        edit(folder / "wake_c0.dat", " 8.0000000000e-11 ", " 8.0000000000e-1l ")
        raises(plots.read_wakeup, folder)
    with tempfile.TemporaryDirectory() as scratch:
        folder = write_wakeup(pathlib.Path(scratch) / "tt_temp_0", supply=1.32)
        raises(plots.read_wakeup, folder)


# Run folder and plots

def test_netlist_label_from_the_report():
    assert plots.netlist_label(CASE) == "vco_core and ppf extracted, the other blocks from their schematics"
    with tempfile.TemporaryDirectory() as scratch:
        run = copy_case(scratch)
        edit(run / "report.json", '"name": "fariq"', '"name": "vco_core"')
        raises(plots.netlist_label, run)
        (run / "report.json").write_text("{")
        raises(plots.netlist_label, run)


def test_plots_written():
    # needs matplotlib, and fails when it is missing
    with tempfile.TemporaryDirectory() as scratch:
        run = copy_case(scratch)
        write_wakeup(run / "spec" / "wakeup" / "tt_temp_0")
        out = pathlib.Path(scratch) / "images"
        assert plots.main([str(run), "--run", "test case", "--out", str(out)]) == 0
        for name in ("tuning_curves.png", "phase_noise_breakdown.png", "wakeup.png"):
            data = (out / name).read_bytes()
            assert data[:8] == b"\x89PNG\r\n\x1a\n", name
            assert 3e3 < len(data) < plots.SIZE_LIMIT, (name, len(data))


def test_missing_matplotlib_is_reported():
    saved = sys.modules.get("matplotlib")
    sys.modules["matplotlib"] = None
    try:
        raises(plots.pyplot)
    finally:
        if saved is None:
            del sys.modules["matplotlib"]
        else:
            sys.modules["matplotlib"] = saved


def test_no_plot_from_a_broken_run():
    with tempfile.TemporaryDirectory() as scratch:
        run = copy_case(scratch)
        write_wakeup(run / "spec" / "wakeup" / "tt_temp_0")
        edit(run / "spec" / "phase_noise" / "tt_temp_85" / "post.log", "term_vctrl_dbc_402 = ", "term_vctrl_dbc_402 = x")
        out = pathlib.Path(scratch) / "images"
        assert plots.main([str(run), "--run", "test case", "--out", str(out)]) == 1
        assert not out.exists() or not any(out.iterdir())
        assert plots.main([str(run / "spec"), "--run", "test case", "--out", str(out)]) == 1
        assert plots.main([str(run), "--run", " ", "--out", str(out)]) == 1
