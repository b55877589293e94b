"""Plots pd, ready, in and the emitter current over the wake bench's run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waveform import MeasureError
from plotting import named, save

TRACES = [("v(pd)", "pd (V)", 1), ("v(ready)", "ready (V)", 1), ("v(in)", "in (V)", 1),
          ("i(v.xled.vaval)", "emitter (mA)", 1e3)]


def plot(source, target, title):
    wave = named(source, [name for name, _, _ in TRACES])
    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(6, 5))
    for axis, (name, label, scale) in zip(axes, TRACES):
        axis.plot(wave["time"] * 1e6, wave[name] * scale, linewidth=0.8)
        axis.set_ylabel(label, fontsize=8)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=9)
    save(figure, target)


if __name__ == "__main__":
    try:
        plot(sys.argv[1], sys.argv[2], "Wake from power-down at tt, extracted driver")
    except (MeasureError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
