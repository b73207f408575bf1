"""Plots of a column run for the datasheet: python3 -m hatchreadout.plot COLUMN_DAT VDD PNG"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .waveforms import read


def main(argv):
    path, vdd, png = argv[1], float(argv[2]), argv[3]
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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
