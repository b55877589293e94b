"""Plots the falling and rising brown-out trips of every mismatch sample at each corner, from the bod bench."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from waveform import MeasureError
from plotting import printed, save

FALL_WINDOW = (2.80, 2.95)
RISE_CEILING = 2.97


def trips(folder, corner):
    """(falling, rising) trips in V of each sample run of one corner, in sample order."""
    runs = sorted(Path(folder).glob(f"{corner}_sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasureError(f"{folder}: no sample run of {corner}")
    values = [printed(run / "run.log", ["trip_fall_v", "trip_rise_v"]) for run in runs]
    return np.array([value["trip_fall_v"] for value in values]), np.array([value["trip_rise_v"] for value in values])


def plot(folder, corners, target):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    spread = np.linspace(-0.15, 0.15, 7)
    for index, corner in enumerate(corners):
        fall, rise = trips(folder, corner)
        offsets = spread[np.arange(len(fall)) % len(spread)]
        axis.plot(index - 0.2 + offsets, fall, "o", markersize=3, color="C0", label="falling" if index == 0 else None)
        axis.plot(index + 0.2 + offsets, rise, "o", markersize=3, color="C3", label="rising" if index == 0 else None)
    for limit in FALL_WINDOW:
        axis.axhline(limit, color="C0", linestyle="--", linewidth=0.8)
    axis.axhline(RISE_CEILING, color="C3", linestyle="--", linewidth=0.8)
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("vdd at the trip (V)")
    axis.set_title(f"Brown-out trips, {len(fall)} mismatch samples a corner, schematic", fontsize=9)
    axis.legend(fontsize=8, loc="center right")
    save(figure, target)


if __name__ == "__main__":
    try:
        plot(sys.argv[2], sys.argv[3:], sys.argv[1])
    except (MeasureError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
