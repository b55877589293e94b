"""Reading bench outputs by name for the datasheet plots, and writing the plots."""

import re
from pathlib import Path

import numpy as np

from waveform import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def named(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) picked by their header names, time included."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    header = lines[0]
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} among {' '.join(header)}")
    if any(len(row) != len(header) for row in lines[1:]):
        raise MeasureError(f"{path}: ragged rows")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def printed(path, names):
    """Figures that a run printed as "name = number", such as ngspice's meas lines, the first of each name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names and match.group(1) not in found:
            if not re.fullmatch(NUMBER, match.group(2)):
                raise MeasureError(f"{path}: {match.group(1)} reads {match.group(2)!r}")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} not printed")
    return found


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=100)
