#!/usr/bin/env python3
"""Hand model of the reset sources' threshold shares: python3 bench/block/reset_model.py tt

Reads the column and noise testbenches' figures at the corner from their signoff sim run folders
(the drawn core by default, or runs made with --schematic --out build/signoff/schematic-BENCH when
given --schematic), and takes the reset sources' current per e-fold of gate voltage from a DC sweep of the kit devices
at their drawn sizes.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench/block"))

from cta_shares import devices  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.62, -20), "ff_hot": ("ff", 1.98, 85)}
RUNS = {False: ROOT / "build/signoff/hatchreadout.sim.", True: ROOT / "build/signoff/schematic-"}
THERMAL_PER_K = 1.380649e-23 / 1.602176634e-19

# reset source and sink: cta instance, model and kit vth sigma in mV um
SOURCES = {
    "a": ("source_a", "pfet", 5.856),
    "b": ("sink_b", "nfet", 3.356),
}
# times from the end of reset: out floats at slot 8 and the latch strobes at slot 17
FLOAT_NS, STROBE_NS, RESET_NS = 100.0, 325.0, 100.0


def figures(bench, corner, schematic):
    log = Path(f"{RUNS[schematic]}{bench}") / f"spec/{bench}/{corner}/post.log"
    if not log.is_file():
        sys.exit(f"missing {log}: run signoff sim signoff/hatchreadout.toml {bench} --corner {corner}"
                 + f" --schematic --out build/signoff/schematic-{bench}" * schematic)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)}


def device_size(netlist, name):
    """W, L and fingers of one instance in the cta's netlist."""
    values = next((size for found, _, _, size in devices(netlist) if found == f"x{name}".lower()), None)
    if values is None:
        raise ValueError(f"no instance X{name} in the cta netlist")
    if not {"w", "l"} <= values.keys():
        raise ValueError(f"X{name} has no W or L")
    return values["w"], values["l"], int(values.get("nf", 1))


def vth_sigma_mv(kind, width, length, unit):
    sigma = unit / math.sqrt(width * length)
    if kind == "nfet":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return sigma


def gm_over_id(corner, kind, width, length, fingers, drain, current):
    """gm/Id in 1/V of the device with source and body on their rail, at the given drain voltage and current."""
    process, vdd, temp = CORNERS[corner]
    rail = vdd if kind == "pfet" else 0.0
    sweep = f"dc vgate {vdd - 0.1:.3f} {vdd - 1.2:.3f} -0.002" if kind == "pfet" else "dc vgate 0.1 1.2 0.002"
    with tempfile.TemporaryDirectory() as folder:
        data = Path(folder) / "sweep.dat"
        deck = [f"{kind} reset source sweep at {corner}", f".lib {KIT} {process}", f".temp {temp}",
                f"vrail rail 0 {rail}", f"vdrain drain 0 {drain}", "vgate gate 0 0",
                f"xdevice drain gate rail rail sky130_fd_pr__{kind}_01v8 W={width} L={length} nf={fingers}",
                ".control", "set wr_singlescale", sweep, f"wrdata {data} abs(i(vdrain))", ".endc", ".end"]
        (Path(folder) / "deck.sp").write_text("\n".join(deck) + "\n")
        done = subprocess.run(["ngspice", "-b", str(Path(folder) / "deck.sp")], capture_output=True, text=True)
        if done.returncode or not data.is_file():
            sys.exit(f"ngspice failed on the {kind} sweep:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        gate, drain_current = np.loadtxt(data, skiprows=1, unpack=True)
    log_current = np.log(drain_current)
    slope = np.abs(np.gradient(log_current, gate))
    return float(np.interp(math.log(current), log_current, slope))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--schematic", action="store_true", help="read the runs of the schematic cta and latch")
    arguments = parser.parse_args()
    corner = arguments.corner
    column, noise = (figures(bench, corner, arguments.schematic) for bench in ("column", "noise"))
    thermal = THERMAL_PER_K * (CORNERS[corner][2] + 273.15)
    # charge that 1 mV at the column moves onto out through MP and MN by the strobe, as the noise
    # testbench reads it from A and B
    charge_per_mv = 1e-15 * noise["signal_charge_fc_per_mv"]
    vdd = CORNERS[corner][1]

    print(f"corner {corner}: {1e15 * charge_per_mv:.3f} fC on out per mV at the column")
    print(f"{'side':5s} {'I_src uA':>9s} {'gm/I 1/V':>9s} {'sigma I %':>10s} {'s mV':>6s} {'t0 ns':>6s} "
          f"{'x':>6s} {'T/tau':>6s} {'gain':>6s} {'mV per dI/I':>12s} {'share uV':>9s}")
    # the drawn cell carries the schematic's sizes (LVS), so both read them from its netlist
    cells = (ROOT / "build/xschem/cta.spice").read_text()
    for side, (name, kind, unit) in SOURCES.items():
        width, length, fingers = device_size(cells, name)
        probe = "n" if side == "b" else "p"
        current = 1e-6 * column[f"{side}_source_ua" if side == "a" else "b_sink_ua"]
        capacitance = 1e-12 * column[f"ct_{side}_pf"]
        reached = 1 - column[f"reset_end_{side}_pct"] / 100
        drain = vdd - column["a_source_headroom_v"] if side == "a" else column["b_sink_headroom_v"]
        slope_per_efold = noise[f"n_{probe}"] * thermal
        t0 = 1e-9 * noise[f"t0_{probe}_ns"]
        # tail charge on out from the float to the strobe, and its change with the current at the end of reset
        tail = capacitance * slope_per_efold * t0 * (1 / (1e-9 * FLOAT_NS + t0) - 1 / (1e-9 * STROBE_NS + t0))
        per_unit = 1e-3 * tail / charge_per_mv
        # a reset that stops short passes the source's spread on with gain; the start current is the tail
        # at the end of the previous conversion
        tau = capacitance * slope_per_efold / current
        start = t0 / (1e-9 * (500 - RESET_NS) + t0) * reached
        gain = 1 + (1 - reached) * 1e-9 * RESET_NS / tau - (1 - reached) / (1 - start)
        conductance = gm_over_id(corner, kind, width, length, fingers, drain, current)
        spread = vth_sigma_mv(kind, width, length, unit) * 1e-3 * conductance
        share = per_unit * spread * gain
        print(f"{side:5s} {1e6 * current:9.3f} {conductance:9.2f} {100 * spread:10.3f} {1e3 * slope_per_efold:6.1f} "
              f"{1e9 * t0:6.1f} {reached:6.3f} {1e-9 * RESET_NS / tau:6.2f} {gain:6.3f} {1e3 * per_unit:12.2f} "
              f"{1e6 * share:9.1f}")


if __name__ == "__main__":
    main()
