"""early_events of the 10 us vdd ramp: TG closures, emitter current and ready before the rising trip."""

import sys

import numpy as np

from waveform import MeasureError, crossings, environment, main, pulses, read, run_dir
from packets import QUENCH_CURRENT

# the lowest falling trip that the specification allows, so any ready below it is early
TRIP_FLOOR = 2.80
# below this the 5 V switches cannot conduct, so their gates are not judged
GATE_FLOOR = 0.9


def measure(path, vddl):
    wave = read(path, ["vdd", "ready", "tg", "emitter"])
    time, vdd = wave["time"], wave["vdd"]
    if vdd.max() < TRIP_FLOOR + 0.1:
        raise MeasureError(f"vdd reaches only {vdd.max():.3f} V")
    readies = crossings(time, wave["ready"], vddl / 2, "rise")
    early_readies = [edge for edge in readies if np.interp(edge, time, vdd) < TRIP_FLOOR]
    if wave["ready"][0] > vddl / 2:
        early_readies.insert(0, float(time[0]))
    good = [edge for edge in readies if np.interp(edge, time, vdd) >= TRIP_FLOOR]
    trip = good[0] if good else float(time[-1])
    closed = wave["tg"] - np.maximum(vdd / 2, GATE_FLOOR)
    closures = [start for start, _ in pulses(time, closed, 0.0) if start < trip]
    currents = [start for start, _ in pulses(time, np.abs(wave["emitter"]), QUENCH_CURRENT) if start < trip]
    trip_v = float(np.interp(trip, time, vdd)) if good else float("nan")
    return [("ready_vdd_v", trip_v), ("early_readies", len(early_readies)), ("early_closures", len(closures)),
            ("early_currents", len(currents)), ("early_events", len(early_readies) + len(closures) + len(currents))]


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) > 1 else "ramp.dat"
    main(lambda: measure(run_dir() / name, environment("SIGNOFF_VDDL")))
