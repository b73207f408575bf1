"""Column residual after each change of jot: col at the clamp opening and at the transfer
against its level at the strobe, in conversions without a jot step."""
import sys

import numpy as np

from .benchio import run
from .conversions import EDGE_GUARD, SLOT
from .waveforms import MeasurementError, crossings, read

SIGNALS = ("clamp", "transfer", "strobe", "valid", "power_down", "col", "top")


def residuals(waves, vdd, node="col"):
    """(strobe time, level at the clamp opening and at the transfer less the level at the strobe) in mV,
    one per valid conversion."""
    half = vdd / 2
    time = waves.time
    clamp_fall = crossings(time, waves["clamp"], half, rising=False)
    transfer_rise = crossings(time, waves["transfer"], half, rising=True)
    found = []
    for strobe in crossings(time, waves["strobe"], half, rising=True):
        opening = clamp_fall[clamp_fall < strobe]
        transfer = transfer_rise[transfer_rise < strobe]
        if not len(opening) or not len(transfer):
            continue
        opening, transfer = opening[-1], transfer[-1]
        if not (strobe - transfer < 9 * SLOT and transfer - opening < 5 * SLOT):
            raise MeasurementError(f"phases out of order near {strobe * 1e6:.3f} us")
        if waves.at("valid", strobe) < half:
            continue
        final = waves.at(node, strobe - EDGE_GUARD)
        found.append((strobe,
                      1e3 * (waves.at(node, opening - EDGE_GUARD) - final),
                      1e3 * (waves.at(node, transfer - EDGE_GUARD) - final)))
    return found


def time_constants(waves, vdd, start=50e-9, stop=150e-9):
    """Time constants in s of col after each clamp closing at slot 18, where the next jot is selected,
    fitted to the log of its distance from the level at the next strobe over start to stop after the
    closing; (falling, rising) lists, where falling means col above its final level."""
    half = vdd / 2
    time = waves.time
    closings = crossings(time, waves["clamp"], half, rising=True)
    strobes = crossings(time, waves["strobe"], half, rising=True)
    falling, rising = [], []
    for closing in closings:
        later = strobes[strobes > closing + 2 * SLOT]
        if not len(later) or later[0] - closing > 20 * SLOT or waves.at("valid", later[0]) < half:
            continue
        final = waves.at("col", later[0] - EDGE_GUARD)
        inside = (time >= closing + start) & (time <= closing + stop)
        distance = waves["col"][inside] - final
        # a change smaller than a microvolt, or one that crosses its final level, has no time constant
        if inside.sum() < 5 or not (np.all(distance > 1e-6) or np.all(distance < -1e-6)):
            continue
        slope = np.polyfit(time[inside], np.log(np.abs(distance)), 1)[0]
        if slope >= 0:
            raise MeasurementError(f"col moves away from its final level after {closing * 1e6:.3f} us")
        (falling if distance[0] > 0 else rising).append(-1 / slope)
    if not falling or not rising:
        raise MeasurementError(f"{len(falling)} falling and {len(rising)} rising column changes to fit, "
                               "one of each needed")
    return falling, rising


def wake_release(waves, vdd):
    falls = crossings(waves.time, waves["power_down"], vdd / 2, rising=False)
    if not len(falls):
        raise MeasurementError("power_down is never released")
    return falls[-1]


def measure(path, vdd):
    waves = read(path, SIGNALS)
    found = residuals(waves, vdd)
    release = wake_release(waves, vdd)
    after = [entry for entry in found if entry[0] > release]
    before = [entry for entry in found if entry[0] < release]
    if len(before) < 4 or len(after) < 8:
        raise MeasurementError(f"{len(before)} valid conversions before power-down and {len(after)} after, "
                               "4 and 8 needed")

    lines = []
    for index, (_, at_opening, at_transfer) in enumerate(found, start=1):
        lines += [(f"residual_opening_{index:02d}_mv", at_opening), (f"residual_transfer_{index:02d}_mv", at_transfer)]
    opening = np.array([entry[1] for entry in found])
    transfer = np.array([entry[2] for entry in found])
    # the jots alternate, so the column rises into one parity and falls into the other
    lines += [
        ("residual_opening_worst_mv", float(np.max(np.abs(opening)))),
        ("residual_transfer_worst_mv", float(np.max(np.abs(transfer)))),
        ("residual_opening_jot_difference_mv", float(abs(np.mean(opening[0::2]) - np.mean(opening[1::2])))),
        ("residual_opening_wake_mv", abs(after[0][1])),
        ("top_residual_opening_worst_mv", float(np.max(np.abs([entry[1] for entry in residuals(waves, vdd, "top")])))),
    ]
    falling, rising = time_constants(waves, vdd)
    lines += [("column_tau_falling_ns", 1e9 * float(np.median(falling))),
              ("column_tau_rising_ns", 1e9 * float(np.median(rising)))]
    return lines


def main():
    return run(measure, "settling.dat")


if __name__ == "__main__":
    sys.exit(main())
