"""Tests of the wiring resistance script"""
import importlib.util
import pathlib
import subprocess

HERE = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "wire_resistance.py"
CASES = HERE / "cases"

spec = importlib.util.spec_from_file_location("wire_resistance", SCRIPT)
wire = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire)


def networks():
    resistors, _ = wire.read_netlist(CASES / "wire_networks.spice")
    return resistors


def near(value, expected, tolerance=1e-6):
    print(f"    {value:.6f} ohm, expected {expected:.6f}")
    assert abs(value - expected) <= tolerance, f"read {value}, expected {expected}"


def fails(call, words):
    try:
        call()
    except wire.ResistanceError as error:
        print(f"    refused: {error}")
        assert words in str(error), f"unexpected message: {error}"
        return
    raise AssertionError("accepted")


def run(path):
    result = subprocess.run(["python3", str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
    for line in result.stdout.splitlines():
        print(f"    {line}")
    return result


def test_series():
    near(wire.effective(networks(), ["S"], ["S__n2"], via_factor=1.0), 4.0)
    near(wire.effective(networks(), ["S__n2"], ["S"], via_factor=1.0), 4.0)


def test_parallel():
    near(wire.effective(networks(), ["P"], ["P__n1"], via_factor=1.0), 2.0)


def test_bridge():
    # Unbalanced bridge: R1..R4 on the arms, R5 across the middle
    r1, r2, r3, r4, r5 = 1, 2, 3, 4, 5
    expected = (r1 * r2 * (r3 + r4) + r3 * r4 * (r1 + r2) + r5 * (r1 + r3) * (r2 + r4)) / (
        (r1 + r2) * (r3 + r4) + r5 * (r1 + r2 + r3 + r4))
    near(wire.effective(networks(), ["B"], ["B__e"], via_factor=1.0), expected)
    near(wire.effective(networks(), ["B__e"], ["B"], via_factor=1.0), expected)


def test_joined_terminals():
    near(wire.effective(networks(), ["J__t0"], ["J__t2"], via_factor=1.0), 3.0)
    near(wire.effective(networks(), ["J__t0", "J__t1"], ["J__t2"], via_factor=1.0), 2.0)
    near(wire.effective(networks(), ["J__t2"], ["J__t1", "J__t0"], via_factor=1.0), 2.0)


def test_via_doubling():
    near(wire.effective(networks(), ["V"], ["V__n4"], via_factor=1.0), 0.38 + 9 + 2.25 + 0.42)
    near(wire.effective(networks(), ["V"], ["V__n4"]), 0.38 + 18 + 4.5 + 0.42)
    assert wire.is_cut(9.0) and wire.is_cut(2.25) and wire.is_cut(8.5) and wire.is_cut(0.22)
    assert not wire.is_cut(0.38) and not wire.is_cut(0.42) and not wire.is_cut(5.113)


def test_missing_node():
    fails(lambda: wire.effective(networks(), ["S"], ["S__n7"]), "no resistor")
    fails(lambda: wire.effective(networks(), ["S"], ["X__n1"]), "not connected")
    fails(lambda: wire.effective(networks(), ["S"], []), "empty")


def test_missing_device():
    result = run(CASES / "wire_core_no_tail.spice")
    assert result.returncode == 1 and result.stdout.strip().endswith("FAIL")
    assert "error:" in result.stdout


def test_garbled_line():
    fails(lambda: wire.read_netlist(CASES / "wire_garbled.spice"), "not a number")
    result = run(CASES / "wire_garbled.spice")
    assert result.returncode == 1 and result.stdout.strip().endswith("FAIL")


def test_missing_file():
    result = run(CASES / "no_such_extraction.spice")
    assert result.returncode == 1 and "missing file" in result.stdout


def test_pending_rows():
    listed = wire.read_pending(CASES / "wire_pending.txt")
    print(f"    listed: {sorted(listed)}")
    assert listed == {"wire_resistance:bank_2P_capacitor_to_switch"}
    fails(lambda: wire.read_pending(CASES / "no_such_pending"), "missing file")


def test_pending_verdicts():
    listed = {wire.pending_key("bank 2P capacitor to switch")}
    # over and listed passes, over and unlisted fails, on either side of the limit
    assert wire.judge("bank 2P capacitor to switch", 3.67, 0.99, listed) == (
        "OVER, pending as wire_resistance:bank_2P_capacitor_to_switch", False)
    assert wire.judge("bank 2N capacitor to switch", 3.67, 0.99, listed) == ("OVER", True)
    assert wire.judge("bank 2N capacitor to switch", 0.99, 3.67, listed) == ("ok", False)
    # a listed path that meets its limit fails until its row goes
    verdict, failed = wire.judge("bank 2P capacitor to switch", 0.5, 0.99, listed)
    print(f"    {verdict}")
    assert failed and "still pending" in verdict
    # the limit itself is met
    assert wire.judge("VDD pin to tail sources", 1.0, 1.0, set()) == ("ok", False)
    assert wire.judge("VDD pin to tail sources", 1.001, 1.0, set()) == ("OVER", True)
