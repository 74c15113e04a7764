"""Tests of the finger merge of extracted netlists."""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import merge_fingers  # noqa: E402

NETLIST = """* test
.subckt cell A B G VSS
X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=10u l=1u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=3p pd=6u as=1p ps=4u
+ w=10u l=1u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=10u l=0.5u pre_layout=0
X4 A B A VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=5u l=0.5u pre_layout=0
X5 A B A VSS sg13_lv_nmos ad=1p pd=4u as=7p ps=9u w=5u l=0.5u pre_layout=0
C1 A VSS 1f
.ends cell
"""


def devices(text):
    found = {}
    for line in merge_fingers.join_lines(text):
        match = merge_fingers.MOS.match(line)
        if match:
            found[match.group(1)] = (match.groups()[1:5], merge_fingers.parameters(match.group(7)))
    return found


def test_parallel_fingers_merge_with_their_junctions():
    text, fingers, count = merge_fingers.merge(NETLIST)
    assert (fingers, count) == (5, 3)
    merged = devices(text)
    nets, values = merged["X1"]
    assert nets == ("A", "G", "B", "VSS")
    assert values["ng"] == "2" and values["w"] == "20u" and values["l"] == "1u"
    # X2 has its drain on B, so its 3p lands on X1's source side
    assert merge_fingers.number(values["ad"]) == 2e-12
    assert merge_fingers.number(values["as"]) == 5e-12
    assert abs(merge_fingers.number(values["pd"]) - 8e-6) < 1e-18
    assert abs(merge_fingers.number(values["ps"]) - 11e-6) < 1e-18
    assert merged["X3"][1]["ng"] == "1"
    assert "C1 A VSS 1f" in text


def test_source_on_drain_net_keeps_both_sums():
    text, _, _ = merge_fingers.merge(NETLIST)
    values = devices(text)["X4"][1]
    assert values["ng"] == "2"
    assert merge_fingers.number(values["ad"]) == 2e-12
    assert merge_fingers.number(values["as"]) == 7e-12


def test_refuses_garbled_and_empty():
    for text in ("* nothing\n", "X1 A G B VSS sg13_lv_nmos w=10u l=1u\n",
                 "X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=ten l=1u\n",
                 "X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=10u l=1u ng=2\n"):
        try:
            merge_fingers.merge(text)
        except merge_fingers.NetlistError:
            continue
        raise AssertionError(f"accepted {text!r}")
