"""Tests of the sweep tables."""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import sweeps  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def table(values):
    return HEADER + "".join(f"{row},{where},{value},mV,schematic\n" for row, where, value in values)


def test_offset_statistics_of_known_samples():
    text = table([("offset_above", "tt sample 1", 4.0), ("offset_above", "tt sample 2", 8.0),
                  ("offset_above", "tt sample 3", 6.0), ("offset_below", "slow_cold sample 1", -2.0),
                  ("offset_below", "slow_cold sample 2", -6.0), ("iq_phase", "tt sample 1", 1.0)])
    rows = sweeps.offset_table(sweeps.offset_samples(text))
    assert [(r[0], r[1], r[2]) for r in rows] == [("offset_above", "tt", 3), ("offset_below", "slow_cold", 2)]
    above, below = rows
    assert abs(above[3] - 6.0) < 1e-12 and abs(above[4] - 2.0) < 1e-12 and abs(above[5] - 6.0) < 1e-12
    assert (above[6], above[7]) == (4.0, 8.0)
    assert abs(below[3] + 4.0) < 1e-12 and abs(below[4] - 8 ** 0.5) < 1e-12


def test_offset_range_in_both_orders():
    first = sweeps.offset_table(sweeps.offset_samples(table([("offset_above", "tt sample 1", 1.0),
                                                              ("offset_above", "tt sample 2", 9.0)])))
    second = sweeps.offset_table(sweeps.offset_samples(table([("offset_above", "tt sample 1", 9.0),
                                                               ("offset_above", "tt sample 2", 1.0)])))
    assert first == second and first[0][6:] == (1.0, 9.0)


def test_offset_samples_refuse_garbled_and_empty():
    for text in ("", "nonsense\n", HEADER, HEADER + "offset_above,tt sample 1,abc,mV,schematic\n",
                 HEADER + "offset_above\n"):
        try:
            sweeps.offset_table(sweeps.offset_samples(text))
        except ValueError:
            continue
        raise AssertionError(f"accepted {text!r}")
    try:
        sweeps.offset_table(sweeps.offset_samples(table([("offset_above", "tt sample 1", 1.0)])))
    except ValueError:
        return
    raise AssertionError("accepted a single sample")
