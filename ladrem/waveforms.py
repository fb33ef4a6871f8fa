import math
import os
import pathlib
import sys

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform is missing, garbled, or lacks the event that a figure needs."""


def read(path, names):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The first column is the scale (time, temperature or frequency). Every name asked for must be
    in the header, and every row must have as many numbers as the header has names.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two rows")
    header = [name.lower() for name in lines[0].split()]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows of another width than its header of {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    columns = {"scale": table[:, 0]}
    for name in names:
        if name.lower() not in header[1:]:
            raise MeasurementError(f"{path} has no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    if np.any(np.diff(columns["scale"]) < 0):
        raise MeasurementError(f"{path} has a scale that runs backwards")
    return columns


def load_named(path, columns):
    """A wrdata file's columns under the names that a measurement uses, with the scale as time."""
    table = read(path, list(columns.values()))
    wave = {name: table[column] for name, column in columns.items()}
    wave["time"] = table["scale"]
    return wave


def crossings(time, value, level, edge):
    """The interpolated times at which value passes level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in found:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        times.append(t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(times)


def first_crossing(time, value, level, edge, after=-math.inf, before=math.inf, what="signal"):
    """The first crossing inside a window, or MeasurementError when there is none."""
    times = crossings(time, value, level, edge)
    times = times[(times > after) & (times < before)]
    if not len(times):
        raise MeasurementError(f"{what} never crosses {level:g} ({edge}) between {after:g} s and {before:g} s")
    return float(times[0])


def value_at(time, value, when):
    """Linear interpolation, refusing a time outside the record."""
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, value))


def mean_between(time, value, start, stop):
    """The time average of value from start to stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.trapezoid(v, t) / (stop - start))


def report(figures):
    """Prints figures as name = value, one a line, as the benches' readers expect."""
    for name, number in figures.items():
        if not math.isfinite(number):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {number:.6g}")


def file_post(label, file, figures, argv):
    """The main of a post script that reads one file: given on the command line, or in SIGNOFF_DIR."""
    try:
        if argv:
            path = pathlib.Path(argv[0])
        elif "SIGNOFF_DIR" in os.environ:
            path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / file
        else:
            raise MeasurementError("give the file, or run under signoff with SIGNOFF_DIR set")
        report(figures(path))
    except MeasurementError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return 0
