import sys

from . import conversions as conv
from .benchio import run
from .waveforms import MeasurementError, crossings, read
from .wakeup import woken

SIGNALS = ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col", "pd", "supply")
# the supply counts as off below this fraction of its level and as up above the other
SUPPLY_OFF = 0.05
SUPPLY_UP = 0.99


def measure(path, vdd):
    waves = read(path, SIGNALS)
    if waves["supply"][0] > SUPPLY_OFF * vdd:
        raise MeasurementError(f"supply starts at {waves['supply'][0]:.3f} V, not from 0 V")
    if waves["pd"][0] < vdd / 2 or len(crossings(waves.time, waves["pd"], vdd / 2, rising=True)):
        raise MeasurementError("pd must be high from the start until it falls")
    wakes = crossings(waves.time, waves["pd"], vdd / 2, rising=False)
    if len(wakes) != 1:
        raise MeasurementError(f"pd falls {len(wakes)} times, once needed")
    if waves.at("supply", wakes[0]) < SUPPLY_UP * vdd:
        raise MeasurementError("pd falls before the supply is up")

    # no bit is held after a power-up, and the alternating pattern fails a stuck dout within two decisions
    return woken(conv.valid(conv.find(waves, vdd)), wakes[0])


def main():
    return run(measure, "powerup.dat")


if __name__ == "__main__":
    sys.exit(main())
