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

sys.path.insert(0, str(HERE.parent / "benches"))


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


def test_bias_kvco_slope_and_sign():
    # 50 mV more on VB lowers the carrier by 1.5 MHz: -30 MHz/V
    assert abs(pn.bias_kvco(403e6, 401.5e6, 0.80, 0.85) / 1e6 + 30) < 1e-6
    assert abs(pn.bias_kvco(403e6, 404.5e6, 0.85, 0.80) / 1e6 + 30) < 1e-6
    assert abs(pn.bias_kvco(403e6, 404.5e6, 0.80, 0.85) / 1e6 - 30) < 1e-6
    raises(pn.bias_kvco, 403e6, 401.5e6, 0.80, 0.805)
    raises(pn.bias_kvco, 403e6, 401.5e6, 0.80, math.nan)


def test_vb_term_from_the_bench_files():
    # 10 nV/rtHz at -30 MHz/V and 160 kHz: 20 log(0.3 / 160e3 / sqrt 2) = -117.5 dBc/Hz
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_sine(folder / "pn_vbpull.dat", 401.5e6)
        (folder / "pn_vb_centre.txt").write_text("vb = 8.000e-01\n")
        (folder / "pn_vb_pull.txt").write_text("vb = 8.500e-01\n")
        pulled = measure.frequency(*measure.read_columns(folder / "pn_vbpull.dat"))
        kvco = pn.bias_kvco(403e6, pulled, pn.one_value(folder / "pn_vb_centre.txt", "vb"),
                            pn.one_value(folder / "pn_vb_pull.txt", "vb"))
        assert abs(kvco / 1e6 + 30) < 0.3, kvco
        term = measure.fm_dbc(pn.OFFSET, kvco, 10e-9)
        assert abs(term + 117.55) < 0.1, term
        (folder / "pn_vb_pull.txt").write_text("vb = garbage\n")
        raises(pn.one_value, folder / "pn_vb_pull.txt", "vb")
        (folder / "pn_vb_pull.txt").write_text("vbias = 8.500e-01\n")
        raises(pn.one_value, folder / "pn_vb_pull.txt", "vb")
        raises(pn.one_value, folder / "absent.txt", "vb")


def test_phase_noise_takes_the_worse_carrier_in_both_orders():
    assert pn.worst({402: {"pn_dbc": -103.0}, 405: {"pn_dbc": -101.5}}) == (405, -101.5)
    assert pn.worst({402: {"pn_dbc": -101.5}, 405: {"pn_dbc": -103.0}}) == (402, -101.5)
    raises(pn.worst, {})


def write_wake(path, tau, frequency=403.5e6, length=2.61e-6, fine_from=2.48e-6, release=30e-9):
    lines = []
    time = 0.0
    while time < length:
        grown = 0.0 if time < release else 1 - math.exp(-(time - release) / tau)
        lines.append(f"{time:.9e} {0.5 * grown * math.sin(2 * math.pi * frequency * time):.6e}")
        time += 12e-12 if time >= fine_from else 80e-12
    path.write_text("\n".join(lines) + "\n")


def write_reference(path, frequency):
    write_wake(path, 1e-9, frequency, length=100e-9, fine_from=0.0, release=0.0)


WAKE_CASES = ("c0_mid", "c0", "c7_mid", "c7")


def write_wake_cases(folder, taus, offsets, tails):
    for index, name in enumerate(WAKE_CASES):
        write_reference(folder / f"wake_ref_{name}.dat", 400e6 + index * 1e6)
        write_wake(folder / f"wake_{name}.dat", taus[index], 400e6 + index * 1e6 + offsets[index])
        (folder / f"wake_tail_ref_{name}.txt").write_text("tail_ref = 5.5e-01\n")
        (folder / f"wake_tail_open_{name}.txt").write_text(f"tail_open = {0.55 + tails[index]:.6e}\n")


def test_wakeup_reads_each_case_and_the_worst_in_both_orders():
    import wakeup_figures
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        print("wakeup: code 0 at VL slowest, code 7 at VDD/2 furthest off")
        write_wake_cases(folder, (50e-9, 100e-9, 50e-9, 50e-9), (0.0, 0.1e6, -0.4e6, 0.0), (0.0, 2e-3, -5e-3, 0.0))
        results = wakeup_figures.wake(folder)
        assert abs(results["c7_mid"]["error"] - 0.4e6) < 0.02e6, results
        assert results["c0_mid"]["error"] < 0.02e6, results
        assert abs(results["c0"]["settle"] - 100e-9 * math.log(10)) < 5e-9, results
        assert abs(results["c7_mid"]["tail_error"] + 5e-3) < 1e-9
        assert abs(results["c0"]["final"] - 0.5) < 0.01
        assert max(results, key=lambda name: results[name]["error"]) == "c7_mid"
        print("wakeup: code 7 at VH slowest, code 0 at VDD/2 furthest off")
        write_wake_cases(folder, (50e-9, 50e-9, 50e-9, 100e-9), (0.6e6, 0.1e6, -0.2e6, 0.0), (0.0, 0.0, 0.0, 0.0))
        results = wakeup_figures.wake(folder)
        assert abs(results["c0_mid"]["error"] - 0.6e6) < 0.02e6, results
        assert max(wakeup_figures.STARTS, key=lambda name: results[name]["settle"]) == "c7"


def test_wakeup_refuses_a_coarse_read_window_and_missing_files():
    import wakeup_figures
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_wake_cases(folder, (50e-9,) * 4, (0.0,) * 4, (0.0,) * 4)
        print("wakeup: read window on an 80 ps step")
        write_wake(folder / "wake_c7_mid.dat", 50e-9, 402e6, fine_from=3e-6)
        raises(wakeup_figures.wake, folder)
        write_wake(folder / "wake_c7_mid.dat", 50e-9, 402e6)
        print("wakeup: garbled tail-gate value")
        (folder / "wake_tail_open_c0.txt").write_text("tail_open = garbage\n")
        raises(wakeup_figures.wake, folder)
        (folder / "wake_tail_open_c0.txt").unlink()
        raises(wakeup_figures.wake, folder)


def test_wakeup_step_takes_the_worse_step_in_both_orders():
    import wakeup_figures
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_reference(folder / "wake_ref_4.dat", 410e6)
        write_reference(folder / "wake_ref_3.dat", 402e6)
        for first, second in ((0.3e6, -0.1e6), (0.1e6, -0.5e6)):
            print(f"wakeup_step: steps {first / 1e6} and {second / 1e6} MHz off")
            write_wake(folder / "wake_step_34.dat", 20e-9, 410e6 + first, length=1.42e-6, fine_from=1.29e-6)
            write_wake(folder / "wake_step_43.dat", 20e-9, 402e6 + second, length=1.42e-6, fine_from=1.29e-6)
            results = wakeup_figures.steps(folder)
            assert abs(results["step_34"] - abs(first)) < 0.02e6, results
            assert abs(results["step_43"] - abs(second)) < 0.02e6, results
            expected = "step_34" if abs(first) > abs(second) else "step_43"
            assert wakeup_figures.worst(results)[0] == expected
        (folder / "wake_ref_3.dat").unlink()
        raises(wakeup_figures.steps, folder)


def loop_rows(gain, poles):
    rows = []
    frequency = 100.0
    while frequency < 1e9:
        response = -gain
        for pole in poles:
            response /= complex(1.0, frequency / pole)
        rows.append((frequency, abs(response), math.degrees(math.atan2(response.imag, response.real)) % 360.0))
        frequency *= 10 ** 0.025
    return rows


def test_vb_loop_phase_margin_of_a_two_pole_loop():
    import vb_loop
    print("vb_loop: two poles, the second at the unity-gain frequency")
    rows = loop_rows(1000.0, (1e3, 1e6))
    crossing, margin = vb_loop.phase_margin(rows)
    assert abs(crossing / 0.786e6 - 1.0) < 0.02, crossing
    assert abs(margin - 51.8) < 1.0, margin
    print("vb_loop: second pole ten times higher")
    _, margin = vb_loop.phase_margin(loop_rows(1000.0, (1e3, 1e7)))
    assert abs(margin - 84.3) < 1.0, margin
    print("vb_loop: a loop that does not invert, and a gain below 1")
    raises(vb_loop.phase_margin, [(f, g, (p + 180.0) % 360.0) for f, g, p in rows])
    raises(vb_loop.phase_margin, loop_rows(0.5, (1e3,)))
