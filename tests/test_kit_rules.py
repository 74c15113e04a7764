"""Tests of the LU.b and wide-metal spacing scripts."""
import pathlib
import re
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
SCRIPTS = HERE.parent / "scripts"
sys.path.insert(0, str(HERE / "cases"))
import kit_rule_layouts as layouts  # noqa: E402

FARTHEST = re.compile(r"^(\S+): farthest N\+ ([\d.]+) um from a substrate tie .*, (\d+) violating areas$", re.M)
MESSAGES = {"missing": "missing file", "empty": "empty file", "garbage": "unreadable"}
SPACING = re.compile(r"^(\S+) (\w+): violations (\d+) \(.*\), smallest wide-line space ([\d.]+) um$", re.M)


def run(script, *args):
    result = subprocess.run(["python3", str(SCRIPTS / script), *map(str, args)],
                            capture_output=True, text=True, timeout=300)
    for line in result.stdout.splitlines():
        print(f"    {line}")
    lines = result.stdout.strip().splitlines()
    assert lines, f"{script} printed nothing: {result.stderr}"
    assert lines[-1] in ("PASS", "FAIL"), f"{script} ended with {lines[-1]!r}: {result.stderr}"
    assert (result.returncode == 0) == (lines[-1] == "PASS"), f"{script} exit {result.returncode}"
    return result.returncode, result.stdout


def farthest(output):
    return {name: (float(distance), int(count)) for name, distance, count in FARTHEST.findall(output)}


def spacing(output):
    return {layer: (int(count), float(space)) for _, layer, count, space in SPACING.findall(output)}


def near(value, expected, tolerance):
    assert abs(value - expected) <= tolerance, f"read {value}, expected {expected}"


def test_lub_clean_diagonal_and_tap():
    with tempfile.TemporaryDirectory() as folder:
        paths = layouts.lub_layouts(folder)
        code, output = run("check_lub.py", paths["clean"])
        assert code == 0
        distance, count = farthest(output)["lub_clean.gds"]
        near(distance, 14.14, 0.01)
        assert count == 0


def test_lub_violating_by_half_a_micron():
    with tempfile.TemporaryDirectory() as folder:
        paths = layouts.lub_layouts(folder)
        code, output = run("check_lub.py", paths["violating"])
        assert code == 1
        distance, count = farthest(output)["lub_violating.gds"]
        near(distance, 20.5, 0.01)
        assert count == 1


def test_lub_just_clean_at_the_edge():
    with tempfile.TemporaryDirectory() as folder:
        paths = layouts.lub_layouts(folder)
        code, output = run("check_lub.py", paths["edge"])
        assert code == 0
        distance, count = farthest(output)["lub_edge.gds"]
        near(distance, 19.5, 0.01)
        assert count == 0


def test_lub_fails_when_any_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        paths = layouts.lub_layouts(folder)
        code, output = run("check_lub.py", paths["clean"], paths["violating"])
        assert code == 1
        assert set(farthest(output)) == {"lub_clean.gds", "lub_violating.gds"}


def test_lub_without_tie_fails():
    with tempfile.TemporaryDirectory() as folder:
        paths = layouts.lub_layouts(folder)
        code, output = run("check_lub.py", paths["no_tie"])
        assert code == 1
        assert "no substrate tie" in output


def test_lub_without_nplus_needs_passive():
    with tempfile.TemporaryDirectory() as folder:
        paths = layouts.lub_layouts(folder)
        code, output = run("check_lub.py", paths["passive"])
        assert code == 1
        assert "no N+ area" in output
        code, output = run("check_lub.py", "--passive", paths["passive"])
        assert code == 0


def test_lub_top_cell():
    with tempfile.TemporaryDirectory() as folder:
        paths = layouts.lub_layouts(folder)
        code, output = run("check_lub.py", paths["two_tops"])
        assert code == 1
        assert "2 top cells" in output
        code, output = run("check_lub.py", "--top", "nocell", paths["two_tops"])
        assert code == 1
        assert "no cell named nocell" in output
        code, output = run("check_lub.py", "--top", "TOP", paths["two_tops"])
        assert code == 0
        near(farthest(output)["lub_two_tops.gds"][0], 8.0, 0.01)


def test_lub_refuses_broken_files():
    with tempfile.TemporaryDirectory() as folder:
        for kind, path in layouts.broken_files(folder).items():
            code, output = run("check_lub.py", path)
            assert code == 1, kind
            assert MESSAGES[kind] in output, kind


def test_spacing_clean():
    with tempfile.TemporaryDirectory() as folder:
        paths = layouts.spacing_layouts(folder)
        code, output = run("check_wide_space.py", paths["clean"])
        assert code == 0
        found = spacing(output)
        assert found["Metal1"] == (0, 0.23)
        assert found["Metal2"] == (0, 0.3)
        assert found["Metal3"] == (0, 0.8)
        assert found["Metal4"] == (0, 0.3)
        assert found["TopMetal2"] == (0, 6.0)
        assert "Metal5" not in found


def test_spacing_violating_by_a_little():
    with tempfile.TemporaryDirectory() as folder:
        paths = layouts.spacing_layouts(folder)
        code, output = run("check_wide_space.py", paths["violating"])
        assert code == 1
        found = spacing(output)
        assert found["Metal1"] == (0, 0.23)
        assert found["Metal2"] == (1, 0.23)
        assert found["Metal3"] == (1, 0.55)
        assert found["Metal4"] == (1, 0.23)
        assert found["TopMetal2"] == (1, 4.8)
        assert "(M2.e 1 M2.f 0)" in output
        assert "(M3.e 0 M3.f 1)" in output


def test_spacing_just_clean_at_the_edge():
    with tempfile.TemporaryDirectory() as folder:
        paths = layouts.spacing_layouts(folder)
        code, output = run("check_wide_space.py", paths["edge"])
        assert code == 0
        found = spacing(output)
        assert found["Metal2"] == (0, 0.25)
        assert found["Metal3"] == (0, 0.61)
        assert found["Metal4"] == (0, 0.25)
        assert found["TopMetal2"] == (0, 5.05)


def test_spacing_refuses_layout_without_metal():
    with tempfile.TemporaryDirectory() as folder:
        paths = layouts.spacing_layouts(folder)
        code, output = run("check_wide_space.py", paths["no_metal"])
        assert code == 1
        assert "no shapes on Metal1 to Metal5 or TopMetal2" in output


def test_spacing_refuses_broken_files():
    with tempfile.TemporaryDirectory() as folder:
        for kind, path in layouts.broken_files(folder).items():
            code, output = run("check_wide_space.py", path)
            assert code == 1, kind
            assert MESSAGES[kind] in output, kind
        code, output = run("check_wide_space.py", "--top", "nocell", layouts.spacing_layouts(folder)["clean"])
        assert code == 1
        assert "no cell named nocell" in output
