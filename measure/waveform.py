"""Reader for ngspice wrdata tables and waveform primitives."""

import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A simulation record that cannot be measured."""


class Table:
    """Columns of one wrdata record, looked up by vector name."""

    def __init__(self, names, data, source="record"):
        self.names = list(names)
        self.data = data
        self.source = source
        self.index = {}
        for position, name in enumerate(self.names):
            key = name.lower()
            self.index.setdefault(key, position)
            # ngspice writes a bare node as v(node), so accept both spellings
            voltage = re.fullmatch(r"v\((.+)\)", key)
            if voltage:
                self.index.setdefault(voltage.group(1), position)

    def __contains__(self, name):
        return name.lower() in self.index

    def __getitem__(self, name):
        try:
            return self.data[:, self.index[name.lower()]]
        except KeyError:
            raise WaveformError(f"{self.source}: no column '{name}'") from None

    @property
    def time(self):
        return self["time"]

    def require(self, names):
        missing = [name for name in names if name not in self]
        if missing:
            raise WaveformError(f"{self.source}: missing columns {', '.join(missing)}")


def parse_table(text, source="record"):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{source}: empty")

    names = lines[0]
    if names[0].lower() != "time":
        raise WaveformError(f"{source}: first column is '{names[0]}', not time")
    if len({name.lower() for name in names}) != len(names):
        raise WaveformError(f"{source}: repeated column names")

    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{source}: {len(rows)} data rows, at least 2 needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise WaveformError(
                f"{source}: line {number} has {len(row)} fields, header has {len(names)}")

    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{source}: non-numeric value ({error})") from None
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{source}: NaN or infinite value")

    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        line = int(np.argmax(steps < 0)) + 3
        raise WaveformError(f"{source}: time runs backwards at line {line}")
    if data[-1, 0] <= data[0, 0]:
        raise WaveformError(f"{source}: time does not advance")

    return Table(names, data, source)


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: {error}") from None
    return parse_table(text, str(path))


def crossings(t, y, level, edge="rising"):
    """Times at which y passes through level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    high = y >= level
    if edge == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "falling":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    elif edge == "both":
        index = np.flatnonzero(high[:-1] != high[1:])
    else:
        raise ValueError(f"unknown edge '{edge}'")
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_crossing(t, y, level, edge="rising", after=None, before=None):
    times = crossings(t, y, level, edge)
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times <= before]
    return float(times[0]) if times.size else None


def last_crossing(t, y, level, edge="rising", after=None, before=None):
    times = crossings(t, y, level, edge)
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times <= before]
    return float(times[-1]) if times.size else None


def value_at(t, y, when):
    return float(np.interp(when, t, y))


def clip(t, y, start=None, stop=None):
    """Samples inside [start, stop], with interpolated points on both limits."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    start = t[0] if start is None else max(start, t[0])
    stop = t[-1] if stop is None else min(stop, t[-1])
    if stop < start:
        raise WaveformError(f"empty window {start:.4g} s to {stop:.4g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def peak_to_peak(t, y, start=None, stop=None):
    _, values = clip(t, y, start, stop)
    return float(values.max() - values.min())


def dip(t, y, start=None, stop=None):
    """Largest fall of y below its running maximum inside the window."""
    _, values = clip(t, y, start, stop)
    return float(np.max(np.maximum.accumulate(values) - values))


def mean(t, y, start=None, stop=None):
    """Time-weighted mean, since the simulator's steps are uneven."""
    times, values = clip(t, y, start, stop)
    span = times[-1] - times[0]
    if span <= 0:
        raise WaveformError("mean over a window of zero length")
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / span)


def settle_time(t, y, level):
    """Time after which y stays at or above level until the end, or None."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    high = y >= level
    if not high[-1]:
        return None
    low = np.flatnonzero(~high)
    if low.size == 0:
        return float(t[0])
    k = low[-1]
    fraction = (level - y[k]) / (y[k + 1] - y[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


def rise_time(t, y, start=None, stop=None):
    """10% to 90% rise relative to the peak in the window, or None if no such edge."""
    times, values = clip(t, y, start, stop)
    k = int(np.argmax(values))
    peak = values[k]
    if peak <= 0:
        return None
    upper = first_crossing(times, values, 0.9 * peak, "rising", before=times[k])
    if upper is None:
        return None
    lower = last_crossing(times, values, 0.1 * peak, "rising", before=upper)
    if lower is None:
        return None
    return upper - lower


def fall_time(t, y, start=None, stop=None):
    """90% to 10% fall after the peak in the window, or None if no such edge."""
    times, values = clip(t, y, start, stop)
    k = int(np.argmax(values))
    peak = values[k]
    if peak <= 0:
        return None
    lower = first_crossing(times, values, 0.1 * peak, "falling", after=times[k])
    if lower is None:
        return None
    upper = last_crossing(times, values, 0.9 * peak, "falling", after=times[k], before=lower)
    if upper is None:
        return None
    return lower - upper


def fall_end(t, y, start=None, stop=None):
    """Time at which y has fallen to 10% of its peak in the window, or None."""
    times, values = clip(t, y, start, stop)
    k = int(np.argmax(values))
    peak = values[k]
    if peak <= 0:
        return None
    return first_crossing(times, values, 0.1 * peak, "falling", after=times[k])


def clock_period(t, clk, threshold):
    edges = crossings(t, clk, threshold, "rising")
    if edges.size < 2:
        return None
    return float(np.median(np.diff(edges)))


def resample(t, y, start, stop, step):
    """y on a uniform grid from start to stop, linearly interpolated."""
    if step <= 0:
        raise WaveformError("resampling step must be positive")
    times, values = clip(t, y, start, stop)
    grid = np.arange(times[0], times[-1] + 0.5 * step, step)
    return grid, np.interp(grid, times, values)


def running_mean(t, y, width, start=None, stop=None, step=None):
    """Mean of y over a sliding window of the given width, on a uniform grid."""
    step = width / 200 if step is None else step
    grid, values = resample(t, y, start, stop, step)
    taps = max(int(round(width / step)), 1)
    if taps > values.size:
        raise WaveformError(f"window of {width:.4g} s is longer than the record")
    kernel = np.full(taps, 1.0 / taps)
    smooth = np.convolve(values, kernel, mode="valid")
    return grid[taps - 1:] - 0.5 * (taps - 1) * step, smooth


def peak_mean(t, y, width, start=None, stop=None):
    """Largest mean of y over any window of the given width."""
    _, smooth = running_mean(t, y, width, start, stop)
    return float(smooth.max())


def peak_slope(t, y, width, start=None, stop=None):
    """Largest rate of change of y, either sign, after smoothing over width."""
    grid, smooth = running_mean(t, y, width, start, stop)
    if smooth.size < 2:
        raise WaveformError("too few points for a slope")
    return float(np.max(np.abs(np.gradient(smooth, grid))))
