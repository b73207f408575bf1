"""Input-referred noise estimate of the column, from .noise and sampled kT/C.

ngspice has no periodic noise analysis and its devices are silent in transient,
so the figure is an estimate built from the terms below.
"""
import os
import re
import sys

import numpy as np

from . import conversions as conv
from .benchio import run
from .waveforms import MeasurementError, crossings, read

BOLTZMANN = 1.380649e-23
# parts of one device's noise, which its total already holds
PARTS = re.compile(r"\.(id|1overf|ig[bds]|rb[a-z]{2}|r[dgs])$|_(1overf|thermal)$")
# cap_mim_m3_1 of the kit: capacitance per area and the growth of each side, per cap corner
MIM = {"typ": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}


def capacitors(netlist, subcircuit, corner="typ"):
    """Each capacitor of one subcircuit as (node, node, farads, mim), MIM and extracted wiring."""
    area, growth = MIM[corner]
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subcircuit
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "sky130_fd_pr__cap_mim_m3_1" in words:
            values = {key.lower(): value for key, value in re.findall(r"(\w+)=([\d.eE+-]+)", line)}
            width, length = float(values["w"]), float(values["l"])
            yield words[1], words[2], area * (width + growth) * (length + growth) * float(values.get("m", 1)), True
        elif inside and words[0][0].lower() == "c" and len(words) >= 4:
            yield words[1], words[2], float(words[3]), False


def node_load(netlist, subcircuit, node, corner="typ"):
    """Every capacitance from one node of a subcircuit, MIM and extracted wiring."""
    return sum(value for first, second, value, _ in capacitors(netlist, subcircuit, corner)
               if node in (first, second))


def mim_capacitance(netlist, subcircuit, node, corner="typ"):
    """Sum of the cap_mim_m3_1 capacitance on one node of one subcircuit."""
    total = sum(value for first, second, value, mim in capacitors(netlist, subcircuit, corner)
                if mim and node in (first, second))
    if not total:
        raise MeasurementError(f"no capacitor on {subcircuit}.{node}")
    return total


def tail_fit(time, voltage, start, stop):
    """n*Ut and t0 of a subthreshold tail, dV/dt = -+ n*Ut/(t - start + t0), fitted over [start, stop]."""
    grid = np.linspace(start + 0.1 * (stop - start), stop, 40)
    slope = np.gradient(np.interp(grid, time, voltage), grid)
    if np.any(slope == 0) or np.any(np.sign(slope) != np.sign(slope[0])):
        raise MeasurementError("tail is not monotonic")
    inverse = np.abs(1 / slope)
    gain, offset = np.polyfit(grid - start, inverse, 1)
    if gain <= 0:
        raise MeasurementError("tail does not slow down")
    return 1 / gain, offset / gain


def settled_fraction(start, stop, t0):
    """Share of a step at `start` that reaches the output by `stop`, times from the end of reset."""
    return (stop - start) / (stop + t0)


def measure(folder, vdd):
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    corner = os.environ.get("SIGNOFF_CAP", "typ")
    if corner not in MIM:
        raise MeasurementError(f"unknown capacitor corner {corner}")
    kt = BOLTZMANN * temperature
    thermal = kt / 1.602176634e-19

    waves = read(folder / "noise_transient.dat",
                 ("strobe", "transfer", "reset", "valid", "dout", "col", "clamp_phase", "precharge",
                  "a", "b", "out", "outr"))
    found = conv.valid(conv.find(waves, vdd))
    if len(found) < 4:
        raise MeasurementError(f"{len(found)} valid conversions, 4 needed")
    last = found[-1]
    half = vdd / 2
    clamp_end = crossings(waves.time, waves["clamp_phase"], half, rising=False)
    precharge_end = crossings(waves.time, waves["precharge"], half, rising=False)
    clamp_end = clamp_end[clamp_end > last.reset_end][0]
    precharge_end = precharge_end[precharge_end > last.reset_end][0]

    # tails of MP and MN while in and out are held
    n_ut_p, t0_p = tail_fit(waves.time, waves["a"], last.reset_end, clamp_end)
    n_ut_n, t0_n = tail_fit(waves.time, waves["b"], last.reset_end, clamp_end)
    transfer = last.transfer - last.reset_end
    strobe = last.strobe - last.reset_end
    f_p = settled_fraction(transfer, strobe, t0_p)
    f_n = settled_fraction(transfer, strobe, t0_n)

    if not (folder / "cells.spice").is_file():
        raise MeasurementError(f"missing {folder / 'cells.spice'}")
    netlist = (folder / "cells.spice").read_text()
    ct_a = mim_capacitance(netlist, "cta", "a", corner)
    ct_b = mim_capacitance(netlist, "cta", "b", corner)
    cs_p = mim_capacitance(netlist, "cta", "in_p", corner)
    cs_n = mim_capacitance(netlist, "cta", "in_n", corner)
    current_p = ct_a * n_ut_p / (transfer + t0_p)

    # effective gain from the steps of the run
    differences = conv.output_differences(waves, found, guard=0.5e-9)
    gain = abs(conv.transfer_gain(differences, found)[0])
    output_capacitance = (ct_a * f_p + ct_b * f_n) / gain

    # charge that a column fall moves onto out through MP and MN, read from A and B between the transfer
    # and the strobe; the gate nodes follow their sources through Cgs, so it falls short of f times CT
    load_a, load_b = (node_load(netlist, "cta", node, corner) for node in ("a", "b"))

    def moved(conversion):
        start, stop = conversion.transfer - conv.EDGE_GUARD, conversion.strobe - conv.EDGE_GUARD
        return load_a * (waves.at("a", start) - waves.at("a", stop)) - load_b * (waves.at("b", stop) - waves.at("b", start))

    signal_charge = np.polyfit(-conv.as_array(found, "step_mv"), [moved(c) for c in found], 1)[0]

    terms = {}
    # CTA nodes of main and replica
    terms["cta_nodes"] = np.sqrt(2 * kt * (ct_a * n_ut_p / thermal * f_p + ct_b * n_ut_n / thermal * f_n)) / (
        ct_a * f_p + ct_b * f_n)
    # clamp kT/C of main and replica, less what the first interrogation absorbs before out floats
    absorbed = settled_fraction(clamp_end - last.reset_end, precharge_end - last.reset_end, (t0_p + t0_n) / 2)
    # each gate's clamp weighs by its device's share of the transferred charge
    share_p = ct_a * f_p / (ct_a * f_p + ct_b * f_n)
    terms["clamp"] = np.sqrt(2 * kt * (share_p ** 2 / cs_p + (1 - share_p) ** 2 / cs_n)) * (1 - absorbed)
    # sink through the follower, double sampled from clamp release to strobe
    spectra = read(folder / "noise_spectra.dat", scale="frequency")
    frequency = spectra.time
    interval = last.strobe - clamp_end
    weight = 4 * np.sin(np.pi * frequency * interval) ** 2

    def sampled(prefix):
        names = [name for name in spectra.signals
                 if name.startswith("onoise") and f".{prefix}." in name and not PARTS.search(name)]
        if not names:
            raise MeasurementError(f"no noise contribution from {prefix}")
        density = sum(spectra[name] ** 2 for name in names)
        return float(np.sqrt(np.trapezoid(density * weight, frequency)))

    terms["sink"] = sampled("xnoise_sink")
    # out and outr sampled when precharge opens, over the gain
    terms["output"] = np.sqrt(2 * kt / output_capacitance) / gain

    total = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    lines = [("input_noise_mv", 1e3 * total)]
    lines += [(f"noise_{name}_uv", 1e6 * value) for name, value in terms.items()]
    lines += [("jot_follower_uv", 1e6 * sampled("xnoise_jot")),
              ("f_p", f_p), ("f_n", f_n), ("n_p", n_ut_p / thermal), ("n_n", n_ut_n / thermal),
              ("t0_p_ns", 1e9 * t0_p), ("t0_n_ns", 1e9 * t0_n), ("transfer_current_na", 1e9 * current_p),
              ("gain", gain), ("output_capacitance_ff", 1e15 * output_capacitance),
              ("signal_charge_fc_per_mv", 1e15 * signal_charge)]
    return lines


def main():
    return run(measure)


if __name__ == "__main__":
    sys.exit(main())
