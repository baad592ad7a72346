"""Waveforms written by ngspice's wrdata, and the few operations the benches need on them."""

import math
import os

import numpy as np


class MeasureError(Exception):
    """A waveform or figure that can't be read or measured."""


class Waves:
    """Vectors of one transient, on one time scale."""

    def __init__(self, time, vectors, source="waves"):
        self.time = np.asarray(time, dtype=float)
        self.vectors = {name.lower(): np.asarray(values, dtype=float) for name, values in vectors.items()}
        self.source = source
        if self.time.size < 2:
            raise MeasureError(f"{source}: fewer than two time points")
        if np.any(np.diff(self.time) < 0):
            raise MeasureError(f"{source}: time is not monotonic")
        for name, values in self.vectors.items():
            if values.shape != self.time.shape:
                raise MeasureError(f"{source}: {name} has {values.size} points, time has {self.time.size}")
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{source}: {name} holds a value that is not finite")

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise MeasureError(f"{self.source}: no vector {name} (has {', '.join(sorted(self.vectors))})") from None

    def __contains__(self, name):
        return name.lower() in self.vectors

    def at(self, name, when):
        """The value of a vector at a time, linearly interpolated."""
        if not self.time[0] <= when <= self.time[-1]:
            raise MeasureError(f"{self.source}: {name} asked at {when:g} s, outside {self.time[0]:g}..{self.time[-1]:g} s")
        return float(np.interp(when, self.time, self[name]))

    def edges(self, name, level, rising=True, after=None):
        """Times where a vector crosses a level, rising or falling, interpolated between points."""
        values = self[name] - level
        above = values > 0
        if rising:
            index = np.nonzero(~above[:-1] & above[1:])[0]
        else:
            index = np.nonzero(above[:-1] & ~above[1:])[0]
        first, second = values[index], values[index + 1]
        times = self.time[index] + (self.time[index + 1] - self.time[index]) * first / (first - second)
        if after is not None:
            times = times[times > after]
        return times

    def integral(self, values, start, stop):
        """The time integral of an array on this scale from start to stop, trapezoidal, with interpolated ends."""
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise MeasureError(f"{self.source}: integral over {start:g}..{stop:g} s, outside {self.time[0]:g}..{self.time[-1]:g} s")
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inside], [stop]))
        ends = np.interp([start, stop], self.time, values)
        samples = np.concatenate(([ends[0]], values[inside], [ends[1]]))
        return float(np.sum(np.diff(time) * (samples[1:] + samples[:-1]) / 2))


def read_wrdata(path):
    """Reads a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file (did the simulation run?)")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0].lower() != "time":
            raise MeasureError(f"{path}: first line is not a wrdata header starting with 'time'")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: a field is not a number") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    return Waves(data[:, 0], {name: data[:, column] for column, name in enumerate(header) if column}, source=path)


def run_dir():
    """The bench's run folder: $SIGNOFF_DIR, or the current folder when run by hand."""
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def supply():
    """The corner's vdd, from $SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set: the post script needs the corner's supply")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD={text!r} is not a number") from None
    if not 0.5 < value < 2.0:
        raise MeasureError(f"SIGNOFF_VDD={value} V is not a core supply")
    return value


def figure(name, value):
    """Prints one figure as the sign-off reads it; a value that is not finite is an error."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {name} has no finite value ({value})")
    print(f"{name} = {value:.6g}")
