"""Plots the anode voltage and the emitter current over the first pulse of the pulse bench."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waveform import MeasureError
from packets import HALF, windows
from plotting import named, save


def first_pulse(path):
    """Time in ns from 5 ns before the first in window to the end of its half, with the anode and current there."""
    wave = named(path, ["v(in)", "v(anode)", "i(v.xled.vaval)"])
    time, pin = wave["time"], wave["v(in)"]
    found = windows(time, pin, pin.max())
    if not found:
        raise MeasureError(f"{path}: in never rises")
    start = found[0][0] - 5e-9
    shown = (time >= start) & (time <= found[0][0] + HALF)
    return (time[shown] - found[0][0]) * 1e9, wave["v(anode)"][shown], wave["i(v.xled.vaval)"][shown] * 1e3


def plot(source, target, title):
    time, anode, current = first_pulse(source)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 4))
    upper.plot(time, anode, linewidth=1)
    upper.set_ylabel("anode (V)")
    lower.plot(time, current, linewidth=1, color="C1")
    lower.set_ylabel("emitter current (mA)")
    lower.set_xlabel("time after in rises (ns)")
    upper.set_title(title, fontsize=9)
    save(figure, target)


if __name__ == "__main__":
    try:
        plot(sys.argv[1], sys.argv[2], "One bit at tt, VBIAS 8.0 V, extracted driver")
    except (MeasureError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
