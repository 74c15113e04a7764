"""Tests of the device stress figures."""
import math
import pathlib
import struct
import sys
import tempfile

import numpy

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "scripts"))
import measure  # noqa: E402
import stress_figures as stress  # noqa: E402

PORTS = ["vdd", "vss", "tp", "tn"]
TOP = ["vdd", "0", "tp", "tn"]


def raises(function, *args):
    try:
        function(*args)
    except measure.MeasureError:
        return
    raise AssertionError(f"{function.__name__} accepted bad input")


def write_raw(path, vectors, points=None, flags="real", cut=0):
    """A binary raw file as ngspice writes it."""
    names = list(vectors)
    length = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or length}", "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    body = b"".join(struct.pack("<" + "d" * len(names), *(vectors[name][row] for name in names))
                    for row in range(length))
    pathlib.Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut])


def sine_case(offset, amplitude):
    """Vectors of a swinging node xcore.s next to the rails."""
    times = numpy.linspace(0, 10e-9, 401)
    swing = offset + amplitude * numpy.sin(2 * math.pi * 400e6 * times)
    return {"time": times, "v(vdd)": numpy.full_like(times, 1.2), "v(tp)": 0.4 + 0 * times,
            "v(tn)": 0.4 + 0 * times, "v(xcore.s)": swing}


def test_raw_round_trip():
    print("stress: raw file round trip")
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "case.raw"
        write_raw(path, sine_case(0.6, 0.5))
        vectors = stress.read_raw(path)
    assert set(vectors) == {"time", "v(vdd)", "v(tp)", "v(tn)", "v(xcore.s)"}
    assert abs(vectors["v(xcore.s)"].max() - 1.1) < 1e-6


def test_raw_truncated_or_garbled_fails():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_raw(folder / "short.raw", sine_case(0.6, 0.5), cut=8)
        raises(stress.read_raw, folder / "short.raw")
        write_raw(folder / "complex.raw", sine_case(0.6, 0.5), flags="complex")
        raises(stress.read_raw, folder / "complex.raw")
        (folder / "text.raw").write_text("Title: x\nNo. Variables: 2\n")
        raises(stress.read_raw, folder / "text.raw")
        raises(stress.read_raw, folder / "missing.raw")


def test_switch_on_swinging_node_reads_gate_to_node():
    # A switch with its gate at VDD (1.2 V), body at ground and its drain
    # swinging 0.6 +- 0.5 V sees 1.2 - 0.1 = 1.1 V from gate to drain, and
    # 1.2 V from gate to body, which is the largest.
    devices = [("xm1", "sg13_lv_nmos", ["s", "vdd", "vss", "vss"])]
    (volts, name, pair, _, _), = stress.case_stress(sine_case(0.6, 0.5), PORTS, devices, TOP)
    assert name == "xm1" and pair == "g-s" and abs(volts - 1.2) < 1e-3


def test_node_riding_above_the_rail_is_seen():
    # A drain at 0.9 +- 0.6 V against a gate at ground reaches 1.5 V, the
    # stress that parking removes.
    devices = [("xm1", "sg13_lv_nmos", ["s", "vss", "vss", "vss"])]
    (volts, _, pair, _, _), = stress.case_stress(sine_case(0.9, 0.6), PORTS, devices, TOP)
    assert pair == "d-g" and abs(volts - 1.5) < 2e-3


def test_worst_device_in_both_orders():
    low = [(0.9, "xa", "d-g", "m", []), (1.1, "xb", "g-s", "m", [])]
    high = [(1.4, "xc", "d-b", "m", [])]
    for cases in ({"one": low, "two": high}, {"two": high, "one": low}):
        case, entry = stress.worst_of(cases)
        assert case == "two" and entry[1] == "xc" and entry[0] == 1.4
    raises(stress.worst_of, {})


def test_missing_vector_fails():
    devices = [("xm1", "sg13_lv_nmos", ["nowhere", "vdd", "vss", "vss"])]
    raises(stress.case_stress, sine_case(0.6, 0.5), PORTS, devices, TOP)


def test_core_devices_from_a_netlist():
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "cells.spice"
        path.write_text(".subckt other A B\nX1 A B A B sg13_lv_nmos w=1u l=1u\n.ends\n"
                        ".subckt vco_core VDD VSS TP\n+ TN\nX1 TP TN VSS VSS sg13_lv_nmos w=1u l=1u\n"
                        "X2 S0P BANK0 VDD VDD\n+ sg13_lv_pmos w=1u l=1u\nX3 TP S0P cap_cmim w=1u l=1u\n.ends\n")
        ports, devices = stress.core_devices(path)
        assert ports == PORTS
        assert [name for name, _, _ in devices] == ["x1", "x2"]
        assert devices[1][2] == ["s0p", "bank0", "vdd", "vdd"]
        path.write_text(".subckt vco_core VDD VSS TP TN\nX3 TP S0P cap_cmim w=1u l=1u\n.ends\n")
        raises(stress.core_devices, path)
        raises(stress.core_devices, pathlib.Path(folder) / "missing.spice")


def test_fixture_nets_in_port_order():
    nets = stress.fixture_nets()
    assert nets[:4] == ["vdd", "0", "tp", "tn"]
