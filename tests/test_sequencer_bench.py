import pytest

from hatchreadout.sequencer_bench import BenchError, call, failures, report, tool

COMPARISON = """seed 1, 1000 cycles
mismatch: cycle 60 after rising edge, strobe is 1, model 0 (init slot 16)
compares 1999, output mismatches 3
conversions 40, wake-ups 2
pd asserted in 7 conversions and 1 settling stretches
resets 5: 3 in power-down, 0 while settling, 2 while converting
too few wake-ups: 2, at least 500 needed
failures = 4
"""

RESET = """unknown output at 14.0 ns (after rising edge): power_down reset clamp precharge track init transfer strobe valid 10110000x
reset test: 1035 checks, valid high at 552 of them
failures = 2
"""


def test_report_sums_both_benches():
    lines, figures = report(COMPARISON, RESET)
    assert dict(figures) == {"conversions": 40, "wakeups": 2, "resets": 5, "failures": 6}
    assert figures[-1] == ("failures", 6)
    assert not any(line.startswith("failures =") for line in lines)


def test_clean_reset_test():
    assert failures(RESET.replace("failures = 2", "failures = 0"), "reset test") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset test: 1035 checks\n",
    "failures = many\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(BenchError):
        failures(text, "reset test")


def test_missing_model_counts_fail():
    with pytest.raises(BenchError):
        report(COMPARISON.replace("conversions 40, wake-ups 2\n", ""), RESET)


def test_missing_tool_fails():
    with pytest.raises(BenchError):
        tool("no-such-simulator")


def test_failing_command_fails(tmp_path):
    with pytest.raises(BenchError):
        call(["false"], tmp_path, "false.log")
