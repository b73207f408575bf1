import os
import sys

import numpy as np

from . import conversions as conv
from .benchio import run
from .noise import MIM, node_load
from .stimulus import COLUMN_BITS, COLUMN_PASSES
from .waveforms import MeasurementError, read

PHASES = ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col")
SUPPLIES = ("vdd", "vpre_p", "vpre_n", "vout", "ref", "vbias")
PROBES = ("a", "b", "ar", "br", "out", "outr")
METERS = ("i_vdd", "i_jot", "i_vss", "i_vpre_p", "i_vpre_n")
# probe and cta net of each reset node, and the sign of its travel during reset
RESET_NODES = {"a": ("a", 1), "ar": ("a_replica", 1), "b": ("b", -1), "br": ("b_replica", -1)}
# the last 5 ns of reset, and slots 4 and 5, where every reset source is off and no phase moves
RESET_WINDOW = (-7e-9, -2e-9)
IDLE_WINDOW = (20e-9, 45e-9)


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


def reset_end(waves, conversions, netlist, corner):
    """Each reset source's current, the level shifters' shares of it, and the shortfall of the current
    into each node against its source (CT dV/dt over the source current), at the end of reset.

    The A sources of main and replica are read together from the step of the vdd current when reset
    ends, and the B sinks from that of the vss current, so each is their mean. CT_A and CT_B have
    their bottom plates on vss, so their displacement current is taken out of the vss step."""
    def window(edges, conversion):
        return [conversion.reset_end + edge for edge in edges]

    def step(name, conversion):
        return waves.mean(name, *window(RESET_WINDOW, conversion)) - waves.mean(name, *window(IDLE_WINDOW, conversion))

    def slope(name, conversion, edges=RESET_WINDOW):
        grid = np.linspace(*window(edges, conversion), 11)
        return np.polyfit(grid, np.interp(grid, waves.time, waves[name]), 1)[0]

    capacitance = {probe: node_load(netlist, "cta", net, corner) for probe, (net, _) in RESET_NODES.items()}
    missing = [RESET_NODES[probe][0] for probe, value in capacitance.items() if not value]
    if missing:
        raise MeasurementError(f"no capacitance on cta.{', cta.'.join(missing)}")

    def displacement(conversion):
        return sum(capacitance[probe] * (slope(probe, conversion) - slope(probe, conversion, IDLE_WINDOW))
                   for probe in RESET_NODES)

    source = np.mean([abs(step("i_vdd", conversion)) / 2 for conversion in conversions])
    sink = np.mean([abs(step("i_vss", conversion) - displacement(conversion)) / 2 for conversion in conversions])
    if min(source, sink) < 1e-8:
        raise MeasurementError(f"no reset current: {1e6 * source:.3f} uA into A, {1e6 * sink:.3f} uA out of B")

    def level_shifter(meter, probes, conversion):
        # the clamp level also carries the gate displacement of MP, MPD (or MN, MND) as A (or B) moves;
        # slots 4 and 5 give its ratio to the node slope, with the level shifters switched out
        moving = [np.mean([slope(probe, conversion, edges) for probe in probes]) for edges in (RESET_WINDOW, IDLE_WINDOW)]
        if not moving[1]:
            raise MeasurementError(f"{' and '.join(probes)} do not move in slots 4 and 5")
        reset, idle = (waves.mean(meter, *window(edges, conversion)) for edges in (RESET_WINDOW, IDLE_WINDOW))
        return abs(reset - idle * moving[0] / moving[1])

    lines = [("a_source_ua", 1e6 * source), ("b_sink_ua", 1e6 * sink),
             ("mpd_share_pct", 100 * np.mean([level_shifter("i_vpre_p", ("a", "ar"), c) for c in conversions]) / (2 * source)),
             ("mnd_share_pct", 100 * np.mean([level_shifter("i_vpre_n", ("b", "br"), c) for c in conversions]) / (2 * sink))]
    shortfall = {}
    for probe, (net, sign) in RESET_NODES.items():
        current = source if net.startswith("a") else sink
        shortfall[probe] = 100 * capacitance[probe] * sign * np.mean([slope(probe, c) for c in conversions]) / current
        lines += [(f"ct_{probe}_pf", 1e12 * capacitance[probe]), (f"reset_end_{probe}_pct", shortfall[probe])]
    lines.append(("reset_end_pct", max(abs(value) for value in shortfall.values())))
    return lines


def measure(path, vdd, intended=COLUMN_BITS * COLUMN_PASSES, netlist=None):
    waves = read(path, PHASES + PROBES + METERS + tuple(f"p_{name}" for name in SUPPLIES))
    found = conv.valid(conv.find(waves, vdd))
    if not conv.both_orders(intended):
        raise MeasurementError("the pattern lacks six steps of each size in both orders")
    if len(found) < len(intended):
        raise MeasurementError(f"{len(found)} valid conversions, {len(intended)} intended")
    found = found[:len(intended)]
    conv.check_steps(found, intended)

    lines = [("correct_pct", conv.score(found, intended))]
    # active power and the reset currents over the last pass, the running column: power-down parks the
    # reset-source gates at vss, and the first conversions run strong while the gates return
    running = found[-len(COLUMN_BITS):]
    power = supply_power(waves, running[0].end - conv.CONVERSION, running[-1].end, vdd)
    lines.append(("power_uw", 1e6 * sum(power.values())))
    lines += [(f"power_{name}_uw", 1e6 * value) for name, value in power.items()]
    # the transfer, the headroom and the spread of out - outr over the first pass, return included
    found, intended = found[:len(COLUMN_BITS)], intended[:len(COLUMN_BITS)]
    lines.append(("peak_precharge_ua", 1e6 * peak_precharge(waves, found)))

    # charge-transfer gain from the first pass, and the spread of out - outr (design review R1)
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

    # signoff leaves the cells' netlist in the run folder; the reset reads CT_A and CT_B from it
    netlist = netlist or path.parent / "cells.spice"
    if not netlist.is_file():
        raise MeasurementError(f"missing {netlist}")
    corner = os.environ.get("SIGNOFF_CAP", "typ")
    if corner not in MIM:
        raise MeasurementError(f"unknown capacitor corner {corner}")
    lines += reset_end(waves, running, netlist.read_text(), corner)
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
