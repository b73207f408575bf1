"""Datasheet plots from signoff runs: python3 -m hatchreadout.plot KIND RUN PNG

KIND is column (RUN a column.dat), transfer, threshold or wakeup (RUN the --out folder of the
signoff sim run named in the datasheet).
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import conversions as conv
from .transfer import curve
from .waveforms import MeasurementError, crossings, read

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
THRESHOLD = re.compile(r"^threshold_mv = (\S+)$", re.M)


def column(path, png, vdd=1.8):
    waves = read(path, ("col", "out", "outr", "dout", "a", "b"))
    time = waves.time * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time, waves["col"], lw=0.8)
    axes[0].set_ylabel("col (V)")
    axes[1].plot(time, waves["a"], lw=0.8, label="A")
    axes[1].plot(time, waves["b"], lw=0.8, label="B")
    axes[1].set_ylabel("CTA (V)")
    axes[1].legend(loc="right", fontsize=7)
    axes[2].plot(time, 1e3 * (waves["out"] - waves["outr"]), lw=0.8)
    axes[2].set_ylabel("out - outr (mV)")
    axes[2].set_ylim(-40, 40)
    axes[3].plot(time, waves["dout"] / vdd, lw=0.8)
    axes[3].set_ylabel("dout")
    axes[3].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def transfer(run, png):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    drawn = 0
    for corner, vdd in CORNERS.items():
        path = Path(run) / "spec/transfer" / corner / "transfer.dat"
        if not path.is_file():
            continue
        falls, differences, decisions = curve(path, vdd)
        order = np.argsort(falls)
        line, = axis.plot(falls[order], differences[order], marker=".", lw=0.8, label=corner)
        ones = decisions[order] == 1
        axis.plot(falls[order][ones], differences[order][ones], "o", mfc="none", color=line.get_color(), ms=6)
        drawn += 1
    if not drawn:
        raise MeasurementError(f"no transfer runs under {run}")
    axis.axhline(0, color="grey", lw=0.6)
    axis.axvline(0.5, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("column fall (mV)")
    axis.set_ylabel("out - outr at the strobe (mV)")
    axis.legend(fontsize=7, title="circles: dout = 1", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def sample_thresholds(run, corner):
    values = []
    for folder in sorted(Path(run).glob(f"spec/threshold/{corner}_sample_*")):
        log = folder / "post.log"
        found = THRESHOLD.search(log.read_text()) if log.is_file() else None
        if not found:
            raise MeasurementError(f"{folder} has no threshold")
        values.append(float(found.group(1)))
    return np.array(values)


def threshold(run, png):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    bins = np.arange(-1.5, 2.55, 0.1)
    drawn = 0
    for corner in ("tt", "ss_cold"):
        values = sample_thresholds(run, corner)
        if not len(values):
            continue
        axis.hist(values, bins=bins, alpha=0.6,
                  label=f"{corner}: mean {values.mean():.2f} mV, sigma {values.std(ddof=1):.2f} mV, {len(values)} samples")
        drawn += 1
    if not drawn:
        raise MeasurementError(f"no threshold samples under {run}")
    for limit in (0.3, 0.7):
        axis.axvline(limit, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("threshold at the column (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def wakeup(run, png, corner="ss_cold"):
    vdd = CORNERS[corner]
    path = Path(run) / "spec/wakeup" / corner / "wakeup.dat"
    waves = read(path, ("pd", "valid", "dout", "col", "out", "outr", "bias", "strobe", "transfer", "precharge",
                        "reset"))
    falling = crossings(waves.time, waves["pd"], vdd / 2, rising=False)
    if not len(falling):
        raise MeasurementError("pd never falls")
    release = falling[-1]
    window = (waves.time > release - 0.3e-6) & (waves.time < release + 4.5e-6)
    time = (waves.time[window] - release) * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(time, waves["pd"][window] / vdd, lw=0.8, label="pd")
    axes[0].plot(time, waves["valid"][window] / vdd + 1.2, lw=0.8, label="valid")
    axes[0].set_yticks([])
    axes[0].legend(loc="right", fontsize=7)
    axes[1].plot(time, waves["bias"][window], lw=0.8)
    axes[1].set_ylabel("bias (V)")
    axes[2].plot(time, 1e3 * (waves["out"][window] - waves["outr"][window]), lw=0.8)
    axes[2].set_ylabel("out - outr (mV)")
    axes[2].set_ylim(-40, 40)
    axes[3].plot(time, waves["dout"][window] / vdd, lw=0.8)
    for found in conv.valid(conv.find(waves, vdd)):
        if release < found.strobe < release + 4.5e-6:
            axes[3].plot((found.strobe - release) * 1e6, 1.1, "v", color="black", ms=4)
    axes[3].set_ylabel("dout")
    axes[3].set_xlabel("time from pd release (us)")
    figure.tight_layout()
    figure.savefig(png, dpi=80)


KINDS = {"column": column, "transfer": transfer, "threshold": threshold, "wakeup": wakeup}


def main(argv):
    if len(argv) != 4 or argv[1] not in KINDS:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        KINDS[argv[1]](argv[2], argv[3])
    except MeasurementError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
