import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout/compare_twins.py"
spec = importlib.util.spec_from_file_location("compare_twins", SCRIPT)
compare_twins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_twins)

NETLIST = """* cta, extracted by Magic
.subckt cta top ref out outr vss
X0 in_p top sky130_fd_pr__cap_mim_m3_1 l=11 w=11
Cw0 a b 6.0e-15
Cw1 a_replica b_replica 4.0e-15
Cw2 a vss 100f
Cw3 a_replica vss 1.0e-13
Cw4 in_p top 2.0e-15
Cw5 in_p vss 3.0e-15
Cw6 in_p_replica vss 5.0e-15
Cw7 a a_replica 1.5e-15
C8 out outr 0.5e-15
.ends cta
"""


def rows_by_partner(main):
    pairs = compare_twins.couplings(NETLIST.splitlines())
    rows = compare_twins.merge_schematic_twins(compare_twins.table(pairs, main))
    return {row[0]: row[1:] for row in rows}


def test_couplings_add_both_ways():
    pairs = compare_twins.couplings(NETLIST.splitlines())
    assert pairs["a", "b"] == pytest.approx(6.0)
    assert pairs["b", "a"] == pytest.approx(6.0)
    assert pairs["a", "vss"] == pytest.approx(100.0)
    assert ("in_p", "top") in pairs
    assert len([key for key in pairs if key[0] == "in_p"]) == 2


def test_twin_rows_known():
    rows = rows_by_partner("a")
    assert rows["b"][1:] == ("b_replica", pytest.approx(4.0))
    assert rows["vss"][2] == pytest.approx(100.0)
    assert rows["a_replica"][1:] == ("a", pytest.approx(1.5))


def test_top_and_ref_face_vss_in_the_replica():
    rows = rows_by_partner("in_p")
    assert rows["top+vss"] == (pytest.approx(5.0), "vss", pytest.approx(5.0))


def test_report_totals():
    pairs = compare_twins.couplings(NETLIST.splitlines())
    lines = compare_twins.report(pairs, ["a", "out"], 0.0).splitlines()
    assert "107.50 fF" in lines[0] and "105.50 fF" in lines[0]
    assert "+1.9 %" in lines[0]
    assert any(line.startswith("out") and "0.50 fF" in line for line in lines)


EARLIER = """* cta, extracted by Magic
.subckt cta out vss
C0 out vss 12f
C1 out a 4.0e-15
.ends cta
"""

LATER = """* cta, extracted by Magic
.subckt cta out vss
C0 out vss 4f
C1 in_p out 1.5e-15
.ends cta
"""


def test_changes_against_an_earlier_extraction():
    old = compare_twins.couplings(EARLIER.splitlines())
    new = compare_twins.couplings(LATER.splitlines())
    rows = {row[0]: row[1:] for row in compare_twins.changes(old, new, "out")}
    assert rows["vss"] == (pytest.approx(12.0), pytest.approx(4.0))
    assert rows["a"] == (pytest.approx(4.0), 0.0)
    assert rows["in_p"] == (0.0, pytest.approx(1.5))
    first = compare_twins.change_report(old, new, ["out"], 0.0).splitlines()[0]
    assert "16.00 fF" in first and "5.50 fF" in first and "-10.50 fF" in first


def test_changes_of_an_unknown_net_fail():
    old = compare_twins.couplings(EARLIER.splitlines())
    with pytest.raises(ValueError):
        compare_twins.changes(old, old, "outr")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        compare_twins.couplings(["C0 out vss twelve"])
