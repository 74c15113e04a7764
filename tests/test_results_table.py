"""Tests of the README results table."""
import pathlib
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import results_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(folder, text):
    path = pathlib.Path(folder) / "values.csv"
    path.write_text(text)
    return path


def test_samples_give_their_worst_in_both_orders():
    spec_max = {"name": "iq_phase", "max": 4}
    spec_min = {"name": "band_high", "min": 405}
    entries = [("sample 1", 1.5), ("sample 2", 0.5)]
    assert results_table.cell(entries, spec_max) == "1.5 (worst of 2)"
    assert results_table.cell(list(reversed(entries)), spec_max) == "1.5 (worst of 2)"
    assert results_table.cell(entries, spec_min) == "0.5 (worst of 2)"
    assert results_table.cell([("temp=0", -103.0), ("temp=85", -101.5)], spec_max) == "-103 / -101.5"
    assert results_table.cell([], spec_max) == "—"


def test_values_by_row_and_corner():
    with tempfile.TemporaryDirectory() as folder:
        path = write(folder, HEADER + "wakeup,tt temp=0,0.17,us,extracted\n"
                     "wakeup,fast_hot temp=85,0.1,us,extracted\n")
        values, kinds = results_table.read_values(path)
        assert values["wakeup"]["tt"] == [("temp=0", 0.17)]
        assert values["wakeup"]["fast_hot"] == [("temp=85", 0.1)]
        assert kinds["wakeup"] == {"extracted"}


def test_refuses_missing_and_garbled():
    with tempfile.TemporaryDirectory() as folder:
        for text in ("", "nonsense\n", HEADER + "wakeup,tt,abc,us,extracted\n", HEADER + "wakeup,tt\n"):
            path = write(folder, text)
            try:
                results_table.read_values(path)
            except results_table.ResultsError:
                continue
            raise AssertionError(f"accepted {text!r}")
        try:
            results_table.read_values(pathlib.Path(folder) / "absent.csv")
        except results_table.ResultsError:
            return
        raise AssertionError("accepted a missing file")
