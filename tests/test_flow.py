"""Tests of the flow figure reader."""
import json
import pathlib
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "flow"))
import flow_figures  # noqa: E402

HEADER = "corner check worst_slack_ns\n"


def raises(function, *args):
    try:
        function(*args)
    except flow_figures.FlowError:
        return
    raise AssertionError(f"{function.__name__} accepted bad input")


def write(folder, name, text):
    path = pathlib.Path(folder) / name
    path.write_text(text if isinstance(text, str) else json.dumps(text))
    return path


def slack_files(folder, slacks, setup_ws, hold_ws):
    lines = [f"{corner} {check} {value:.4f}" for (corner, check), value in slacks.items()]
    report = write(folder, "6_corner_slack.rpt", HEADER + "\n".join(lines) + "\n")
    metrics = write(folder, "6_report.json", {"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws})
    return report, metrics


def test_route_violations_of_a_known_report():
    # nine violations after one pass of the router, with its metric
    found = flow_figures.route_violations(CASES / "flow_route.json", CASES / "flow_route_drc.rpt")
    assert found == 9, found


def test_route_violations_of_a_clean_route():
    with tempfile.TemporaryDirectory() as folder:
        metrics = write(folder, "5_2_route.json", {"detailedroute__route__drc_errors": 0})
        report = write(folder, "5_route_drc.rpt", "")
        assert flow_figures.route_violations(metrics, report) == 0


def test_route_violations_refuse_disagreement():
    with tempfile.TemporaryDirectory() as folder:
        clean = write(folder, "clean.json", {"detailedroute__route__drc_errors": 0})
        raises(flow_figures.route_violations, clean, CASES / "flow_route_drc.rpt")
        empty = write(folder, "empty.rpt", "")
        raises(flow_figures.route_violations, CASES / "flow_route.json", empty)


def test_route_violations_refuse_missing_and_garbled_files():
    with tempfile.TemporaryDirectory() as folder:
        report = CASES / "flow_route_drc.rpt"
        raises(flow_figures.route_violations, pathlib.Path(folder) / "none.json", report)
        raises(flow_figures.route_violations, CASES / "flow_route.json", pathlib.Path(folder) / "none.rpt")
        broken = write(folder, "broken.json", '{"detailedroute__route__drc_errors": ')
        raises(flow_figures.route_violations, broken, report)
        other = write(folder, "other.json", {"detailedroute__route__wirelength": 3198})
        raises(flow_figures.route_violations, other, report)
        text = write(folder, "text.json", {"detailedroute__route__drc_errors": "9"})
        raises(flow_figures.route_violations, text, report)
        negative = write(folder, "negative.json", {"detailedroute__route__drc_errors": -1})
        raises(flow_figures.route_violations, negative, write(folder, "blank.rpt", ""))
        garbled = write(folder, "garbled.rpt", report.read_text() + "Segmentation fault\n")
        raises(flow_figures.route_violations, CASES / "flow_route.json", garbled)


def test_worst_slacks_of_a_known_report():
    # slow sets the setup figure and fast the hold figure
    setup, hold = flow_figures.worst_slacks(CASES / "flow_corner_slack.rpt", CASES / "flow_finish.json")
    assert abs(setup - 8.4439) < 1e-4, setup
    assert abs(hold - 0.1337) < 1e-4, hold


def test_worst_slacks_in_both_orders():
    print("    slow worse than fast, then fast worse than slow")
    cases = (
        ({("slow", "setup"): 1.25, ("slow", "hold"): -0.08, ("fast", "setup"): 4.5, ("fast", "hold"): 0.31}, 1.25, -0.08),
        ({("slow", "setup"): 4.5, ("slow", "hold"): 0.31, ("fast", "setup"): 1.25, ("fast", "hold"): -0.08}, 1.25, -0.08),
        ({("fast", "hold"): 0.02, ("fast", "setup"): -0.6, ("slow", "hold"): 0.5, ("slow", "setup"): 2.0}, -0.6, 0.02),
    )
    for slacks, setup_expected, hold_expected in cases:
        with tempfile.TemporaryDirectory() as folder:
            report, metrics = slack_files(folder, slacks, setup_expected, hold_expected)
            setup, hold = flow_figures.worst_slacks(report, metrics)
            assert setup == setup_expected and hold == hold_expected, (slacks, setup, hold)


def test_worst_slacks_refuse_disagreement_with_metrics():
    slacks = {("slow", "setup"): 1.25, ("slow", "hold"): 0.2, ("fast", "setup"): 4.5, ("fast", "hold"): 0.1}
    with tempfile.TemporaryDirectory() as folder:
        # the best corner's value in place of the worst
        report, metrics = slack_files(folder, slacks, 4.5, 0.1)
        raises(flow_figures.worst_slacks, report, metrics)
        report, metrics = slack_files(folder, slacks, 1.25, -0.1)
        raises(flow_figures.worst_slacks, report, metrics)


def test_worst_slacks_refuse_missing_and_garbled_reports():
    metrics = CASES / "flow_finish.json"
    good = (CASES / "flow_corner_slack.rpt").read_text()
    bad = {
        "empty.rpt": "",
        "headless.rpt": good.replace(HEADER, ""),
        "no_fast_hold.rpt": "".join(line for line in good.splitlines(True) if not line.startswith("fast hold")),
        "doubled.rpt": good + "slow setup 9.0000\n",
        "nan.rpt": good.replace("slow setup 8.4439", "slow setup nan"),
        "word.rpt": good.replace("fast hold 0.1337", "fast hold INF"),
        "unconstrained.rpt": good.replace("slow setup 8.4439", "slow setup 1000000000000000019884624838656.0000"),
        "crash.rpt": good + "Segmentation fault (core dumped)\n",
    }
    with tempfile.TemporaryDirectory() as folder:
        raises(flow_figures.worst_slacks, pathlib.Path(folder) / "none.rpt", metrics)
        raises(flow_figures.worst_slacks, CASES / "flow_corner_slack.rpt", pathlib.Path(folder) / "none.json")
        for name, text in bad.items():
            print(f"    {name}")
            raises(flow_figures.worst_slacks, write(folder, name, text), metrics)


def test_read_takes_the_flow_folders():
    with tempfile.TemporaryDirectory() as folder:
        logs = pathlib.Path(folder) / "logs"
        reports = pathlib.Path(folder) / "reports"
        logs.mkdir()
        reports.mkdir()
        write(logs, "5_2_route.json", (CASES / "flow_route.json").read_text())
        write(logs, "6_report.json", (CASES / "flow_finish.json").read_text())
        write(reports, "5_route_drc.rpt", (CASES / "flow_route_drc.rpt").read_text())
        write(reports, "6_corner_slack.rpt", (CASES / "flow_corner_slack.rpt").read_text())
        figures = flow_figures.read(logs, reports)
        assert figures["route_violations"] == 9
        assert abs(figures["setup_slack_ns"] - 8.4439) < 1e-4
        assert abs(figures["hold_slack_ns"] - 0.1337) < 1e-4
        (reports / "6_corner_slack.rpt").unlink()
        raises(flow_figures.read, logs, reports)
