from dataclasses import dataclass

import numpy as np

from .waveforms import MeasurementError, crossings

SLOT = 25e-9
CONVERSION = 20 * SLOT
EDGE_GUARD = 2e-9


@dataclass
class Conversion:
    transfer: float
    release: float
    strobe: float
    end: float
    reset_end: float
    valid: bool
    decision: int
    step_mv: float


def find(waves, vdd):
    """Conversions from the recorded phases, one per strobe that both rises and falls."""
    half = vdd / 2
    time = waves.time
    strobe_rise = crossings(time, waves["strobe"], half, rising=True)
    strobe_fall = crossings(time, waves["strobe"], half, rising=False)
    transfer_rise = crossings(time, waves["transfer"], half, rising=True)
    release_fall = crossings(time, waves["precharge"], half, rising=False)
    reset_fall = crossings(time, waves["reset"], half, rising=False)
    found = []
    for strobe in strobe_rise:
        transfer = transfer_rise[transfer_rise < strobe]
        release = release_fall[release_fall < strobe]
        reset_end = reset_fall[reset_fall < strobe]
        end = strobe_fall[strobe_fall > strobe]
        if not len(transfer) or not len(release) or not len(reset_end) or not len(end):
            continue
        transfer, release, reset_end, end = transfer[-1], release[-1], reset_end[-1], end[0]
        if not (strobe - transfer < 9 * SLOT and end - strobe < 4 * SLOT and transfer - reset_end < 9 * SLOT
                and 0 < transfer - release < 2 * SLOT):
            raise MeasurementError(f"phases out of order near {strobe * 1e6:.3f} us")
        read = end - 1e-9
        found.append(Conversion(
            transfer=transfer,
            release=release,
            strobe=strobe,
            end=end,
            reset_end=reset_end,
            valid=waves.at("valid", read) > half,
            decision=int(waves.at("dout", read) > half),
            # out integrates from the precharge release, and the column has not settled the kick
            # of that edge one slot later at the transfer; both reads stay clear of their edges
            step_mv=1e3 * (waves.at("col", strobe - EDGE_GUARD) - waves.at("col", release - EDGE_GUARD)),
        ))
    return found


def valid(conversions):
    return [conversion for conversion in conversions if conversion.valid]


def check_steps(conversions, intended_bits, tolerance_mv=0.1):
    """Each measured column step must lie within tolerance of its intended size (-1 mV for a photoelectron)."""
    for index, (conversion, bit) in enumerate(zip(conversions, intended_bits)):
        intended = -1.0 if bit else 0.0
        if abs(conversion.step_mv - intended) > tolerance_mv:
            raise MeasurementError(
                f"conversion {index}: column step {conversion.step_mv:.4f} mV, intended {intended:.1f} mV")


def both_orders(bits, least=6):
    """At least `least` steps of each size, and a 0 followed by a 1 and a 1 followed by a 0."""
    bits = list(bits)
    pairs = set(zip(bits, bits[1:]))
    return bits.count(0) >= least and bits.count(1) >= least and (0, 1) in pairs and (1, 0) in pairs


def score(conversions, intended_bits):
    """Percentage of intended decisions made correctly; a missing decision counts as wrong."""
    if not intended_bits:
        raise MeasurementError("no intended decisions")
    correct = sum(1 for conversion, bit in zip(conversions, intended_bits) if conversion.decision == bit)
    return 100.0 * correct / len(intended_bits)


def as_array(conversions, field):
    return np.array([getattr(conversion, field) for conversion in conversions])


def output_differences(waves, conversions, guard=EDGE_GUARD):
    """out - outr just before each strobe, in V."""
    return np.array([waves.at("out", c.strobe - guard) - waves.at("outr", c.strobe - guard) for c in conversions])


def transfer_gain(differences, conversions):
    """Gain in mV of out - outr per mV of column fall, and the column fall where out - outr crosses zero."""
    falls = -as_array(conversions, "step_mv")
    gain, offset = np.polyfit(falls, 1e3 * np.asarray(differences), 1)
    return gain, -offset / gain
