"""early_events of the 10 us vdd ramp: TG closures, emitter current and ready before the rising trip."""

import sys

import numpy as np

from waveform import MeasureError, environment, main, pulses, read, run_dir
from packets import QUENCH_CURRENT

# the lowest falling trip that the specification allows, so an ok or ready below it is early
TRIP_FLOOR = 2.80
# the 5 V gates start to respond here: a switch gate below it is open, and ok above it has decided
GATE_FLOOR = 0.9


def measure(path, vddl):
    """The rising trip is where the brown-out decision ok first passes GATE_FLOOR with vdd at or above TRIP_FLOOR.

    Switch closures and emitter current count as early before that instant, and every rise of ok or
    ready below TRIP_FLOOR counts too. An ok that rose early and stayed high gives its early trip; an ok
    that is low at the end without ever rising above TRIP_FLOOR means the ramp never decided, an error.
    """
    wave = read(path, ["vdd", "ready", "ok", "tg", "emitter"])
    time, vdd = wave["time"], wave["vdd"]
    if vdd.max() < TRIP_FLOOR + 0.1:
        raise MeasureError(f"vdd reaches only {vdd.max():.3f} V")
    half = np.maximum(vdd / 2, GATE_FLOOR)
    highs = pulses(time, wave["ok"], GATE_FLOOR)
    oks = [start for start, _ in highs]
    readies = [start for start, _ in pulses(time, wave["ready"], vddl / 2)]
    early = [edge for edge in oks + readies if np.interp(edge, time, vdd) < TRIP_FLOOR]
    good = [edge for edge in oks if np.interp(edge, time, vdd) >= TRIP_FLOOR]
    if good:
        trip = good[0]
    elif highs and highs[-1][1] >= time[-1]:
        trip = highs[-1][0]
    else:
        raise MeasureError(f"ok is low at the end of the ramp and never rose with vdd at or above {TRIP_FLOOR} V")
    closures = [start for start, _ in pulses(time, wave["tg"] - half, 0.0) if start < trip]
    currents = [start for start, _ in pulses(time, np.abs(wave["emitter"]), QUENCH_CURRENT) if start < trip]
    return [("trip_vdd_v", float(np.interp(trip, time, vdd))), ("early_decisions", len(early)),
            ("early_closures", len(closures)), ("early_currents", len(currents)),
            ("early_events", len(early) + len(closures) + len(currents))]


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) > 1 else "ramp.dat"
    main(lambda: measure(run_dir() / name, environment("SIGNOFF_VDDL")))
