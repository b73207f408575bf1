#!/usr/bin/env python3
"""CTA-node noise in transient: python3 bench/block/cta_node_noise.py tt

ngspice's devices are silent in transient, so each of MP and MN, main and replica, gets a seeded
current source in parallel with its channel carrying the shot noise 2qI of its own current. The same
pattern runs once with the sources and once without, and the spread of the difference in out - outr
at the strobe over the gain is the CTA-node noise at the column. Cells from their schematics.
"""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.stats import chi2

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hatchreadout import conversions as conv  # noqa: E402
from hatchreadout import stimulus  # noqa: E402
from hatchreadout.waveforms import read  # noqa: E402

sys.path.insert(0, str(ROOT / "bench/block"))
from cta_shares import CORNERS, header  # noqa: E402

CELLS = ("sink", "sampler", "cta", "latch")
# the four channels whose noise the estimate's CTA-node term stands for: (instance, drain, source)
CHANNELS = (("xmp", "out", "a"), ("xmn", "out", "b"),
            ("xmp_replica", "outr", "a_replica"), ("xmn_replica", "outr", "b_replica"))
ELECTRON = 1.602176634e-19
HOLD = 1e-9
# the random sources' grid is set off the stimulus edges, because breakpoints that nearly coincide
# collapse ngspice's timestep
HOLD_DELAY = 0.37e-9
SIGNALS = ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col", "out", "outr")


def noisy_cta(text):
    """The cta netlist with a current meter on each channel's drain and a noise source across it."""
    lines = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        for name, drain, source in CHANNELS:
            if words and words[0].lower() == name:
                words[1] = f"{drain}_{name}"
                line = " ".join(words)
                lines += [f"vmeter_{name} {drain}_{name} {drain} 0",
                          f"vunit_{name} unit_{name} 0 dc 0 trrandom(2 {HOLD:g} {HOLD_DELAY:g} 1 0)",
                          # a 1 pA floor under the current keeps the source differentiable where a channel is off
                          f"bnoise_{name} {source} {drain} i = {{noise_scale}} * "
                          f"sqrt({ELECTRON:g} * (abs(i(vmeter_{name})) + 1e-12) / {HOLD:g}) * v(unit_{name})"]
        lines.append(line)
    found = sum(line.startswith("bnoise_") for line in lines)
    if found != len(CHANNELS):
        sys.exit(f"found {found} of the {len(CHANNELS)} channels in the cta netlist")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--conversions", type=int, default=48)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    _, vdd, _, passives = CORNERS[arguments.corner]

    folder = ROOT / "build/node_noise" / f"{arguments.corner}_seed{arguments.seed}"
    folder.mkdir(parents=True, exist_ok=True)
    netlists = []
    for cell in CELLS:
        path = ROOT / f"build/xschem/{cell}.spice"
        if not path.is_file():
            sys.exit(f"missing {path}: run make netlist")
        netlists.append(noisy_cta(path.read_text()) if cell == "cta" else path.read_text())
    (folder / "cells.spice").write_text("\n".join(netlists))
    # steps of 0 and 1 mV for the gain, then conversions without a step
    steps = (0, 1, 1, 0, 1, 0) + (0,) * arguments.conversions
    pattern = "\n".join(stimulus.pattern_bench(steps)) + "\n"
    (folder / "stimulus.spice").write_text(pattern)
    stop = float(re.search(r"\.param stop_time=([\d.eE+-]+)", pattern).group(1))
    sequencer = (ROOT / "spice/sequencer.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "sequencer.spice").write_text(sequencer)

    deck = [f"cta node noise at {arguments.corner}"] + header(arguments.corner, passives)
    deck += [".param noise_scale=0", f".option seed={arguments.seed}"]
    deck.append(f".include {folder / 'cells.spice'}")
    deck += [f".include {ROOT / 'spice' / name}" for name in ("column.spice", "jot.spice", "sources.spice")]
    deck += [f".include {folder / 'sequencer.spice'}", f".include {ROOT / 'spice/testbench.spice'}",
             f".include {folder / 'stimulus.spice'}", ".control", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9"]
    for scale in (0, 1):
        deck += [f"alterparam noise_scale={scale}", "reset", f"tran 0.5n {stop:.6g}",
                 "let out = v(xcolumn.out)", "let outr = v(xcolumn.outr)",
                 f"wrdata {folder / f'run{scale}.dat'} {' '.join(SIGNALS)}", "destroy all"]
    deck += [".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", str(folder / "deck.sp")], capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        sys.exit(f"ngspice failed, see {folder / 'ngspice.log'}")

    quiet, noisy = (read(folder / f"run{scale}.dat", SIGNALS) for scale in (0, 1))
    found = [conv.valid(conv.find(waves, vdd)) for waves in (quiet, noisy)]
    if len(found[0]) != len(steps) or len(found[1]) != len(found[0]):
        sys.exit(f"{len(found[0])} and {len(found[1])} valid conversions, {len(steps)} expected")
    gain, _ = conv.transfer_gain(conv.output_differences(quiet, found[0]), found[0])
    difference = conv.output_differences(noisy, found[1]) - conv.output_differences(quiet, found[0])
    spread = float(np.std(difference, ddof=1))
    count = len(difference)
    print(f"corner {arguments.corner}, seed {arguments.seed}: gain {gain:.3f}, {count} conversions")
    low, high = (spread / gain * math.sqrt((count - 1) / chi2.ppf(level, count - 1)) for level in (0.95, 0.05))
    print(f"out - outr spread {1e3 * spread:.4f} mV, at the column {1e6 * spread / gain:.1f} uV "
          f"(90 % interval {1e6 * low:.1f} to {1e6 * high:.1f} uV)")


if __name__ == "__main__":
    main()
