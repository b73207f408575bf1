import sys

from . import conversions as conv
from .benchio import run
from .stimulus import WAKEUP_AFTER, WAKEUP_BEFORE
from .waveforms import MeasurementError, crossings, read

RUN = 9


def wake_time(conversions, intended, wake):
    """Time from wake to the first valid decision, which must begin RUN correct ones.

    A wrong valid decision anywhere before the end of that run fails the measurement.
    """
    if len(conversions) < RUN:
        raise MeasurementError(f"{len(conversions)} valid decisions after wake, {RUN} needed")
    for index, (conversion, bit) in enumerate(zip(conversions[:RUN], intended)):
        if conversion.decision != bit:
            raise MeasurementError(f"valid decision {index} after wake is wrong")
    return conversions[0].strobe - wake


def measure(path, vdd):
    waves = read(path, ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col", "pd"))
    sleeps = crossings(waves.time, waves["pd"], vdd / 2, rising=True)
    wakes = crossings(waves.time, waves["pd"], vdd / 2, rising=False)
    if len(sleeps) != 1 or len(wakes) != 1 or not sleeps[0] < wakes[0]:
        raise MeasurementError("pd must rise once and fall once")
    found = conv.valid(conv.find(waves, vdd))
    before = [conversion for conversion in found if conversion.end < sleeps[0]]
    if len(before) < len(WAKEUP_BEFORE):
        raise MeasurementError(f"{len(before)} valid conversions before sleep")
    held = before[-1].decision
    if held != WAKEUP_BEFORE[-1] or held == WAKEUP_AFTER[0]:
        raise MeasurementError(f"held bit {held}: the first step after wake must be opposite to it")
    return woken(found, wakes[0])


def woken(conversions, wake):
    """wake_us from the valid conversions after wake, whose column steps must follow WAKEUP_AFTER."""
    after = [conversion for conversion in conversions if conversion.strobe > wake][:len(WAKEUP_AFTER)]
    if len(after) < len(WAKEUP_AFTER):
        raise MeasurementError(f"{len(after)} valid conversions after wake, {len(WAKEUP_AFTER)} needed")
    conv.check_steps(after, WAKEUP_AFTER)
    return [("wake_us", 1e6 * wake_time(after, WAKEUP_AFTER, wake))]


def main():
    return run(measure, "wakeup.dat")


if __name__ == "__main__":
    sys.exit(main())
