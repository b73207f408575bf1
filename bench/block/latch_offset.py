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

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
NETLIST = pathlib.Path(__file__).resolve().parents[2] / "build/xschem/latch.spice"
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.62, -20), "ff_hot": ("ff", 1.98, 85)}


class OffsetError(Exception):
    pass


def write_deck(path, corner, samples, seed, span, steps, common, netlist=NETLIST, mismatch=True):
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
        f"Vcommon common 0 {common}",
        "",
        "* one strobe rise through the sequencer's 1 kOhm",
        f"Vstrobe strobe_source 0 pwl(0 0 5n 0 6n {vdd})",
        "Rstrobe strobe_source strobe 1k",
        "",
        "* each input on 60 fF behind 1 MOhm, floating through the decision as the cta output is",
    ]
    for k in range(samples):
        lines += [
            f"Vinp{k} inp_source{k} common dc 0",
            f"Vinn{k} common inn_source{k} dc 0",
            f"Rinp{k} inp_source{k} inp{k} 1meg",
            f"Rinn{k} inn_source{k} inn{k} 1meg",
            f"Cinp{k} inp{k} 0 60f",
            f"Cinn{k} inn{k} 0 60f",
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
    lines += ["  tran 0.05n 40n", f"  let half = {vdd / 2}"]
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
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("at least two samples are needed for a sigma")
    if not args.netlist.is_file():
        sys.exit(f"no netlist {args.netlist}")

    deck = pathlib.Path("latch_offset.sp")
    write_deck(deck, args.corner, args.samples, args.seed, args.span_mv * 1e-3, args.steps, args.common,
               args.netlist.resolve(), mismatch=not args.nominal)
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
