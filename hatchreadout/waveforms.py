import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


class Waveforms:
    def __init__(self, time, signals):
        self.time = time
        self.signals = signals

    def __getitem__(self, name):
        try:
            return self.signals[name]
        except KeyError:
            raise MeasurementError(f"no signal {name}") from None

    def at(self, name, when):
        return float(np.interp(when, self.time, self[name]))

    def mean(self, name, start, stop):
        return window_mean(self.time, self[name], start, stop)


def read(path, required=(), scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few lines")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != scale:
        raise MeasurementError(f"{path}: no header with {scale} first")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: value not finite")
        rows.append(row)
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: {scale} goes backwards")
    signals = {name: data[:, column] for column, name in enumerate(names) if column}
    missing = [name for name in required if name.lower() not in signals]
    if missing:
        raise MeasurementError(f"{path}: missing signals {', '.join(missing)}")
    return Waveforms(time, signals)


def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_mean(time, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.3e} to {stop:.3e} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))


def emit(name, value):
    print(f"{name} = {value:.6g}")
