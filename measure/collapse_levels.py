"""ready and the switch through a collapse of vdd to one depth, measured from the comparator's own trip."""

import numpy as np

from waveform import MeasureError, crossings, environment, main, pulses, read, run_dir
from collapse import first_after
from packets import BIT
from ramp import TRIP_FLOOR

# the highest falling trip that the specification allows
TRIP_CEILING = 2.95
# the smallest hysteresis of the plan, and the lowest rising trip that it allows
HYSTERESIS_FLOOR = 0.05
RISE_FLOOR = TRIP_FLOOR + HYSTERESIS_FLOOR


def measure(path, vddl):
    """The trip level is vref over the divider ratio (tap over vdd) in the 100 ns before vdd leaves its
    value, which is the sample's own falling trip while bod_ok is high. The trip instant is where vdd
    then falls through that level, but no later than where it passes TRIP_FLOOR, so a slow fall is
    judged from the sample's own trip as the specification asks, and the lag of the tap behind vdd
    is not counted. ready_fall_ns is how long ready stays above half of vddl after the trip (zero if
    it falls ahead of it), and ready_fall_vdd_v is vdd where ready falls through half of vddl. From two bits after the trip until vdd is back above RISE_FLOOR, every
    interval of ready above half of vddl is a violation. vdd is back once it passes the sample's own
    falling trip plus the smallest hysteresis, and never below RISE_FLOOR. From the trip until then, every rise of the
    switch nmos gate through half of vdd while the gate itself is rising is a closure; a gate left
    floating above a falling vdd is not one."""
    wave = read(path, ["vdd", "ready", "ok", "gate", "tap", "vref"])
    time, vdd, ready, gate = wave["time"], wave["vdd"], wave["ready"], wave["gate"]
    start = first_after(crossings(time, vdd, TRIP_CEILING, "fall"), time[0], f"vdd never falls through {TRIP_CEILING} V")
    floor = first_after(crossings(time, vdd, TRIP_FLOOR, "fall"), start, f"vdd never falls through {TRIP_FLOOR} V")
    if np.interp(start, time, ready) < vddl / 2:
        raise MeasureError("ready is not high when vdd begins to fall")
    woken = first_after(crossings(time, ready, vddl / 2, "rise"), time[0], "ready never rises")

    leave = float(time[np.abs(vdd - vdd[0]) > 1e-3][0])
    settled = (time > max(leave - 100e-9, woken)) & (time < leave)
    if not np.any(settled):
        raise MeasureError("vdd leaves its value before ready is up")
    ratio = float(np.mean(wave["tap"][settled] / vdd[settled]))
    if not 0 < ratio < 1:
        raise MeasureError(f"divider ratio {ratio:.3f} out of range")
    level = float(np.mean(wave["vref"][settled])) / ratio
    trip = min(first_after(crossings(time, vdd, level, "fall"), woken, f"vdd never falls through the trip at {level:.3f} V"), floor)
    rise = max(level + HYSTERESIS_FLOOR, RISE_FLOOR)
    back = first_after(crossings(time, vdd, rise, "rise"), trip, f"vdd does not return above {rise:.3f} V")
    fall = first_after(crossings(time, ready, vddl / 2, "fall"), start, "ready never falls")
    if np.interp(back, time, ready) > vddl / 2:
        ready_back = back
    else:
        ready_back = first_after(crossings(time, ready, vddl / 2, "rise"), back, "ready does not return")

    deadline = trip + 2 * BIT
    violations = [span for span in pulses(time, ready, vddl / 2) if span[1] > deadline and span[0] < back]
    edges = np.nonzero(np.diff(np.sign(gate - vdd / 2)) > 0)[0]
    closures = [index for index in edges
                if trip <= time[index + 1] <= back and gate[index + 1] > gate[index]]

    return [("trip_v", float(np.interp(trip, time, vdd))), ("ready_fall_ns", max(0.0, fall - trip) * 1e9),
            ("ready_fall_vdd_v", float(np.interp(fall, time, vdd))), ("ready_violations", len(violations)), ("closures", len(closures)),
            ("ready_back_us", (ready_back - back) * 1e6)]


if __name__ == "__main__":
    main(lambda: measure(run_dir() / "collapse_levels.dat", environment("SIGNOFF_VDDL")))
