# ----------------------------------------------------------------------------
# measure.py    crossings, slews, charge and energy from waveforms
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from scarpad import ScarpadError


class Waveforms:
    """Columns of an ngspice wrdata file written with wr_singlescale."""

    def __init__(self, path, names):
        path = Path(path)
        if not path.is_file():
            raise ScarpadError(f"waveform file {path} was not written")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise ScarpadError(f"waveform file {path}: cannot read ({error})") from None
        if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
            raise ScarpadError(f"waveform file {path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                               f"expected {len(names) + 1} columns")
        self.time = data[:, 0]
        if not np.all(np.diff(self.time) >= 0) or not np.all(np.isfinite(data)):
            raise ScarpadError(f"waveform file {path}: time runs backwards or a value is not finite")
        self.columns = {name: data[:, index + 1] for index, name in enumerate(names)}

    def __getitem__(self, name):
        return self.columns[name]


def crossing(time, values, level, direction, start, stop):
    """First time in [start, stop] at which values cross level, rising
    (direction +1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ScarpadError(f"direction {direction} is neither rising nor falling")
    if not time[0] <= start < stop <= time[-1]:
        raise ScarpadError(f"window {start:.4g} to {stop:.4g} s lies outside the run, "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    above = (values - level) * direction > 0
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        t0, t1 = time[index], time[index + 1]
        if t1 < start:
            continue
        v0, v1 = values[index], values[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if when > stop:
            break
        if when >= start:
            return float(when)
    word = "rise" if direction == 1 else "fall"
    raise ScarpadError(f"does not {word} through {level:.4g} V between {start:.4g} and {stop:.4g} s")


def slew(time, values, low, high, direction, start, stop):
    """Time from the first threshold to the second in the edge's sense."""
    first, second = (low, high) if direction == 1 else (high, low)
    begin = crossing(time, values, first, direction, start, stop)
    end = crossing(time, values, second, direction, start, stop)
    if end < begin:
        raise ScarpadError(f"the window from {start:.4g} s starts inside an edge")
    return end - begin


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise ScarpadError(f"window {start:.4g} to {stop:.4g} s lies outside the run, "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)))


def settled(time, values, target, tolerance, at):
    """Whether values lie within tolerance of target at time at."""
    return abs(float(np.interp(at, time, values)) - target) <= tolerance
