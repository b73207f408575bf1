#!/usr/bin/env python3
"""Threshold share of each device of the cta and the latch: python3 bench/block/cta_shares.py tt

Each MOSFET is shifted by a source in series with its gate and each MIM capacitor by a capacitor
in parallel, three kit sigmas either way, and the threshold is read from out - outr.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hatchreadout import conversions as conv  # noqa: E402
from hatchreadout.waveforms import read  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.62, -20), "ff_hot": ("ff", 1.98, 85)}
CELLS = {"cta": ROOT / "spice/cta.spice", "latch": ROOT / "build/xschem/latch.spice"}
OTHERS = [ROOT / "build/xschem/sink.spice", ROOT / "build/xschem/sampler.spice"]
SIGNALS = ("strobe", "transfer", "reset", "valid", "dout", "col", "out", "outr")

# per-device vth sigma of the kit, mV um (models_global), and the MIM's, % um
NFET_MV_UM, PFET_MV_UM, MIM_PCT_UM = 3.356, 5.856, 0.47
MIM_FF_PER_UM2 = 2.0


def sizes(line):
    return {key.lower(): float(value) for key, value in re.findall(r"\b(\w+)=([\d.eE+-]+)", line)}


def vth_sigma_mv(kind, width, length):
    if kind == "nfet":
        factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
        return NFET_MV_UM * factor / math.sqrt(width * length)
    return PFET_MV_UM / math.sqrt(width * length)


def instrument(cell, text):
    """The cell's netlist with a shift on every device, and the list of (parameter, 3 sigma, label)."""
    lines, shifts = [], []
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        name = words[0].lower() if words else ""
        if "fet_01v8" in model:
            size = sizes(line)
            kind = "nfet" if "nfet" in model else "pfet"
            parameter = f"shift_{cell}_{name}"
            gate = words[2]
            words[2] = f"{gate}__{name}"
            lines.append(" ".join(words))
            lines.append(f"vshift_{name} {gate}__{name} {gate} dc {{{parameter}}}")
            shifts.append((parameter, 3e-3 * vth_sigma_mv(kind, size["w"], size["l"]), f"{cell}.{name}", "V"))
        elif "cap_mim_m3_1" in model:
            size = sizes(line)
            area = size["w"] * size["l"] * size.get("m", 1)
            parameter = f"shift_{cell}_{name}"
            lines.append(line)
            lines.append(f"cshift_{name} {words[1]} {words[2]} {{{parameter}}}")
            capacitance = MIM_FF_PER_UM2 * area * 1e-15
            shifts.append((parameter, 3 * MIM_PCT_UM / 100 / math.sqrt(area) * capacitance, f"{cell}.{name}", "F"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", shifts


def write_deck(folder, corner, shifts, runs, stop):
    process, vdd, temp = CORNERS[corner]
    sequencer = (ROOT / "spice/sequencer.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "sequencer.spice").write_text(sequencer)
    lines = [f"threshold shares at {corner}", f".lib {KIT} {process}", f".temp {temp}", f".param vdd={vdd}",
             ".option num_threads=1"]
    lines += [f".param {parameter}=0" for parameter, _, _, _ in shifts]
    lines += [f".include {folder / 'cells.spice'}", f".include {ROOT / 'spice/column.spice'}",
              f".include {ROOT / 'spice/jot.spice'}", f".include {ROOT / 'spice/sources.spice'}",
              f".include {folder / 'sequencer.spice'}", f".include {ROOT / 'spice/testbench.spice'}",
              f".include {ROOT / 'build/bench/noise_stimulus.spice'}", "", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=8"]
    for index, (parameter, value) in enumerate(runs):
        if parameter:
            lines += [f"alterparam {parameter}={value:.6g}", "reset"]
        lines += [f"tran 0.5n {stop:.6g}", "let out = v(xcolumn.out)", "let outr = v(xcolumn.outr)",
                  f"wrdata {folder / f'run{index:03d}.dat'} {' '.join(SIGNALS)}", "destroy all"]
        if parameter:
            lines += [f"alterparam {parameter}=0"]
    lines += [".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")


def threshold(path, vdd):
    waves = read(path, SIGNALS)
    found = conv.valid(conv.find(waves, vdd))
    gain, offset = conv.transfer_gain(conv.output_differences(waves, found), found)
    return gain, offset


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", default="", help="regular expression on the device labels")
    arguments = parser.parse_args()
    vdd = CORNERS[arguments.corner][1]

    base = ROOT / "build/shares" / arguments.corner
    base.mkdir(parents=True, exist_ok=True)
    netlists, shifts = [], []
    for cell, path in CELLS.items():
        text, cell_shifts = instrument(cell, path.read_text())
        netlists.append(text)
        shifts += cell_shifts
    netlists += [path.read_text() for path in OTHERS]
    chosen = [shift for shift in shifts if re.search(arguments.only, shift[2])]

    stimulus = (ROOT / "build/bench/noise_stimulus.spice").read_text()
    stop = float(re.search(r"\.param stop_time=([\d.eE+-]+)", stimulus).group(1))
    runs = [("", 0.0)] + [(parameter, sign * value) for parameter, value, _, _ in chosen for sign in (1, -1)]
    chunks = [runs[index::arguments.jobs] for index in range(arguments.jobs)]
    folders = []
    for index, chunk in enumerate(chunks):
        folder = base / f"job{index}"
        folder.mkdir(exist_ok=True)
        (folder / "cells.spice").write_text("\n".join(netlists))
        write_deck(folder, arguments.corner, shifts, chunk, stop)
        folders.append(folder)

    def simulate(folder):
        result = subprocess.run(["ngspice", "-b", str(folder / "deck.sp")], capture_output=True, text=True)
        (folder / "ngspice.log").write_text(result.stdout + result.stderr)
        return result.returncode

    with ThreadPoolExecutor(arguments.jobs) as pool:
        codes = list(pool.map(simulate, folders))
    if any(codes):
        sys.exit(f"ngspice failed in {[str(f) for f, c in zip(folders, codes) if c]}")

    results = {}
    for folder, chunk in zip(folders, chunks):
        for index, (parameter, value) in enumerate(chunk):
            results[(parameter, value)] = threshold(folder / f"run{index:03d}.dat", vdd)
    gain, nominal = results[("", 0.0)]
    print(f"corner {arguments.corner}: gain {gain:.3f} mV/mV, threshold {nominal:.4f} mV")
    print(f"{'device':28s} {'3 sigma':>12s} {'share uV':>9s}")
    total = 0.0
    rows = []
    for parameter, value, label, unit in chosen:
        plus, minus = results[(parameter, value)][1], results[(parameter, -value)][1]
        share = abs(plus - minus) / 6
        total += share ** 2
        amount = f"{1e3 * value:.2f} mV" if unit == "V" else f"{1e15 * value:.3f} fF"
        rows.append((share, label, amount))
    for share, label, amount in sorted(rows, reverse=True):
        print(f"{label:28s} {amount:>12s} {1e3 * share:9.2f}")
    print(f"quadrature sum {1e3 * math.sqrt(total):.2f} uV")


if __name__ == "__main__":
    main()
