"""Writes the synthetic waveform files in this folder: python3 tests/cases/synthetic.py

Each file has the form ngspice's wrdata gives with wr_singlescale and wr_vecnames, with
phases placed as the sequencer places them and a decision chosen per conversion.
"""
from pathlib import Path

SLOT = 25e-9
VDD = 1.8
EDGE = 0.5e-9
HERE = Path(__file__).resolve().parent

# slots at which each phase changes within a conversion: (slot, reset, precharge, transfer, strobe)
TRANSFER_SLOT = 9
PHASE_SLOTS = ((0, 1, 1, 0, 0), (4, 0, 1, 0, 0), (8, 0, 0, 0, 0), (TRANSFER_SLOT, 0, 0, 1, 0), (17, 0, 0, 1, 1),
               (18, 0, 0, 0, 1))


def conversion_rows(start, step_mv, decision, previous, valid, col, strobe=True, threshold_mv=0.5):
    """Rows for one conversion starting at `start`; dout moves to `decision` when strobe rises."""
    rows = []
    state = dict(reset=0, precharge=0, transfer=0, strobe=int(strobe and previous is not None), dout=previous or 0, col=col,
                 out=0.75, reset_end=start + 4 * SLOT)
    for slot, reset, precharge, transfer, strobe in PHASE_SLOTS:
        time = start + slot * SLOT
        rows.append((time - EDGE, dict(state)))
        state.update(reset=reset, precharge=precharge, transfer=transfer, strobe=strobe)
        if slot == TRANSFER_SLOT:
            rows.append((time, dict(state)))
            state["col"] = col - step_mv * 1e-3
            # a gain of 40
            state["out"] = 0.75 + 40e-3 * (step_mv - threshold_mv)
        if slot == 17:
            state["dout"] = decision
        rows.append((time + EDGE, dict(state)))
    return rows, state["col"]


def build(bits, decisions, valid, start=1e-6, gaps=None, thresholds=(0.5, 0.5), memory=0.0):
    """Rows for a run of conversions; gaps maps a conversion index to idle time before it."""
    rows, previous, previous_valid, col = [], None, 0, 1.0
    time = start
    for index, (bit, decision, is_valid) in enumerate(zip(bits, decisions, valid)):
        gap = (gaps or {}).get(index, 0.0)
        if gap:
            # power-down ends the strobe of the last conversion on time
            last = dict(rows[-1][1])
            rows.append((time - EDGE, dict(last)))
            last.update(strobe=0, valid=0)
            rows.append((time + EDGE, last))
            time += gap
        conversion, col = conversion_rows(time, bit, decision, previous, is_valid, col, strobe=not gap,
                                          threshold_mv=thresholds[index % 2] + memory * (previous or 0))
        col += 0.03 if index % 2 == 0 else -0.03
        # the row before slot 0 still belongs to the previous conversion
        for position, (row_time, state) in enumerate(conversion):
            state["valid"] = is_valid if position else previous_valid * (not gap)
            rows.append((row_time, state))
        previous, previous_valid = decision, is_valid
        time += 20 * SLOT
    rows.insert(0, (0.0, dict(rows[0][1])))
    last = dict(rows[-1][1])
    rows.append((time - EDGE, dict(last)))
    last.update(strobe=0)
    rows.append((time + EDGE, dict(last)))
    rows.append((time + 10 * SLOT, dict(last)))
    return rows


def write(name, rows, columns, signal):
    """signal(name, time, state) gives each column's value."""
    lines = [" ".join(["time"] + list(columns))]
    for time, state in rows:
        values = [signal(column, time, state) for column in columns]
        lines.append(" ".join(f"{value:.8g}" for value in [time] + values))
    (HERE / name).write_text("\n".join(lines) + "\n")


def logic(value):
    return VDD * value


# slopes of a, ar, b and br in V/s: in the last slots of reset, reaching their levels as reset ends,
# and in slots 4 to 7, leaving them
RESET_SLOPES = {"a": 0.5e6, "ar": 0.7e6, "b": -0.3e6, "br": -0.2e6}
TAIL_SLOPES = {"a": -0.4e6, "ar": -0.4e6, "b": 0.2e6, "br": 0.2e6}
RESET_LEVELS = {"a": 1.45, "ar": 1.45, "b": 0.25, "br": 0.25}
# during reset: 5 uA into each A, 4 uA out of each B, 0.25 uA through both MPD and 0.2 uA through both MND
RESET_CURRENTS = {"i_vdd": -10e-6, "i_vss": 8e-6, "i_vpre_p": -0.25e-6, "i_vpre_n": 0.2e-6}
# CT_A and CT_B to vss, and the gate capacitance of each side's devices to its clamp level
NODE_CAPACITANCE = {"a": 2.1e-12, "ar": 2.1e-12, "b": 3e-12, "br": 3e-12}
GATE_CAPACITANCE = 50e-15


def node_slope(name, time, state, slopes):
    if state["reset"]:
        return slopes[name]
    if state["reset_end"] < time < state["reset_end"] + 4 * SLOT:
        return TAIL_SLOPES[name]
    return 0.0


def column_signal(name, time, state, slopes=RESET_SLOPES):
    if name in ("strobe", "transfer", "precharge", "reset", "valid", "dout"):
        return logic(state[name])
    if name == "col":
        return state["col"]
    if name in RESET_LEVELS:
        return RESET_LEVELS[name] + node_slope(name, time, state, slopes) * (time - state["reset_end"]
                                                                              + EDGE * (1 if state["reset"] else -1))
    if name == "out":
        return state["out"]
    if name == "outr":
        return 0.75
    if name in RESET_CURRENTS:
        moving = {probe: node_slope(probe, time, state, slopes) for probe in RESET_LEVELS}
        current = RESET_CURRENTS[name] * state["reset"] + (-5e-6 if name == "i_vdd" else 0.0)
        if name == "i_vss":
            current += sum(NODE_CAPACITANCE[probe] * moving[probe] for probe in moving)
        elif name == "i_vpre_p":
            current -= GATE_CAPACITANCE * (moving["a"] + moving["ar"])
        elif name == "i_vpre_n":
            current -= GATE_CAPACITANCE * (moving["b"] + moving["br"])
        return current
    if name == "i_jot":
        return -4e-6
    if name == "p_vdd":
        return -VDD * 5e-6
    return 0.0


COLUMN = ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col", "a", "b", "ar", "br", "out", "outr",
          "i_vdd", "i_jot", "i_vss", "i_vpre_p", "i_vpre_n", "p_vdd", "p_vpre_p", "p_vpre_n", "p_vout", "p_ref", "p_vbias")
COLUMN_BITS = (0, 1, 1, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 1, 0, 0)
# the column testbench runs the pattern twice
COLUMN_PATTERN = COLUMN_BITS * 2


def column_case(name, bits, decisions, steps=None, thresholds=(0.5, 0.5), memory=0.0, slopes=RESET_SLOPES,
                start_power=None):
    """An init conversion, then the valid ones; steps default to the intended bits.

    thresholds are those of the jot of the init conversion and of the other jot; start_power, in W,
    replaces the vdd power until a slot before the second pass of the pattern begins.
    """
    steps = [1.0 * bit for bit in bits] if steps is None else steps
    rows = build((0,) + tuple(steps), (0,) + tuple(decisions), (0,) + (1,) * len(bits), thresholds=thresholds,
                 memory=memory)
    second_pass = 1e-6 + (1 + len(COLUMN_BITS)) * 20 * SLOT - SLOT

    def signal(column, time, state):
        if column == "p_vdd" and start_power is not None and time < second_pass:
            return -start_power
        return column_signal(column, time, state, slopes)

    write(name, rows, COLUMN, signal)


def threshold_case(name, threshold_mv, trials_mv=None):
    """Three warm-up conversions and nine trials; a fall larger than threshold_mv decides 1."""
    if trials_mv is None:
        trials_mv, code = [], 0
        for bit in range(8, -1, -1):
            trial = code | 1 << bit
            step = 0.01 * trial - 2.06
            decide = step > threshold_mv
            trials_mv.append((step, decide))
            if not decide:
                code = trial
    steps = [0.0] * 4 + [step for step, _ in trials_mv]
    decisions = [0] * 4 + [int(decide) for _, decide in trials_mv]
    rows = build(steps, decisions, (0,) + (1,) * (len(steps) - 1))
    write(name, rows, ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col"), column_signal)


def wakeup_case(name, after_decisions):
    before_bits, after_bits = (0, 0, 1, 0, 1), (0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0)
    decisions = before_bits + tuple(after_decisions)
    valid = (0, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1)
    sleep_at = 1e-6 + 5 * 20 * SLOT + 5e-9
    wake_at = sleep_at + 2e-6
    rows = build(before_bits + after_bits, decisions, valid, gaps={5: 2e-6 + 21 * SLOT + 5e-9})
    for time in (sleep_at - EDGE, sleep_at + EDGE, wake_at - EDGE, wake_at + EDGE):
        earlier = [state for row_time, state in rows if row_time < time]
        rows.append((time, dict(earlier[-1])))
    rows.sort(key=lambda row: row[0])

    def signal(column, time, state):
        if column == "pd":
            return logic(1 if sleep_at <= time < wake_at else 0)
        return column_signal(column, time, state)

    write(name, rows, ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col", "pd"), signal)


def powerup_case(name, after_decisions, supply_from=0.0, pd_changes=(0.8e-6,)):
    """The supply ramps from supply_from to VDD over 0.5 us with pd high, and pd changes at each
    of pd_changes (falling first); the init conversion and the wake-up pattern follow from 2 us."""
    bits = (0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0)
    rows = build(bits, (0,) + tuple(after_decisions), (0,) + (1,) * (len(bits) - 1), start=2e-6)
    ramp_end = 0.5e-6
    for time in (ramp_end,) + tuple(change + sign * EDGE for change in pd_changes for sign in (-1, 1)):
        rows.append((time, dict(rows[0][1])))
    rows.sort(key=lambda row: row[0])

    def signal(column, time, state):
        if column == "pd":
            return logic(1 - sum(time >= change for change in pd_changes) % 2)
        if column == "supply":
            return supply_from + (VDD - supply_from) * min(1.0, time / ramp_end)
        return column_signal(column, time, state)

    write(name, rows, ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col", "pd", "supply"), signal)


def transfer_case(name, falls, threshold_mv=0.5):
    """The transfer testbench's sweep of column falls, with the synthetic gain of 40."""
    decisions = [int(fall > threshold_mv) for fall in falls]
    column_case(name, falls, decisions, steps=falls)


def powerdown_case(name, currents_na):
    columns = ("i_vdd", "i_vpre_p", "i_vpre_n", "i_vout", "i_ref", "i_vbias", "i_jot", "ibias")
    lines = [" ".join(("time",) + columns)]
    for time in (0.0, 1e-6, 5e-6, 20e-6, 50e-6):
        values = [-1e-9 * current for current in currents_na] + [-15e-9, 0.0]
        if time < 5e-6:
            values = [value * 100 for value in values]
        lines.append(" ".join(f"{value:.8g}" for value in [time] + values))
    (HERE / name).write_text("\n".join(lines) + "\n")


def latch_column_case(name):
    """Two strobed conversions: out on 0.70 V in the first, rising 0.1 mV/ns from 0.75 V in the second, outr 2 mV below."""
    lines = ["time strobe out outr"]
    for step in range(221):
        time = step * 5e-9
        slot = round(time % 500e-9 * 1e9)
        strobe = VDD / 2 if slot == 425 else VDD if 425 < slot < 500 and time < 1e-6 else 0.0
        out = 0.70 if time < 500e-9 else 0.75 + 1e5 * (time - 500e-9)
        lines.append(f"{time:.8g} {strobe:.8g} {out:.8g} {out - 0.002:.8g}")
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    column_case("column_correct.dat", COLUMN_PATTERN, COLUMN_PATTERN)
    column_case("column_reset_main_slower.dat", COLUMN_PATTERN, COLUMN_PATTERN,
                slopes={"a": 0.7e6, "ar": 0.5e6, "b": -0.2e6, "br": -0.3e6})
    column_case("column_jots_apart.dat", COLUMN_PATTERN, COLUMN_PATTERN, thresholds=(0.4, 0.6))
    column_case("column_memory.dat", COLUMN_PATTERN, COLUMN_PATTERN, memory=0.2)
    column_case("column_jots_apart_swapped.dat", COLUMN_PATTERN, COLUMN_PATTERN, thresholds=(0.6, 0.4))
    column_case("column_flipped.dat", COLUMN_PATTERN, [1 - bit for bit in COLUMN_PATTERN])
    column_case("column_stuck_low.dat", COLUMN_PATTERN, [0] * len(COLUMN_PATTERN))
    column_case("column_stuck_high.dat", COLUMN_PATTERN, [1] * len(COLUMN_PATTERN))
    column_case("column_dead_sink.dat", COLUMN_PATTERN, [0] * len(COLUMN_PATTERN), steps=[0.0] * len(COLUMN_PATTERN))
    column_case("column_power_start_high.dat", COLUMN_PATTERN, COLUMN_PATTERN, start_power=VDD * 6e-6)
    column_case("column_wrong_second_pass.dat", COLUMN_PATTERN, COLUMN_BITS + (1,) + COLUMN_BITS[1:])
    threshold_case("threshold_half.dat", 0.5)
    threshold_case("threshold_one.dat", 1.0)
    threshold_case("threshold_negative.dat", -0.2)
    threshold_case("threshold_lowest.dat", -2.045)
    threshold_case("threshold_highest.dat", 3.035)
    threshold_case("threshold_below_range.dat", -2.2)
    threshold_case("threshold_above_range.dat", 3.2)
    wakeup_case("wakeup_correct.dat", (0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0))
    wakeup_case("wakeup_stuck_low.dat", (0,) * 12)
    wakeup_case("wakeup_stuck_high.dat", (1,) * 12)
    wakeup_case("wakeup_third.dat", (0, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0))
    wakeup_case("wakeup_second_wrong.dat", (0, 1, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0))
    powerup_case("powerup_correct.dat", (0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0))
    powerup_case("powerup_stuck_low.dat", (0,) * 11)
    powerup_case("powerup_stuck_high.dat", (1,) * 11)
    powerup_case("powerup_second_wrong.dat", (0, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0))
    powerup_case("powerup_no_ramp.dat", (0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0), supply_from=VDD)
    powerup_case("powerup_early_release.dat", (0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0), pd_changes=(0.3e-6,))
    powerup_case("powerup_pd_twice.dat", (0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0), pd_changes=(0.8e-6, 1.0e-6, 1.2e-6))
    transfer_case("transfer_known.dat", (0, -2, -1.5, -1, -0.5, 0, 0.25, 0.5, 0.75, 1, 1.5, 2, 2.5, 3))
    powerdown_case("powerdown_known.dat", (20.0, 3.0, -1.0, 0.5, 0.5, 1.5))
    (HERE / "garbled.dat").write_text("time strobe\n0.0 0.0\n1e-9 zz\n2e-9 0.0\n")
    latch_column_case("latch_column.dat")


if __name__ == "__main__":
    main()
