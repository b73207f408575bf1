import sys

import numpy as np

from . import conversions as conv
from .benchio import run
from .stimulus import COLUMN_BITS
from .waveforms import MeasurementError, read

PHASES = ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col")
SUPPLIES = ("vdd", "vpre_p", "vpre_n", "vout", "ref", "vbias")
PROBES = ("a", "b", "ar", "br", "out", "outr")


def supply_power(waves, start, stop, vdd):
    """Magnitude of the mean power from each source of the macro, and of the sink current through the jot."""
    power = {}
    for name in SUPPLIES:
        power[name] = abs(waves.mean(f"p_{name}", start, stop))
    power["sink"] = abs(waves.mean("i_jot", start, stop)) * vdd
    return power


def peak_precharge(waves, conversions):
    """Peak vdd current, averaged over 5 ns, during slots 0 to 9 of the given conversions."""
    time = waves.time
    current = np.abs(waves["i_vdd"])
    peak = 0.0
    for conversion in conversions:
        start = conversion.end - conv.CONVERSION
        grid = np.arange(start, start + 10 * conv.SLOT, 0.5e-9)
        smooth = np.convolve(np.interp(grid, time, current), np.ones(10) / 10, mode="valid")
        peak = max(peak, float(smooth.max()))
    return peak


def measure(path, vdd, intended=COLUMN_BITS):
    waves = read(path, PHASES + PROBES + ("i_vdd", "i_jot") + tuple(f"p_{name}" for name in SUPPLIES))
    found = conv.valid(conv.find(waves, vdd))
    if not conv.both_orders(intended):
        raise MeasurementError("the pattern lacks six steps of each size in both orders")
    if len(found) < len(intended):
        raise MeasurementError(f"{len(found)} valid conversions, {len(intended)} intended")
    found = found[:len(intended)]
    conv.check_steps(found, intended)

    lines = [("correct_pct", conv.score(found, intended))]
    start, stop = found[0].end - conv.CONVERSION, found[-1].end
    power = supply_power(waves, start, stop, vdd)
    lines.append(("power_uw", 1e6 * sum(power.values())))
    lines += [(f"power_{name}_uw", 1e6 * value) for name, value in power.items()]
    lines.append(("peak_precharge_ua", 1e6 * peak_precharge(waves, found)))

    # charge-transfer gain from all conversions, and the spread of out - outr (design review R1)
    differences = conv.output_differences(waves, found)
    gain, offset = conv.transfer_gain(differences, found)
    lines += [("gain_mv_per_mv", gain), ("offset_mv", offset)]

    # the two jots alternate, so a settling residual after each change shows as two thresholds
    thresholds = [conv.transfer_gain(differences[parity::2], found[parity::2])[1] for parity in (0, 1)]
    lines += [("threshold_first_jot_mv", thresholds[0]), ("threshold_second_jot_mv", thresholds[1]),
              ("jot_threshold_difference_mv", abs(thresholds[0] - thresholds[1]))]

    # threshold after a 1 less threshold after a 0: what the cta keeps of the previous conversion;
    # the discarded init conversion before the pattern has no step
    earlier = (0,) + tuple(intended[:-1])
    after = [[index for index, bit in enumerate(earlier) if bit == value] for value in (0, 1)]
    previous = [conv.transfer_gain(differences[group], [found[index] for index in group])[1] for group in after]
    lines.append(("memory_mv", previous[1] - previous[0]))
    a_reset = [waves.at("a", conversion.reset_end) for conversion in found]
    b_reset = [waves.at("b", conversion.reset_end) for conversion in found]
    for index, (a, b, difference) in enumerate(zip(a_reset, b_reset, differences), start=1):
        lines += [(f"a_reset_{index:02d}_v", a), (f"b_reset_{index:02d}_v", b),
                  (f"out_difference_{index:02d}_mv", 1e3 * difference)]
    # what the reset sources keep at the end of reset, switch included (design review G1)
    lines += [("a_source_headroom_v", vdd - max(a_reset)), ("b_sink_headroom_v", min(b_reset))]
    spread = 0.0
    for index in (0, 1, len(found) - 1):
        same = [difference for difference, bit in zip(differences, intended) if bit == intended[index]]
        spread = max(spread, abs(differences[index] / np.mean(same) - 1))
    lines.append(("r1_spread_pct", 100 * spread))
    return lines


def main():
    return run(measure, "column.dat")


if __name__ == "__main__":
    sys.exit(main())
