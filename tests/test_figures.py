"""Tests of the bench figure scripts."""
import math
import pathlib
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "scripts"))
import fsk_figures  # noqa: E402
import iq_figures  # noqa: E402
import measure  # noqa: E402
import phase_noise_figures as pn  # noqa: E402
import tuning_figures  # noqa: E402


SCHEMATIC_ROLES = ({"xmn1", "xmn2", "xmp1", "xmp2"}, {"xmt"})


def raises(function, *args):
    try:
        function(*args)
    except measure.MeasureError:
        return
    raise AssertionError(f"{function.__name__} accepted bad input")


def test_iq_exact_quadrature_reads_zero():
    phases = {"phase_ip": 10.0, "phase_qp": -80.0, "phase_in": -170.0, "phase_qn": 100.0}
    assert iq_figures.phase_error(phases) < 1e-9


def test_iq_swapped_q_reads_180():
    phases = {"phase_ip": 0.0, "phase_qp": 90.0, "phase_in": 180.0, "phase_qn": -90.0}
    assert abs(iq_figures.phase_error(phases) - 180.0) < 1e-9


def test_iq_worst_pair_in_both_orders():
    first = {"phase_ip": 0.0, "phase_qp": -93.0, "phase_in": -181.0, "phase_qn": -270.0}
    assert abs(iq_figures.phase_error(first) - 3.0) < 1e-9
    second = {"phase_ip": 0.0, "phase_qp": -89.0, "phase_in": -182.0, "phase_qn": -270.0}
    assert abs(iq_figures.phase_error(second) - 3.0) < 1e-9


def test_iq_reads_three_blocks_and_refuses_others():
    block = ("frequency = 4.02e+08,0.0\nphase_ip = 1.0\nphase_qp = -89.0\nphase_in = -179.0\n"
             "phase_qn = 91.0\n")
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "iq.txt"
        path.write_text(block * 3)
        assert len(iq_figures.read_blocks(path)) == 3
        path.write_text(block * 2)
        raises(iq_figures.read_blocks, path)
        path.write_text(block.replace("phase_qn = 91.0\n", "") * 3)
        raises(iq_figures.read_blocks, path)
        path.write_text(block.replace("1.0", "garbage") * 3)
        raises(iq_figures.read_blocks, path)
        raises(iq_figures.read_blocks, pathlib.Path(folder) / "absent.txt")


def test_fsk_steps_have_the_lowering_sign():
    states = {0: 403.60e6, 1: 403.51e6, 2: 403.52e6, 3: 403.43e6}
    steps = fsk_figures.deviations(states)
    assert [round(s) for s in steps] == [90000, 80000, 80000, 90000]
    raised = {0: 403.40e6, 1: 403.49e6, 2: 403.48e6, 3: 403.57e6}
    assert max(fsk_figures.deviations(raised)) < 0
    raises(fsk_figures.deviations, {0: 1.0, 1: 2.0, 2: 3.0})


def test_device_totals_skip_sub_sources():
    values = {
        "onoise_spectrum": math.sqrt(5.0),
        "onoise_n.xcore.xmn1.nsg13_lv_nmos": 2.0,
        "onoise_n.xcore.xmn1.nsg13_lv_nmos_idid": 1.9,
        "onoise_n.xcore.xmn1.nsg13_lv_nmos_flicker": 0.5,
        "onoise_r.xcoil.r1": 1.0,
        "onoise_r.xcoil.r1_thermal": 1.0,
    }
    totals = pn.device_totals(values)
    assert set(totals) == {"onoise_n.xcore.xmn1.nsg13_lv_nmos", "onoise_r.xcoil.r1"}
    pairs, tail, tank = pn.split_noise(totals, SCHEMATIC_ROLES)
    assert (pairs, tail, tank) == (4.0, 0.0, 1.0)
    values["onoise_spectrum"] = 3.0
    raises(pn.device_totals, values)


def test_split_noise_sorts_pairs_tail_and_tank():
    totals = {
        "onoise_n.xcore.xmp2.nsg13_lv_pmos": 3.0,
        "onoise_n.xcore.xmt.nsg13_lv_pmos": 7.0,
        "onoise_n.xppf.xr0.nr1": 2.0,
        "onoise_rct": 11.0,
    }
    assert pn.split_noise(totals, SCHEMATIC_ROLES) == (3.0, 7.0, 2.0)
    # the same names with the roles swapped move the powers with them
    assert pn.split_noise(totals, ({"xmt"}, {"xmp2"})) == (7.0, 3.0, 2.0)


def test_core_roles_from_nets_in_both_namings():
    assert pn.core_roles(CASES / "pn_roles_schematic.spice") == SCHEMATIC_ROLES
    pairs, tail = pn.core_roles(CASES / "pn_roles_extracted.spice")
    assert pairs == {"x2", "x6", "x14", "x30"} and tail == {"x8"}


def test_core_roles_fail_on_missing_or_short_netlists():
    raises(pn.core_roles, CASES / "no_such_file.spice")
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "cells.spice"
        path.write_text(".subckt ppf a b\n.ends\n")
        raises(pn.core_roles, path)
        text = (CASES / "pn_roles_extracted.spice").read_text()
        path.write_text(text.replace("X14 TN TP VSS VSS", "X14 TN TNX VSS VSS"))
        raises(pn.core_roles, path)


def test_tail_size_in_both_namings():
    for name in ("pn_roles_schematic.spice", "pn_roles_extracted.spice"):
        width, length = pn.tail_size(CASES / name)
        assert math.isclose(width, 855e-6) and math.isclose(length, 1.5e-6)


def test_tail_size_adds_fingers_and_refuses_mixed_lengths():
    text = (CASES / "pn_roles_extracted.spice").read_text()
    split = "X8 vt TAILG VDD VDD sg13_lv_pmos w=400u l=1.5u ng=18\nX9 vt TAILG VDD VDD sg13_lv_pmos w=455u l=1.5u ng=20"
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "cells.spice"
        path.write_text(text.replace("X8 vt TAILG VDD VDD sg13_lv_pmos w=855u l=1.5u ng=38", split))
        width, length = pn.tail_size(path)
        assert math.isclose(width, 855e-6) and math.isclose(length, 1.5e-6)
        path.write_text(text.replace("X8 vt TAILG VDD VDD sg13_lv_pmos w=855u l=1.5u ng=38", split.replace("w=455u l=1.5u", "w=455u l=1u")))
        raises(pn.tail_size, path)
        path.write_text(text.replace("X8 vt TAILG", "X8 vt TAILX"))
        raises(pn.tail_size, path)


def test_tail_copy_must_match_the_core():
    pn.check_copy((855e-6, 1.5e-6), (855e-6, 1.5e-6))
    raises(pn.check_copy, (427.5e-6, 1.5e-6), (855e-6, 1.5e-6))
    raises(pn.check_copy, (855e-6, 1.5e-6), (855e-6, 0.75e-6))
    raises(pn.check_copy, (1.5e-6, 855e-6), (855e-6, 1.5e-6))


def test_tail_copy_file_refuses_missing_and_garbled():
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "pn_tail_copy.txt"
        raises(pn.read_copy, path)
        path.write_text("width = 0.000855\nlength = 1.5E-06\n")
        assert pn.read_copy(path) == (855e-6, 1.5e-6)
        path.write_text("width = 0.000855\n")
        raises(pn.read_copy, path)


def test_tail_copy_gate_must_sit_on_the_core_gate():
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "pn_402e6_gates.txt"
        path.write_text("copy_gate = 6.5210e-01\ncore_gate = 6.5200e-01\n")
        assert math.isclose(pn.check_gates(path), 1e-4, abs_tol=1e-9)
        path.write_text("copy_gate = 6.5200e-01\ncore_gate = 6.6200e-01\n")
        raises(pn.check_gates, path)
        path.write_text("copy_gate = 6.6200e-01\ncore_gate = 6.5200e-01\n")
        raises(pn.check_gates, path)
        path.write_text("copy_gate = 6.6200e-01\n")
        raises(pn.check_gates, path)


def test_bias_contributors_ranked_with_shares():
    values = {
        "onoise_spectrum": math.sqrt(10.0),
        "onoise_n.xbiascopy.xmp1.nsg13_lv_pmos": math.sqrt(2.0),
        "onoise_n.xbiascopy.xmp1.nsg13_lv_pmos_flicker": 1.0,
        "onoise_n.xbiascopy.xrf.nr1": math.sqrt(4.0),
        "onoise_n.xbiascopy.xmn1.nsg13_lv_nmos": 1.0,
        "onoise_n.xbiascopy.xmn3.nsg13_lv_nmos": math.sqrt(0.5),
        "onoise_n.xtailcopy.nsg13_lv_pmos": math.sqrt(2.5),
    }
    ranked = pn.bias_contributors(values)
    assert [name for name, _ in ranked] == ["xrf", "xmp1", "xmn1"]
    assert all(math.isclose(share, expected) for (_, share), expected in zip(ranked, (0.4, 0.2, 0.1)))
    # the tail copy's own noise is never named, however large
    values["onoise_n.xtailcopy.nsg13_lv_pmos"] = math.sqrt(6.5)
    values["onoise_spectrum"] = math.sqrt(14.0)
    assert "nsg13_lv_pmos" not in [name for name, _ in pn.bias_contributors(values)]
    raises(pn.bias_contributors, {"onoise_spectrum": 1.0, "onoise_n.xtailcopy.nsg13_lv_pmos": 1.0})


def test_push_margin_takes_the_smaller_in_both_orders():
    assert pn.push_margin({402: {"push_margin_db": 7.5}, 405: {"push_margin_db": 4.0}}) == 4.0
    assert pn.push_margin({402: {"push_margin_db": 4.0}, 405: {"push_margin_db": 7.5}}) == 4.0
    assert pn.push_margin({402: {"push_margin_db": -3.0}, 405: {"push_margin_db": 2.0}}) == -3.0
    raises(pn.push_margin, {})


def test_white_of_pairs_reads_only_pair_channel_noise():
    values = {
        "onoise_n.xcore.x2.nsg13_lv_nmos_idid": 3.0,
        "onoise_n.xcore.x2.nsg13_lv_nmos_flicker": 5.0,
        "onoise_n.xcore.x8.nsg13_lv_pmos_idid": 7.0,
    }
    assert pn.white_of_pairs(values, ({"x2"}, {"x8"})) == 9.0


def test_tank_rp_of_a_parallel_rlc():
    resistance, inductance, capacitance, temperature = 300.0, 23.2e-9, 6.7e-12, 300.0
    frequencies = [350e6 + 1e6 * index for index in range(101)]
    noise_rows, impedance_rows = [], []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        admittance = complex(1 / resistance, omega * capacitance - 1 / (omega * inductance))
        impedance = 1 / admittance
        density = math.sqrt(4 * measure.BOLTZMANN * temperature * impedance.real)
        noise_rows.append(f"{frequency:.9e} {density:.9e}")
        impedance_rows.append(f"{frequency:.9e} {impedance.real:.9e} {frequency:.9e} {impedance.imag:.9e}")
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "noise.dat").write_text("\n".join(noise_rows) + "\n")
        (folder / "z.dat").write_text("\n".join(impedance_rows) + "\n")
        for frequency in (380.5e6, 403.5e6, 420.25e6):
            rp, rp_ac = pn.tank_rp(folder / "noise.dat", folder / "z.dat", temperature, frequency)
            assert abs(rp / resistance - 1) < 0.01, rp
            assert abs(rp_ac / resistance - 1) < 0.01, rp_ac
        raises(pn.tank_rp, folder / "noise.dat", folder / "z.dat", temperature, 500e6)
        (folder / "bad.dat").write_text("1 2 3\n")
        raises(pn.read_impedance, folder / "bad.dat")


def test_spice_numbers():
    assert pn.spice_number("22.4n") == 22.4e-9
    assert pn.spice_number("10.8") == 10.8
    assert pn.spice_number("1meg") == 1e6
    raises(pn.spice_number, "n22")


def write_sine(path, frequency, length=60e-9):
    step = 1 / 403.5e6 / 200
    lines = [f"{index * step:.6e} {0.4 * math.sin(2 * math.pi * frequency * index * step):.6e}"
             for index in range(int(length / step))]
    path.write_text("\n".join(lines) + "\n")


def test_pushing_slope_and_sign():
    # 0.1 mA more current lowers the carrier by 2 MHz: -20 MHz/mA
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_sine(folder / "tune_push_0.dat", 403e6)
        write_sine(folder / "tune_push_20n.dat", 401e6)
        (folder / "tune_icore_0.txt").write_text("icore = -1.70e-03\n")
        (folder / "tune_icore_20n.txt").write_text("icore = -1.80e-03\n")
        slope, current = tuning_figures.pushing(folder)
        assert abs(slope / 1e9 + 20) < 0.1, slope
        assert abs(current - 1.7e-3) < 1e-9
        (folder / "tune_icore_20n.txt").write_text("icore = -1.60e-03\n")
        slope, _ = tuning_figures.pushing(folder)
        assert abs(slope / 1e9 - 20) < 0.1, slope


def test_pushing_refuses_missing_and_garbled():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_sine(folder / "tune_push_0.dat", 403e6)
        write_sine(folder / "tune_push_20n.dat", 401e6)
        (folder / "tune_icore_0.txt").write_text("icore = -1.70e-03\n")
        raises(tuning_figures.pushing, folder)
        (folder / "tune_icore_20n.txt").write_text("icore = garbage\n")
        raises(tuning_figures.pushing, folder)
        (folder / "tune_icore_20n.txt").write_text("icore = -1.70e-03\n")
        raises(tuning_figures.pushing, folder)


def test_phase_noise_takes_the_worse_carrier_in_both_orders():
    assert pn.worst({402: {"pn_dbc": -103.0}, 405: {"pn_dbc": -101.5}}) == (405, -101.5)
    assert pn.worst({402: {"pn_dbc": -101.5}, 405: {"pn_dbc": -103.0}}) == (402, -101.5)
    raises(pn.worst, {})


def write_wake(path, tau, length=1.2e-6):
    step = 80e-12
    release = 200e-9
    lines = []
    for index in range(int(length / step)):
        time = index * step
        grown = 0.0 if time < release else 1 - math.exp(-(time - release) / tau)
        lines.append(f"{time:.6e} {0.5 * grown * math.sin(2 * math.pi * 403.5e6 * time):.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_wakeup_takes_the_slower_start_in_both_orders():
    import wakeup_figures
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_wake(folder / "wake_c0.dat", 100e-9)
        write_wake(folder / "wake_c7.dat", 50e-9)
        results, worst = wakeup_figures.slowest(folder)
        assert worst == "c0"
        assert abs(results["c0"][0] - 100e-9 * math.log(10)) < 5e-9, results
        write_wake(folder / "wake_c0.dat", 50e-9)
        write_wake(folder / "wake_c7.dat", 100e-9)
        _, worst = wakeup_figures.slowest(folder)
        assert worst == "c7"
        (folder / "wake_c7.dat").unlink()
        raises(lambda f: wakeup_figures.slowest(f), folder)
