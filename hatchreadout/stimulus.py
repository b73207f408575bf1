"""Bench stimulus: supplies, clock, rst_n, pd and the two-jot column pattern.

Writes ngspice include files. Run as python3 -m hatchreadout.stimulus OUTDIR.
"""
import sys
from pathlib import Path

from .conversions import CONVERSION, SLOT

CLOCK_FIRST_EDGE = 12.5e-9
RESET_RELEASE = 105e-9
# rising clock edges from an input change to the first slot of the settling period:
# rst_n passes two synchroniser flops and then pd two more, while pd alone passes two
RELEASE_LATENCY_EDGES = 5
WAKE_LATENCY_EDGES = 3
SETTLE_SLOTS = 28
EDGE = 1e-9

# follower thresholds differ by this much between the two alternating jots
FOLLOWER_OFFSET = 0.030
# row-to-row level change of the selected jot
ROW_LEVELS = (0.0, 0.010, -0.010, 0.005)
# the follower gain sits near 0.99, so the gate moves a little more than the column
GATE_STEP = 1.01e-3

# each jot sees every pair of previous and present bit twice, so a memory of the previous
# decision cannot pass for a difference between the jots
COLUMN_BITS = (0, 1, 1, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 1, 0, 0)
# the column testbench runs the pattern twice: the second pass is the running column, whose
# power no longer depends on the level that power-down left the bias at
COLUMN_PASSES = 2
WAKEUP_BEFORE = (0, 1, 0, 1)
WAKEUP_AFTER = (0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0)
WAKEUP_SLEEP = 2e-6
# power-up from 0 V: every supply ramps over SUPPLY_RISE, then rst_n rises and pd falls
SUPPLY_RISE = 1e-6
POWERUP_RESET_DELAY = 100e-9
POWERUP_WAKE_DELAY = 300e-9
NOISE_BITS = (0, 1, 0, 1)
# column falls of the transfer curve, in units of the photoelectron step
TRANSFER_FALLS = (0, -2, -1.5, -1, -0.5, 0, 0.25, 0.5, 0.75, 1, 1.5, 2, 2.5, 3)
THRESHOLD_CONVERSIONS = 13
# code 0 is a column rise of 2.06 mV, and each code step adds 0.01 mV of column fall, so the nine-bit
# search spans 2.06 mV of rise to 3.05 mV of fall, four times a 0.4 mV sigma either side of the corners
SEARCH_LOWEST_MV = 2.06
SEARCH_STEP_MV = 0.01


def edge_after(time):
    """First rising clock edge (start of its ramp) at or after time."""
    cycles = max(0, -(-(time - CLOCK_FIRST_EDGE) // SLOT))
    return CLOCK_FIRST_EDGE + cycles * SLOT


def first_conversion(release, latency=RELEASE_LATENCY_EDGES):
    """Slot 0 of the init conversion after power_down is released by an input change at `release`."""
    settle = edge_after(release) + (latency - 1) * SLOT
    return settle + SETTLE_SLOTS * SLOT


def pwl(points):
    if len(points) == 1:
        return f"{points[0][1]:.6g}"
    text = " ".join(f"{time * 1e9:.4f}n {value:.6g}" for time, value in points)
    return f"pwl({text})"


def levels(times_values, start_value):
    """Piecewise-constant waveform with EDGE ramps at each change."""
    points = [(0.0, start_value)]
    value = start_value
    for time, new in times_values:
        if new != value:
            points += [(time, value), (time + EDGE, new)]
            value = new
    return points


def jot_lines(starts, bits):
    """Gate and select sources for jots a and b, one conversion starting at each time in starts."""
    lines = []
    for jot, parity in (("a", 0), ("b", 1)):
        select, level, step = [], [], []
        for index, (start, bit) in enumerate(zip(starts, bits)):
            selected = index % 2 == parity
            select.append((start - 2 * SLOT, 0 if selected else 1))
            if selected:
                # the idle follower still couples its gate into the column, so its level and
                # step change in slot 19 after its last use, while the track gate is open
                change = max(0.0, start - CONVERSION - SLOT) if index > 1 else 0.0
                level.append((change, ROW_LEVELS[index // 2 % len(ROW_LEVELS)]))
                step.append((change, GATE_STEP * bit))
        offset = FOLLOWER_OFFSET * parity
        lines += [
            f"vselect_{jot} select_{jot} 0 {pwl(levels(select, 0 if parity == 0 else 1))}",
            f"bselect_{jot} select_b_{jot} 0 v = {{vdd}} * v(select_{jot})",
            f"vlevel_{jot} level_{jot} 0 {pwl(levels(level, 0.0))}",
            f"vstep_{jot} step_{jot} 0 {pwl(levels(step, 0.0))}",
            f"bgate_{jot} gate_drive_{jot} 0 v = {{vdd}} - {offset} - v(level_{jot}) - v(step_{jot}) * max(0, min(1, v(transfer) / {{vdd}}))",
            f"rgate_{jot} gate_drive_{jot} gate_{jot} 10k",
            f"cgate_{jot} gate_{jot} 0 1p",
        ]
    return lines


def clock_lines(stop, release=RESET_RELEASE, rise=0.0):
    """Supplies, clock, rst_n and the stop time; with rise, the supplies ramp from 0 V."""
    level = f"pwl(0 0 {rise * 1e9:.4f}n {{vdd}})" if rise else "{vdd}"
    return [f"{supply} {supply} 0 {level}" for supply in ("vdd", "vjot", "vbias")] + [
        f"vclk clk 0 pulse(0 {{vdd}} {CLOCK_FIRST_EDGE * 1e9:.4f}n {EDGE * 1e9:.4f}n {EDGE * 1e9:.4f}n "
        f"{(SLOT / 2 - EDGE) * 1e9:.4f}n {SLOT * 1e9:.4f}n)",
        f"vrst_n rst_n 0 pwl(0 0 {release * 1e9:.4f}n 0 {(release + EDGE) * 1e9:.4f}n {{vdd}})",
        f".param stop_time={stop:.6g}",
    ]


def column_bench():
    first = first_conversion(RESET_RELEASE)
    bits = (0,) + COLUMN_BITS * COLUMN_PASSES
    starts = [first + index * CONVERSION for index in range(len(bits))]
    stop = starts[-1] + CONVERSION + 2 * SLOT
    lines = clock_lines(stop) + ["vpd pd 0 0"] + jot_lines(starts, bits)
    return lines


def wakeup_bench():
    first = first_conversion(RESET_RELEASE)
    before = (0,) + WAKEUP_BEFORE
    starts = [first + index * CONVERSION for index in range(len(before))]
    sleep = starts[-1] + CONVERSION + 5e-9
    wake = sleep + WAKEUP_SLEEP
    after = (0,) + WAKEUP_AFTER
    restart = first_conversion(wake, WAKE_LATENCY_EDGES)
    starts += [restart + index * CONVERSION for index in range(len(after))]
    stop = starts[-1] + CONVERSION + 2 * SLOT
    lines = clock_lines(stop)
    lines += [f"vpd pd 0 pwl(0 0 {sleep * 1e9:.4f}n 0 {(sleep + EDGE) * 1e9:.4f}n {{vdd}} "
              f"{wake * 1e9:.4f}n {{vdd}} {(wake + EDGE) * 1e9:.4f}n 0)",
              f".param wake_time={wake:.6g}"]
    lines += jot_lines(starts, before + after)
    return lines


def powerup_bench():
    """Supplies ramped from 0 V with pd held high, then the wake-up bench's pattern after pd falls."""
    wake = SUPPLY_RISE + POWERUP_WAKE_DELAY
    after = (0,) + WAKEUP_AFTER
    first = first_conversion(wake, WAKE_LATENCY_EDGES)
    starts = [first + index * CONVERSION for index in range(len(after))]
    stop = starts[-1] + CONVERSION + 2 * SLOT
    lines = clock_lines(stop, SUPPLY_RISE + POWERUP_RESET_DELAY, SUPPLY_RISE)
    lines += [f"vpd pd 0 pwl(0 {{vdd}} {wake * 1e9:.4f}n {{vdd}} {(wake + EDGE) * 1e9:.4f}n 0)",
              f".param wake_time={wake:.6g}"]
    return lines + jot_lines(starts, after)


def settling_bench():
    """Wake-up bench with no jot steps, so that col at the strobe is the settled level."""
    lines = [line for line in wakeup_bench() if not line.startswith("vstep_")]
    return lines + [f"vstep_{jot} step_{jot} 0 0" for jot in "ab"]


def threshold_bench():
    first = first_conversion(RESET_RELEASE)
    starts = [first + index * CONVERSION for index in range(THRESHOLD_CONVERSIONS + 1)]
    stop = starts[-1] + CONVERSION + 2 * SLOT
    # the search module sets the step; the pattern only alternates the jots and their levels
    lines = clock_lines(stop) + ["vpd pd 0 0"] + jot_lines(starts, (0,) * len(starts))
    lines = [line for line in lines if not line.startswith("vstep_")]
    step_mv = f"({SEARCH_STEP_MV} * v(code) - {SEARCH_LOWEST_MV})"
    return lines + [f"bstep_{jot} step_{jot} 0 v = {GATE_STEP} * {step_mv}" for jot in "ab"]


def pattern_bench(steps):
    """An init conversion, then one conversion for each step, with the column never powered down."""
    first = first_conversion(RESET_RELEASE)
    steps = (0,) + tuple(steps)
    starts = [first + index * CONVERSION for index in range(len(steps))]
    stop = starts[-1] + CONVERSION + 2 * SLOT
    return clock_lines(stop) + ["vpd pd 0 0"] + jot_lines(starts, steps)


def noise_bench():
    return pattern_bench(NOISE_BITS)


def transfer_bench():
    return pattern_bench(TRANSFER_FALLS)


def powerdown_bench():
    lines = clock_lines(50e-6) + [f"vpd pd 0 {{vdd}}"] + jot_lines([first_conversion(RESET_RELEASE)], (0,))
    return [line for line in lines if not line.startswith("vselect_b")] + ["vselect_b select_b 0 1"]


def main(argv):
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name, build in (("column", column_bench), ("wakeup", wakeup_bench), ("powerup", powerup_bench),
                        ("settling", settling_bench),
                        ("threshold", threshold_bench),
                        ("powerdown", powerdown_bench), ("noise", noise_bench),
                        ("transfer", transfer_bench)):
        text = "* generated by hatchreadout.stimulus; do not edit\n" + "\n".join(build()) + "\n"
        (out / f"{name}_stimulus.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
