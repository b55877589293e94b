"""Plots the charge of one bit against vdd at each corner, from the vdd_sweep bench's runs."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waveform import MeasureError
from packets import CHARGE_WINDOW, fired
from plotting import named, save
from vdd_sweep import FILES


def charges(folder):
    """{vdd: charge in pC} of the single pulse in each of the bench's files."""
    result = {}
    for vdd, name in FILES.items():
        wave = named(Path(folder) / name, ["v(in)", "i(v.xled.vaval)"])
        pin = wave["v(in)"]
        found = fired(wave["time"], wave["i(v.xled.vaval)"], pin.max(), pin)
        if len(found) != 1:
            raise MeasureError(f"{folder}/{name}: {len(found)} pulses, expected one")
        result[vdd] = found[0][0] * 1e12
    return result


def plot(folders, target):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for folder in folders:
        values = charges(folder)
        axis.plot(list(values), list(values.values()), marker="o", label=Path(folder).name)
    for limit in CHARGE_WINDOW:
        axis.axhline(limit * 1e12, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("vdd (V)")
    axis.set_ylabel("charge per bit (pC)")
    axis.set_ylim(2.8, 4.6)
    axis.set_title("Charge per bit, VBIAS 8.0 V, extracted driver", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, target)


if __name__ == "__main__":
    try:
        plot(sys.argv[2:], sys.argv[1])
    except (MeasureError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
