import sys

import numpy as np

from . import conversions as conv
from .benchio import run
from .stimulus import TRANSFER_FALLS
from .waveforms import MeasurementError, read

SIGNALS = ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col", "out", "outr")


def curve(path, vdd):
    """Column fall in mV, out - outr at the strobe in mV and the decision, one entry per valid conversion."""
    waves = read(path, SIGNALS)
    found = conv.valid(conv.find(waves, vdd))
    if len(found) != len(TRANSFER_FALLS):
        raise MeasurementError(f"{len(found)} valid conversions, {len(TRANSFER_FALLS)} expected")
    falls = -conv.as_array(found, "step_mv")
    differences = 1e3 * conv.output_differences(waves, found)
    return falls, differences, conv.as_array(found, "decision")


def measure(path, vdd):
    falls, differences, decisions = curve(path, vdd)
    # the gain and crossing from the falls within a photoelectron of the threshold
    near = np.abs(falls - 0.5) <= 1.0
    gain, offset = np.polyfit(falls[near], differences[near], 1)
    residual = differences[near] - (gain * falls[near] + offset)
    return [("gain", gain), ("crossing_mv", -offset / gain),
            ("nonlinearity_mv", float(np.max(np.abs(residual)))), ("ones", int(decisions.sum()))]


def main():
    return run(measure, "transfer.dat")


if __name__ == "__main__":
    sys.exit(main())
