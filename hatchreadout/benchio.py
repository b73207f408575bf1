import os
import sys
from pathlib import Path

from .waveforms import MeasurementError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def run(measure, data_name=None):
    """Entry point for a post script: prints figures, or fails with the reason and prints none.

    measure gets the named waveform file in the run folder, or the folder itself.
    """
    try:
        folder = run_folder()
        lines = measure(folder / data_name if data_name else folder, supply())
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0
