"""Reading ngspice waveform files and the few operations that the measurements share."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: array}, time first.

    columns names the vectors after time, in the order the deck wrote them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path}: no data")
    header, rows = rows[0], rows[1:]
    if len(header) != len(columns) + 1:
        raise MeasureError(f"{path}: {len(header)} columns, expected time and {', '.join(columns)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {"time": time} | {name: data[:, index + 1] for index, name in enumerate(columns)}


def crossings(time, values, level, edge):
    """Times where values cross level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, values, when):
    return float(np.interp(when, time, values))


def integrate(time, values, start, stop):
    """Integral of values over [start, stop], interpolated at both ends."""
    if stop < start:
        raise MeasureError(f"integration window ends before it starts ({start:g} to {stop:g})")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([at(time, values, start)], values[inside], [at(time, values, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def pulses(time, values, level):
    """(start, stop) of every interval where values lie above level; an interval still open at the end stops there."""
    rises = list(crossings(time, values, level, "rise"))
    falls = list(crossings(time, values, level, "fall"))
    if values[0] > level:
        rises.insert(0, float(time[0]))
    if values[-1] > level:
        falls.append(float(time[-1]))
    if len(rises) != len(falls):
        raise MeasureError("unpaired edges")
    return list(zip(rises, falls))


def environment(name):
    """A number that signoff passes to a post script, such as SIGNOFF_VDDL."""
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def run_dir():
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(text)


def report(figures):
    """Prints (name, value) pairs as signoff reads them."""
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(measure):
    """Runs a post script's measure() and exits non-zero, with the reason, on any fault."""
    try:
        report(measure())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
