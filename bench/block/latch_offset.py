#!/usr/bin/env python3
"""Input-referred offset sigma of the latch from a fixed-seed mismatch run.

Every sample is its own latch instance in one deck, so the kit's per-instance
mismatch draws give independent samples from a single model load.
"""
import argparse
import os
import pathlib
import re
import statistics
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hatchreadout.waveforms import MeasurementError, crossings, read  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
NETLIST = ROOT / "build/xschem/latch.spice"
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.62, -20), "ff_hot": ("ff", 1.98, 85)}


# column timing: 500 ns conversions with the strobe from 425 ns to 500 ns
PERIOD, STROBE_RISE, STROBE_WIDTH = 500e-9, 425e-9, 75e-9
# the conversion ahead of the bisected one decides this difference, in V
PREVIOUS = (0.02,)


class OffsetError(Exception):
    pass


def column_common(path, step=5e-9):
    """Times and levels of (out + outr)/2 over the last whole conversion of a column run, from its start."""
    try:
        waves = read(path, ("strobe", "out", "outr"))
    except MeasurementError as error:
        raise OffsetError(str(error)) from None
    time, strobe = waves.time, waves["strobe"]
    rises = crossings(time, strobe, strobe.max() / 2)
    # the last rise may have no conversion after it, so the one before is used
    rises = [rise for rise in rises if rise - STROBE_RISE >= time[0] and rise + PERIOD - STROBE_RISE <= time[-1]]
    if not rises:
        raise OffsetError(f"{path}: no whole conversion around a strobe")
    start = rises[-1] - STROBE_RISE
    offsets = np.arange(0.0, PERIOD, step)
    common = (np.interp(start + offsets, time, waves["out"]) + np.interp(start + offsets, time, waves["outr"])) / 2
    return offsets, common


def write_deck(path, corner, samples, seed, span, steps, common, netlist=NETLIST, mismatch=True, column=None, load_ff=96.0):
    process, vdd, temp = CORNERS[corner]
    lines = [
        f"latch offset, {samples} {'mismatch' if mismatch else 'nominal'} samples at {corner}",
        f".option seed={seed} num_threads=1",
        f".lib {KIT} {process}",
        "* the corner section leaves MC_MM_SWITCH at 0, and 1 switches on the kit's",
        "* per-instance vth and mim draws at this corner, as its _mm sections do",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        f".include {netlist}",
        f".temp {temp}",
        "",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
    ]
    if column is None:
        lines += [
            f"Vcommon common 0 {common}",
            "Vprevious previous 0 0",
            "",
            "* one strobe rise through the sequencer's 1 kOhm",
            f"Vstrobe strobe_source 0 pwl(0 0 5n 0 6n {vdd})",
            "Rstrobe strobe_source strobe 1k",
            "",
            "* each input on 60 fF behind 1 MOhm, floating through the decision as the cta output is",
        ]
        source, load, stop = "1meg", "60f", 40e-9
    else:
        offsets, levels = column
        conversions = len(PREVIOUS) + 1
        points = " ".join(f"{(k * PERIOD + offset) * 1e9:.4g}n {level:.6g}"
                          for k in range(conversions) for offset, level in zip(offsets, levels))
        steps_previous = " ".join(f"{k * PERIOD * 1e9:.4g}n {value:g} {((k + 1) * PERIOD - 1e-9) * 1e9:.4g}n {value:g}"
                                  for k, value in enumerate(PREVIOUS))
        lines += [
            "* the column's common level of out and outr, conversion after conversion",
            f"Vcommon common 0 pwl({points})",
            "* the differences that the earlier conversions decide",
            f"Vprevious previous 0 pwl({steps_previous} {len(PREVIOUS) * PERIOD * 1e9 :.4g}n 0)",
            "",
            "* the sequencer's strobe through its 1 kOhm",
            f"Vstrobe strobe_source 0 pulse(0 {vdd} {STROBE_RISE * 1e9:.4g}n 1n 1n {(STROBE_WIDTH - 1e-9) * 1e9:.4g}n "
            f"{PERIOD * 1e9:.4g}n)",
            "Rstrobe strobe_source strobe 1k",
            "",
            f"* each input on the cta output's {load_ff:g} fF, which follows its source within 1 ns",
        ]
        source, load, stop = "10k", f"{load_ff:g}f", (conversions * PERIOD - 10e-9)
    for k in range(samples):
        lines += [
            f"Vinp{k} inp_middle{k} common dc 0",
            f"Einp{k} inp_source{k} inp_middle{k} previous 0 0.5",
            f"Vinn{k} common inn_middle{k} dc 0",
            f"Einn{k} inn_middle{k} inn_source{k} previous 0 0.5",
            f"Rinp{k} inp_source{k} inp{k} {source}",
            f"Rinn{k} inn_source{k} inn{k} {source}",
            f"Cinp{k} inp{k} 0 {load}",
            f"Cinn{k} inn{k} 0 {load}",
            f"Cdout{k} dout{k} 0 10f",
            f"X{k} inp{k} inn{k} strobe dout{k} vdd vss latch",
        ]

    lines += [
        "",
        ".control",
        f"let low = unitvec({samples})*(-{span})",
        f"let high = unitvec({samples})*{span}",
        "let step = 0",
        f"while step lt {steps}",
    ]
    for k in range(samples):
        lines += [
            f"  let middle = (low[{k}] + high[{k}])/2",
            f"  alter vinp{k} dc = middle/2",
            f"  alter vinn{k} dc = middle/2",
        ]
    lines += [f"  tran {0.05 if column is None else 0.5}n {stop * 1e9:.4g}n", f"  let half = {vdd / 2}"]
    for k in range(samples):
        lines += [
            f"  let middle = (low[{k}] + high[{k}])/2",
            f"  if v(dout{k})[length(time) - 1] gt half",
            f"    let high[{k}] = middle",
            "  else",
            f"    let low[{k}] = middle",
            "  end",
        ]
    lines += [
        "  destroy all",
        "  let step = step + 1",
        "end",
        "let offset = (low + high)/2*1e3",
        "let k = 0",
        f"while k lt {samples}",
        "  let value = offset[k]",
        '  echo "offset_mv$&k = $&value"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def summarize(log, samples, span_mv, steps):
    """Figures from the ngspice log: every offset, mean, sigma and the samples left unbracketed."""
    offsets = {}
    for index, value in re.findall(r"^offset_mv(\d+) = (\S+)$", log, re.M):
        try:
            offsets[int(index)] = float(value)
        except ValueError:
            raise OffsetError(f"offset_mv{index} is not a number: {value!r}")
    if sorted(offsets) != list(range(samples)):
        raise OffsetError(f"{len(offsets)} of {samples} offsets printed")
    values = [offsets[k] for k in range(samples)]

    # a sample that ends within one resolution step of the range edge was not bracketed
    resolution = 2 * span_mv / 2 ** steps
    unbracketed = sum(abs(value) > span_mv - resolution for value in values)
    lines = [(f"offset_mv{k}", value) for k, value in enumerate(values)]
    lines += [
        ("offset_mean_mv", statistics.mean(values)),
        ("offset_sigma_mv", statistics.stdev(values)),
        ("offset_resolution_mv", resolution),
        ("unbracketed", unbracketed),
    ]
    return lines, unbracketed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--common", type=float, default=0.75, help="input common mode, V")
    parser.add_argument("--span-mv", type=float, default=25.0, help="bisection range, +/- mV")
    parser.add_argument("--steps", type=int, default=10)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--nominal", action="store_true",
                        help="mismatch off, for the systematic offset of a drawn cell")
    parser.add_argument("--column", type=pathlib.Path,
                        help="column testbench waveform (column.dat) whose out and outr the inputs follow, "
                             "with one decision ahead of the bisected one")
    parser.add_argument("--load-ff", type=float, default=96.0, help="with --column, capacitance of out and outr")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("at least two samples are needed for a sigma")
    if not args.netlist.is_file():
        sys.exit(f"no netlist {args.netlist}")

    column = None
    if args.column:
        try:
            column = column_common(args.column)
        except (OSError, OffsetError) as error:
            sys.exit(str(error))
    deck = pathlib.Path("latch_offset.sp")
    write_deck(deck, args.corner, args.samples, args.seed, args.span_mv * 1e-3, args.steps, args.common,
               args.netlist.resolve(), mismatch=not args.nominal, column=column, load_ff=args.load_ff)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    pathlib.Path("latch_offset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit("ngspice failed, see latch_offset.log")
    try:
        lines, unbracketed = summarize(run.stdout, args.samples, args.span_mv, args.steps)
    except OffsetError as error:
        sys.exit(f"{error}, see latch_offset.log")
    for name, value in lines:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    if unbracketed:
        sys.exit("some samples lie outside the bisection range")


if __name__ == "__main__":
    main()
