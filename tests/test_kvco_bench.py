"""Tests of the Kvco bench's edge slopes and of its table reader."""
import pathlib
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE.parent / "tools"))
import kvco  # noqa: E402
import sweeps  # noqa: E402


def refused(function, *args, errors=(kvco.BenchError,)):
    try:
        function(*args)
    except errors:
        return True
    return False


def test_edge_slopes_of_known_lines():
    # At 1.2 V the window is 0.6 V and its 5% step 30 mV: 0.6 MHz over it
    # at VL is 20 MHz/V, 0.03 MHz at VH is 1 MHz/V
    frequencies = {"vl": 400.0e6, "vl_in": 400.6e6, "vh_in": 410.0e6, "vh": 410.03e6}
    low, high = kvco.edge_slopes(frequencies, 1.2)
    assert abs(low - 20e6) < 1e3, low
    assert abs(high - 1e6) < 1e3, high
    # the same frequencies at 1.08 V: a 27 mV step
    low, high = kvco.edge_slopes(frequencies, 1.08)
    assert abs(low - 0.6e6 / 0.027) < 1e3 and abs(high - 0.03e6 / 0.027) < 1e3


def test_edge_slopes_keep_their_sign_and_edge():
    falling = {"vl": 400.6e6, "vl_in": 400.0e6, "vh_in": 410.03e6, "vh": 410.0e6}
    low, high = kvco.edge_slopes(falling, 1.2)
    assert abs(low + 20e6) < 1e3 and abs(high + 1e6) < 1e3


def test_edge_slopes_refuse_a_missing_point_or_supply():
    assert refused(kvco.edge_slopes, {"vl": 1.0, "vl_in": 2.0, "vh": 3.0}, 1.2)
    assert refused(kvco.edge_slopes, {"vl": 1.0, "vl_in": 2.0, "vh_in": 3.0, "vh": 4.0}, 0.0)


def test_table_rows_from_planned_points():
    points = kvco.plan()
    assert len(points) == 2 * 8 * 4
    for point in points:
        base = 400e6 + 10e6 * point.code + (1e6 if point.temperature > 0 else 0.0)
        point.frequency = base + {"vl": 0.0, "vl_in": 0.6e6, "vh_in": 9.0e6, "vh": 9.06e6}[point.tag]
    rows = kvco.table_rows(points, 1.2)
    assert [(t, c) for t, c, *_ in rows] == [(t, c) for t in (0.0, 85.0) for c in range(8)]
    t, c, f_low, k_low, f_high, k_high = rows[9]
    assert (t, c) == (85.0, 1)
    assert abs(f_low - 411e6) < 1 and abs(f_high - 420.06e6) < 1
    assert abs(k_low - 20e6) < 1e3 and abs(k_high - 2e6) < 1e3
    points[5].frequency = None
    assert refused(kvco.table_rows, points, 1.2)


def test_kvco_csv_round_trip():
    rows = [(t, c, 400.0 + c, 20.0, 410.0 + c, 1.5) for t in (0.0, 85.0) for c in range(8)]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "kvco.csv"
        kvco.write_csv(path, [(t, c, fl * 1e6, kl * 1e6, fh * 1e6, kh * 1e6) for t, c, fl, kl, fh, kh in rows])
        assert sweeps.kvco_rows(path.read_text()) == rows


def test_kvco_reader_refuses_garbled_or_short_tables():
    good = sweeps.KVCO_HEADER + "\n" + "".join(
        f"{t},{c},400.0,20.0,410.0,1.5\n" for t in (0, 85) for c in range(8))
    assert len(sweeps.kvco_rows(good)) == 16
    bad = ["", "nonsense\n", sweeps.KVCO_HEADER + "\n",
           good.replace("20.0", "abc", 1),
           good.replace("410.0,1.5\n", "410.0\n", 1),
           "\n".join(good.splitlines()[:-1]) + "\n"]
    for text in bad:
        assert refused(sweeps.kvco_rows, text, errors=(ValueError,)), text


def test_kvco_drift_of_known_tables_in_both_orders():
    rows = [(0.0, 0, 400.0, 20.0, 410.0, 1.0), (85.0, 0, 391.5, 20.0, 399.8, 1.0),
            (0.0, 1, 408.0, 20.0, 418.0, 1.0), (85.0, 1, 399.5, 20.0, 408.65, 1.0)]
    expected = [(0, -0.1, -0.12), (1, -0.1, -0.11)]
    for order in (rows, list(reversed(rows))):
        found = sweeps.kvco_drift(order)
        assert [c for c, _, _ in found] == [0, 1]
        for (code, low, high), (_, want_low, want_high) in zip(found, expected):
            assert abs(low - want_low) < 1e-9 and abs(high - want_high) < 1e-9, (code, low, high)
    assert refused(sweeps.kvco_drift, rows[:3], errors=(ValueError,))
