"""Tests of the logic bench runner and its reader."""
import os
import pathlib
import stat
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
RUNNER = HERE.parent / "benches" / "logic.py"
CASES = HERE / "cases"
sys.path.insert(0, str(RUNNER.parent))
import logic  # noqa: E402


def raises(function, *args):
    try:
        function(*args)
    except logic.LogicBenchError:
        return
    raise AssertionError(f"{function.__name__} accepted bad input")


def case(name):
    return (CASES / name).read_text()


def test_reads_a_known_answer():
    assert logic.read_figure(case("logic_tb_output.log"), "failures") == 2
    assert logic.read_figure(case("logic_reset_output.log"), "reset_unknowns") == 1


def test_refuses_a_missing_figure():
    raises(logic.read_figure, case("logic_tb_truncated.log"), "failures")
    raises(logic.read_figure, case("logic_tb_output.log"), "reset_unknowns")
    raises(logic.read_figure, "", "failures")


def test_refuses_a_garbled_figure():
    raises(logic.read_figure, case("logic_tb_garbled.log"), "failures")
    for line in ("failures = ", "failures = x", "failures = -1", "failures = 1.5",
                 "failures: 0", "failures = 0 0", "failures=0", "failures = nan"):
        raises(logic.read_figure, f"pass reversal_limit\n{line}\n", "failures")


def test_refuses_a_repeated_figure():
    raises(logic.read_figure, "failures = 0\nfailures = 0\n", "failures")


def test_ignores_longer_names_and_labelled_lines():
    text = "failures_seen = 4\nlogic_tb: failures = 7\nfailures = 3\n"
    assert logic.read_figure(text, "failures") == 3


# Fake iverilog and vvp; vvp prints a case file chosen by the image name
def fake_tools(folder, compile_status=0, bench_output="logic_tb_output.log",
               reset_output="logic_reset_output.log", run_status=0):
    tools = folder / "bin"
    tools.mkdir()
    scripts = {
        "iverilog": f"#!/bin/sh\nexit {compile_status}\n",
        "vvp": "#!/bin/sh\n"
               "case \"$2\" in\n"
               f"  *logic_reset_tb.vvp) /bin/cat '{CASES / reset_output}' ;;\n"
               f"  *) /bin/cat '{CASES / bench_output}' ;;\n"
               "esac\n"
               f"exit {run_status}\n",
    }
    for name, text in scripts.items():
        path = tools / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return tools


def run_runner(folder, tools):
    environment = dict(os.environ, PATH=str(tools), SIGNOFF_DIR=str(folder / "run"))
    done = subprocess.run([sys.executable, str(RUNNER)], capture_output=True, text=True,
                          env=environment, timeout=60)
    return done.returncode, done.stdout


def figure_lines(output):
    return [line for line in output.splitlines() if line.startswith(("failures", "reset_unknowns"))]


def test_runner_prints_both_figures():
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        status, output = run_runner(folder, fake_tools(folder))
        assert status == 0, output
        assert figure_lines(output) == ["failures = 2", "reset_unknowns = 1"], output
        assert "logic_tb: FAIL reversal_limit: 2 failed checks" in output


def test_runner_fails_without_its_tools():
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        (folder / "bin").mkdir()
        status, output = run_runner(folder, folder / "bin")
        assert status != 0, output
        assert "iverilog is not on PATH" in output, output
        assert not figure_lines(output), output


def test_runner_fails_on_a_failed_compile():
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        status, output = run_runner(folder, fake_tools(folder, compile_status=1))
        assert status != 0, output
        assert "iverilog failed" in output, output
        assert not figure_lines(output), output


def test_runner_fails_on_a_crash():
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        status, output = run_runner(folder, fake_tools(folder, run_status=139))
        assert status != 0, output
        assert "exit code 139" in output, output
        assert not figure_lines(output), output


def test_runner_fails_without_a_figure():
    for bad in ("logic_tb_truncated.log", "logic_tb_garbled.log"):
        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            status, output = run_runner(folder, fake_tools(folder, bench_output=bad))
            assert status != 0, (bad, output)
            assert "logic bench stopped" in output, output
            assert not figure_lines(output), output
