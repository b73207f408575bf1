from pathlib import Path

import numpy as np
import pytest

from hatchreadout import column, conversions, powerdown, powerup, settling, threshold, wakeup
from hatchreadout.waveforms import MeasurementError, crossings, read, window_mean

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def figures(module, case):
    return dict(module.measure(CASES / case, VDD))


# column

def test_column_correct():
    values = figures(column, "column_correct.dat")
    assert values["correct_pct"] == 100
    assert values["gain_mv_per_mv"] == pytest.approx(40, rel=1e-3)
    assert values["offset_mv"] == pytest.approx(0.5, abs=1e-3)
    assert values["r1_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert values["jot_threshold_difference_mv"] == pytest.approx(0, abs=1e-6)
    assert values["a_reset_01_v"] == pytest.approx(1.45)
    assert values["a_source_headroom_v"] == pytest.approx(0.35)
    assert values["b_sink_headroom_v"] == pytest.approx(0.25)


@pytest.mark.parametrize("case, first, second", [
    ("column_jots_apart.dat", 0.6, 0.4),
    ("column_jots_apart_swapped.dat", 0.4, 0.6),
])
def test_column_threshold_per_jot(case, first, second):
    values = figures(column, case)
    assert values["threshold_first_jot_mv"] == pytest.approx(first, abs=1e-3)
    assert values["threshold_second_jot_mv"] == pytest.approx(second, abs=1e-3)
    assert values["jot_threshold_difference_mv"] == pytest.approx(0.2, abs=1e-3)
    assert values["memory_mv"] == pytest.approx(0, abs=1e-3)


def test_column_memory_kept_apart_from_jots():
    values = figures(column, "column_memory.dat")
    assert values["memory_mv"] == pytest.approx(0.2, abs=1e-3)
    assert values["jot_threshold_difference_mv"] == pytest.approx(0, abs=1e-3)


def test_column_flipped_polarity():
    assert figures(column, "column_flipped.dat")["correct_pct"] == 0


@pytest.mark.parametrize("case", ["column_stuck_low.dat", "column_stuck_high.dat"])
def test_column_stuck(case):
    assert figures(column, case)["correct_pct"] == 50


def test_column_dead_sink_prints_nothing():
    with pytest.raises(MeasurementError, match="column step"):
        column.measure(CASES / "column_dead_sink.dat", VDD)


def test_column_power_adds_sink_current():
    values = figures(column, "column_correct.dat")
    assert values["power_vdd_uw"] == pytest.approx(9.0)
    assert values["power_sink_uw"] == pytest.approx(7.2)
    assert values["power_uw"] == pytest.approx(16.2)


def test_column_power_taken_over_second_pass():
    # vdd draws 10.8 uW through the first pass and 9.0 uW through the second
    values = figures(column, "column_power_start_high.dat")
    assert values["power_vdd_uw"] == pytest.approx(9.0)
    assert values["power_uw"] == pytest.approx(16.2)


def test_column_wrong_decision_in_second_pass_counts():
    assert figures(column, "column_wrong_second_pass.dat")["correct_pct"] == pytest.approx(100 * 31 / 32)


@pytest.mark.parametrize("case, worst", [("column_correct.dat", "ar"), ("column_reset_main_slower.dat", "a")])
def test_column_reset_end(case, worst):
    values = figures(column, case)
    assert values["a_source_ua"] == pytest.approx(5.0)
    assert values["b_sink_ua"] == pytest.approx(4.0)
    assert values["mpd_share_pct"] == pytest.approx(2.5)
    assert values["mnd_share_pct"] == pytest.approx(2.5)
    assert values["ct_a_pf"] == pytest.approx(2.1)
    assert values["ct_b_pf"] == pytest.approx(3.0)
    assert values[f"reset_end_{worst}_pct"] == pytest.approx(29.4)
    assert values["reset_end_pct"] == pytest.approx(29.4)
    slower_b = "br" if worst == "a" else "b"
    assert values[f"reset_end_{slower_b}_pct"] == pytest.approx(22.5)


def test_column_without_cells_netlist_fails(tmp_path):
    (tmp_path / "column.dat").write_text((CASES / "column_correct.dat").read_text())
    with pytest.raises(MeasurementError, match="cells.spice"):
        column.measure(tmp_path / "column.dat", VDD)


def test_column_missing_decision_counts_as_wrong():
    with pytest.raises(MeasurementError, match="valid conversions"):
        column.measure(CASES / "column_correct.dat", VDD, intended=column.COLUMN_BITS * 3)


def test_pattern_needs_both_orders():
    assert conversions.both_orders((0, 1) * 6)
    assert not conversions.both_orders((0,) * 6 + (1,) * 5)
    assert not conversions.both_orders((0,) * 6 + (1,) * 6)


# threshold

@pytest.mark.parametrize("case, expected", [
    ("threshold_half.dat", 0.5),
    ("threshold_one.dat", 1.0),
    ("threshold_negative.dat", -0.2),
    ("threshold_lowest.dat", -2.045),
    ("threshold_highest.dat", 3.035),
])
def test_threshold_known(case, expected):
    values = figures(threshold, case)
    assert values["threshold_mv"] == pytest.approx(expected, abs=0.01)
    assert values["threshold_bracket_mv"] == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("case", ["threshold_below_range.dat", "threshold_above_range.dat"])
def test_threshold_outside_range_fails(case):
    with pytest.raises(MeasurementError, match="never crossed"):
        threshold.measure(CASES / case, VDD)


def test_threshold_column_stuck_never_crosses():
    with pytest.raises(MeasurementError, match="never crossed"):
        threshold.measure(CASES / "column_stuck_low.dat", VDD)


# wakeup

def test_wakeup_correct():
    wake = figures(wakeup, "wakeup_correct.dat")["wake_us"]
    assert 1.0 < wake < 1.6


@pytest.mark.parametrize("case", [
    "wakeup_stuck_low.dat",
    "wakeup_stuck_high.dat",
    "wakeup_third.dat",
    "wakeup_second_wrong.dat",
])
def test_wakeup_bad_column_prints_nothing(case):
    with pytest.raises(MeasurementError):
        wakeup.measure(CASES / case, VDD)


# power-up

def test_powerup_correct():
    # pd falls at 0.8 us and the first valid strobe rises at slot 17 of the conversion from 2.5 us
    assert figures(powerup, "powerup_correct.dat")["wake_us"] == pytest.approx(2.125, abs=1e-3)


@pytest.mark.parametrize("case", [
    "powerup_stuck_low.dat",
    "powerup_stuck_high.dat",
    "powerup_second_wrong.dat",
    "powerup_no_ramp.dat",
    "powerup_early_release.dat",
    "powerup_pd_twice.dat",
])
def test_powerup_bad_run_prints_nothing(case):
    with pytest.raises(MeasurementError):
        powerup.measure(CASES / case, VDD)


# power-down

def test_powerdown_sums_magnitudes_after_settling():
    values = figures(powerdown, "powerdown_known.dat")
    assert values["current_na"] == pytest.approx(26.5)
    assert values["current_vdd_na"] == pytest.approx(20.0)
    assert values["jot_supply_na"] == pytest.approx(15.0)


# waveform files

@pytest.mark.parametrize("module", [column, threshold, wakeup, powerup, powerdown])
def test_missing_file_fails(module, tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        module.measure(tmp_path / "absent.dat", VDD)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        read(CASES / "garbled.dat")


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time a b\n0 1 2\n1e-9 1\n2e-9 1 2\n")
    with pytest.raises(MeasurementError, match="fields"):
        read(path)


def test_missing_signal_fails():
    with pytest.raises(MeasurementError, match="missing signals"):
        read(CASES / "threshold_half.dat", ("strobe", "i_vdd"))


def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 2.0])
    assert list(crossings(time, values, 1.0, rising=True)) == [0.5, 2.5]
    assert list(crossings(time, values, 1.0, rising=False)) == [1.5]


def test_window_mean_of_ramp():
    time = np.array([0.0, 2.0])
    values = np.array([0.0, 2.0])
    assert window_mean(time, values, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        window_mean(time, values, 1.0, 3.0)


# column settling

def settling_file(path, amplitude_mv, tau=30e-9, conversions=14, sleep_after=5, rising_tau=None):
    """Phases as the sequencer places them, with col falling into even conversions and rising
    into odd ones as amplitude * exp(-t / tau) from slot 18 of the conversion before."""
    slot = 25e-9
    step = 0.25e-9
    starts, time = [], 1e-6
    for index in range(conversions):
        if index == sleep_after:
            release = time + 100e-9
            time += 2e-6
        starts.append(time)
        time += 20 * slot
    grid = np.arange(0.0, time + 100e-9, step)

    def phase(first, last):
        wave = np.zeros_like(grid)
        for start in starts:
            wave[(grid >= start + first * slot) & (grid < start + last * slot)] = VDD
        return wave

    clamp = np.maximum(phase(0, 6), phase(18, 20))
    transfer, strobe = phase(9, 18), phase(17, 20)
    valid = np.full_like(grid, VDD)
    power_down = np.where((grid > starts[sleep_after] - 2e-6) & (grid < release), VDD, 0.0)
    col = np.full_like(grid, 1.2)
    for index, start in enumerate(starts):
        sign = 1 if index % 2 == 0 else -1
        since = grid - (start - 2 * slot)
        inside = (since >= 0) & (grid < start + 18 * slot)
        settle = tau if sign > 0 or rising_tau is None else rising_tau
        col[inside] += sign * amplitude_mv * 1e-3 * np.exp(-since[inside] / settle)
    names = ("clamp", "transfer", "strobe", "valid", "power_down", "col", "top")
    lines = ["time " + " ".join(names)]
    for row in zip(grid, clamp, transfer, strobe, valid, power_down, col, col):
        lines.append(" ".join(f"{value:.12g}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return amplitude_mv * np.exp(-(8 * slot - 2e-9) / tau), amplitude_mv * np.exp(-(11 * slot - 2e-9) / tau)


def test_settling_known_residual(tmp_path):
    path = tmp_path / "settling.dat"
    at_opening, at_transfer = settling_file(path, 30.0)
    values = dict(settling.measure(path, VDD))
    assert values["residual_opening_worst_mv"] == pytest.approx(at_opening, rel=0.02)
    assert values["residual_transfer_worst_mv"] == pytest.approx(at_transfer, rel=0.05)
    assert values["residual_opening_01_mv"] == pytest.approx(at_opening, rel=0.02)
    assert values["residual_opening_02_mv"] == pytest.approx(-at_opening, rel=0.02)
    assert values["residual_opening_jot_difference_mv"] == pytest.approx(2 * at_opening, rel=0.02)


def test_settling_slower_column_gives_larger_residual(tmp_path):
    fast, slow = tmp_path / "fast.dat", tmp_path / "slow.dat"
    settling_file(fast, 30.0, tau=25e-9)
    settling_file(slow, 30.0, tau=50e-9)
    fast_value = dict(settling.measure(fast, VDD))["residual_opening_worst_mv"]
    slow_value = dict(settling.measure(slow, VDD))["residual_opening_worst_mv"]
    assert slow_value > 20 * fast_value


def test_settling_time_constant(tmp_path):
    for tau in (25e-9, 50e-9):
        path = tmp_path / f"settling_{tau * 1e9:.0f}.dat"
        settling_file(path, 30.0, tau=tau)
        values = dict(settling.measure(path, VDD))
        assert values["column_tau_falling_ns"] == pytest.approx(tau * 1e9, rel=0.01)
        assert values["column_tau_rising_ns"] == pytest.approx(tau * 1e9, rel=0.01)


def test_settling_time_constant_by_direction(tmp_path):
    path = tmp_path / "settling.dat"
    settling_file(path, 30.0, tau=25e-9, rising_tau=40e-9)
    values = dict(settling.measure(path, VDD))
    assert values["column_tau_falling_ns"] == pytest.approx(25.0, rel=0.01)
    assert values["column_tau_rising_ns"] == pytest.approx(40.0, rel=0.01)


def test_settling_time_constant_needs_a_change(tmp_path):
    path = tmp_path / "settling.dat"
    settling_file(path, 0.0)
    with pytest.raises(MeasurementError, match="0 falling and 0 rising"):
        settling.measure(path, VDD)


def test_settling_needs_wake_up(tmp_path):
    path = tmp_path / "settling.dat"
    settling_file(path, 30.0, sleep_after=1)
    with pytest.raises(MeasurementError, match="before power-down"):
        settling.measure(path, VDD)


def test_settling_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        settling.measure(tmp_path / "absent.dat", VDD)


def test_transfer_known_gain_and_crossing():
    from hatchreadout import transfer

    lines = dict(transfer.measure(CASES / "transfer_known.dat", 1.8))
    assert lines["gain"] == pytest.approx(40, rel=1e-3)
    assert lines["crossing_mv"] == pytest.approx(0.5, abs=1e-3)
    assert lines["ones"] == 6


def test_transfer_needs_the_whole_sweep():
    from hatchreadout import transfer

    with pytest.raises(MeasurementError):
        transfer.measure(CASES / "column_correct.dat", 1.8)
    with pytest.raises(MeasurementError):
        transfer.measure(CASES / "garbled.dat", 1.8)
