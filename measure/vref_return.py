"""Ready time and packets while vref returns with vdd held below the falling trip."""

import numpy as np

from packets import packets
from vref_loss import first_after, overlapping, ready_from
from waveform import MeasureError, crossings, environment, main, pulses, read, run_dir

# the lowest falling trip that the specification allows
TRIP_FLOOR = 2.80
# vref counts as back once it passes this
VREF_BACK = 1.1


def measure(path, vddl):
    """The low span runs from the start until vdd first rises through TRIP_FLOOR. ready_high_ns is the
    time ready lies above half of vddl inside it, and packets counts the emitter packets that begin
    inside it. vref must have returned inside the span and pd must be low there after it, so that the
    macro decides with vref back, and ready must rise once vdd is back, so that a macro that never
    decides fails."""
    wave = read(path, ["vdd", "vref", "ready", "avalanche", "pd"])
    time = wave["time"]
    if wave["vdd"][0] >= TRIP_FLOOR:
        raise MeasureError(f"vdd starts at {wave['vdd'][0]:.3f} V, not below {TRIP_FLOOR} V")
    low_end = first_after(crossings(time, wave["vdd"], TRIP_FLOOR, "rise"), time[0], "vdd never returns above the trip")
    vref_back = first_after([edge for edge in crossings(time, wave["vref"], VREF_BACK, "rise") if edge < low_end], time[0],
                            "vref does not return while vdd is low")
    enabled = (time > vref_back) & (time < low_end) & (wave["pd"] < vddl / 2)
    if not np.any(enabled):
        raise MeasureError("pd is not low while vdd is low with vref back")

    ready_high = pulses(time, wave["ready"], vddl / 2)
    high = sum(min(stop, low_end) - max(start, time[0]) for start, stop in overlapping(ready_high, time[0], low_end))
    sent = [packet for packet in packets(time, wave["avalanche"]) if packet.start < low_end]
    ready_back = ready_from(time, wave["ready"], vddl, low_end, "ready never rises once vdd is back")
    return [("ready_high_ns", high * 1e9), ("packets", len(sent)), ("ready_back_us", (ready_back - low_end) * 1e6)]


if __name__ == "__main__":
    main(lambda: measure(run_dir() / "vref_return.dat", environment("SIGNOFF_VDDL")))
