import sys

from . import conversions as conv
from .benchio import run
from .waveforms import MeasurementError, read

WARM_UP = 3
TRIALS = 9


def measure(path, vdd):
    waves = read(path, ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col"))
    found = conv.valid(conv.find(waves, vdd))
    if len(found) < WARM_UP + TRIALS:
        raise MeasurementError(f"{len(found)} valid conversions, {WARM_UP + TRIALS} needed")
    trials = found[WARM_UP:WARM_UP + TRIALS]

    # a column fall larger than the threshold decides 1
    above = [-trial.step_mv for trial in trials if trial.decision == 1]
    below = [-trial.step_mv for trial in trials if trial.decision == 0]
    if not above or not below:
        raise MeasurementError("the search never crossed the threshold")
    if min(above) <= max(below):
        raise MeasurementError(
            f"decisions disagree: {min(above):.4f} mV decided 1, {max(below):.4f} mV decided 0")
    return [("threshold_mv", (min(above) + max(below)) / 2),
            ("threshold_bracket_mv", min(above) - max(below))]


def main():
    return run(measure, "threshold.dat")


if __name__ == "__main__":
    sys.exit(main())
