import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


# timing figures

def test_timing_known_answer():
    figures = run.read_figures(case("flow_timing_slow.txt"))
    assert figures["setup_slack_ns"] == pytest.approx(14.44621)
    assert figures["hold_slack_ns"] == pytest.approx(0.2639)
    assert figures["max_capacitance_violations"] == 1
    assert figures["max_fanout_violations"] == 2
    assert figures["cells"] == 98


def test_negative_slack_stays_negative():
    figures = run.read_figures(case("flow_timing_fast_negative.txt"))
    assert figures["hold_slack_ns"] == pytest.approx(-0.0312)
    assert run.floor_ns(figures["hold_slack_ns"]) == "-0.0312"
    assert run.floor_ns(-0.00001) == "-0.0001"
    assert run.floor_ns(0.3) == "0.3000"


@pytest.mark.parametrize("name, message", [
    ("flow_timing_garbled.txt", "not a number"),
    ("flow_timing_cut_short.txt", "did not finish"),
])
def test_timing_garbled_or_cut_short_fails(name, message):
    with pytest.raises(run.FlowError, match=message):
        run.read_figures(case(name))


def test_timing_infinite_slack_fails():
    text = case("flow_timing_slow.txt").replace("setup_slack_ns = 14.44621", "setup_slack_ns = 1e+30")
    with pytest.raises(run.FlowError, match="no constrained path"):
        run.read_figures(text)


def test_timing_figure_printed_twice_fails():
    text = case("flow_timing_slow.txt") + "hold_slack_ns = 0.5\n"
    with pytest.raises(run.FlowError, match="printed 2 times"):
        run.read_figures(text)


# summary over both corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_summary_takes_worst_of_either_corner(order):
    slow = run.read_figures(case("flow_timing_slow.txt"))
    negative = run.read_figures(case("flow_timing_fast_negative.txt"))
    corners = dict(zip(order, (slow, negative)))
    figures = dict(run.summary(corners, 4, 180))
    assert figures["worst_slack_ns"] == "-0.0312"
    assert figures["antenna_violations"] == 3
    assert figures["violations"] == 4 + 3 + 1 + 2


# routing DRC

def test_drc_known_count():
    assert run.count_drc(case("flow_drc.txt")) == 3
    assert run.count_drc("") == 0


@pytest.mark.parametrize("name, message", [
    ("flow_drc_garbled.txt", "not understood"),
    ("flow_drc_cut_short.txt", "ends inside a violation"),
])
def test_drc_garbled_or_cut_short_fails(name, message):
    with pytest.raises(run.FlowError, match=message):
        run.count_drc(case(name))


def test_route_metric():
    assert run.route_drc_metric(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    for text in ("", "{}", json.dumps({"detailedroute__route__drc_errors": "none"})):
        with pytest.raises(run.FlowError):
            run.route_drc_metric(text)
