"""Bit error rate records from the model: python3 -m hatchreadout.records RUN_FOLDER PNG

RUN_FOLDER is the --out folder of `signoff sim signoff/hatchreadout.toml model --corner ...`.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model
from .waveforms import MeasurementError

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ENVIRONMENT = re.compile(r"^SIGNOFF_[A-Z_]*=")
READ_NOISE_MV = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30)
THRESHOLDS_MV = (0.3, 0.4, 0.5, 0.6, 0.7)
SPREADS_MV = (0.0, 0.2, 0.3, 0.6)


def read_figures(log):
    """Figures that one model run printed, every other line refused."""
    path = Path(log)
    if not path.is_file():
        raise MeasurementError(f"missing model run log {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or ENVIRONMENT.match(line):
            continue
        found = FIGURE.match(line)
        if not found:
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}")
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    model.figures_from(figures)
    return figures


def corner_figures(folder):
    runs = {}
    for corner in CORNERS:
        log = Path(folder) / "spec/model" / corner / "command.log"
        if log.is_file():
            runs[corner] = read_figures(log)
    if not runs:
        raise MeasurementError(f"no model run under {folder}")
    return runs


def table(header, rows):
    """An reStructuredText simple table."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def read_noise_table(runs):
    rows = []
    for read_noise in READ_NOISE_MV:
        rates = [100 * model.bit_error_rate(figures["model_threshold_mv"], read_noise, figures["model_noise_mv"])
                 for figures in runs.values()]
        rows.append([f"{read_noise:.2f}"] + [f"{rate:.3g} %" for rate in rates])
    return table(["Read noise (mV)"] + list(runs), rows)


def spread_table(figures):
    rows = []
    for threshold in THRESHOLDS_MV:
        rates = [100 * model.population_bit_error_rate(threshold, sigma, model.READ_NOISE_MV,
                                                       figures["model_noise_mv"]) for sigma in SPREADS_MV]
        rows.append([f"{threshold:.1f}"] + [f"{rate:.3g} %" for rate in rates])
    return table(["Median threshold (mV)"] + [f"Spread {sigma:.1f} mV" for sigma in SPREADS_MV], rows)


def plot(runs, png):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    read_noise = np.linspace(0.05, 0.3, 60)
    for corner, figures in runs.items():
        rates = [100 * model.bit_error_rate(figures["model_threshold_mv"], value, figures["model_noise_mv"])
                 for value in read_noise]
        left.semilogy(read_noise, rates, label=f"{corner}, {figures['model_threshold_mv']:.2f} mV")
    left.axvline(model.READ_NOISE_MV, color="grey", lw=0.6)
    left.axhline(1, color="grey", lw=0.6, ls="--")
    left.set_xlabel("jot read noise (mV rms)")
    left.set_ylabel("bit error rate (%)")
    left.legend(fontsize=7)

    typical = runs.get("tt", next(iter(runs.values())))
    thresholds = np.linspace(0.2, 0.8, 61)
    for sigma in SPREADS_MV:
        rates = [100 * model.population_bit_error_rate(value, sigma, model.READ_NOISE_MV, typical["model_noise_mv"])
                 for value in thresholds]
        right.semilogy(thresholds, rates, label=f"spread {sigma:.1f} mV")
    right.axhline(1, color="grey", lw=0.6, ls="--")
    right.set_xlabel("median threshold (mV)")
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        runs = corner_figures(argv[1])
    except (MeasurementError, model.ModelError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1
    print("Bit error rate against read noise, each corner's model threshold and circuit noise")
    print("\n".join(read_noise_table(runs)))
    print()
    print("Bit error rate against the median threshold and its spread over columns, 0.15 mV read noise, tt noise")
    print("\n".join(spread_table(runs.get("tt", next(iter(runs.values()))))))
    plot(runs, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
