import sys

from .benchio import run
from .waveforms import read

SETTLE = 5e-6
SOURCES = ("vdd", "vpre_p", "vpre_n", "vout", "ref", "vbias")


def measure(path, vdd):
    waves = read(path, tuple(f"i_{name}" for name in SOURCES) + ("i_jot", "ibias"))
    stop = float(waves.time[-1])
    currents = {name: abs(waves.mean(f"i_{name}", SETTLE, stop)) for name in SOURCES}
    lines = [("current_na", 1e9 * sum(currents.values()))]
    lines += [(f"current_{name}_na", 1e9 * value) for name, value in currents.items()]
    lines += [("jot_supply_na", 1e9 * abs(waves.mean("i_jot", SETTLE, stop))),
              ("ibias_v", waves.mean("ibias", SETTLE, stop))]
    return lines


def main():
    return run(measure, "powerdown.dat")


if __name__ == "__main__":
    sys.exit(main())
