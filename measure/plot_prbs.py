"""Plots the emitter current of a prbs run over its 16 frames, with the half that each bit must fire in."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waveform import MeasureError, read
from packets import BIT, HALF, frames, prbs7
from prbs import BITS


def plot(source, target, vddl=1.8):
    wave = read(source, ["take", "ready", "avalanche", "supply"])
    time = wave["time"]
    starts = frames(time, wave["take"], vddl)[:BITS]
    if not starts:
        raise MeasureError("the encoder took no bit")
    figure, axis = plt.subplots(figsize=(8, 2.6), dpi=100)
    for start, bit in zip(starts, prbs7(len(starts))):
        axis.axvspan((start + bit * HALF) * 1e6, (start + bit * HALF + HALF) * 1e6, color="0.9")
        axis.text((start + bit * HALF + HALF / 2) * 1e6, 1.45, str(bit), ha="center", va="bottom", fontsize=8)
    shown = (time > starts[0] - BIT) & (time < starts[-1] + 1.5 * BIT)
    axis.plot(time[shown] * 1e6, wave["avalanche"][shown] * 1e3, linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("avalanche current (mA)")
    axis.set_ylim(-0.05, 1.7)
    axis.set_title("16 PRBS bits at tt, extracted driver (shaded: the half that must fire)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    try:
        plot(sys.argv[1], sys.argv[2])
    except (MeasureError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
