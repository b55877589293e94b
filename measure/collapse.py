"""errors of the vdd collapse: ok or ready high below the trip, packets late after it, and wrong bits after recovery."""

from waveform import MeasureError, crossings, environment, main, pulses, read, run_dir
from packets import BIT, frames, judge_bit, packets, prbs7, unframed
from ramp import TRIP_FLOOR

# the highest falling trip that the specification allows, so that the trip instant is taken no later
# than the detector's own trip
TRIP_CEILING = 2.95
# the specification's last vdd with VBIAS applied
VBIAS_DEADLINE_VDD = 2.5
VBIAS_REMOVED = 0.1
VBIAS_FLOOR = 7.5
# frames judged after recovery
RECOVERED_BITS = 3


def first_after(edges, instant, what):
    later = [float(edge) for edge in edges if edge > instant]
    if not later:
        raise MeasureError(what)
    return later[0]


def measure(path, vddl):
    """The trip instant is where vdd first falls through TRIP_CEILING. From two bits after it until vdd
    is back above TRIP_FLOOR, every interval of ready above half of vddl or of ok above half of vdd
    counts as an error, and so does every packet after it up to the first recovered frame. Frames that
    end before VBIAS starts to fall, and the first RECOVERED_BITS frames once VBIAS is back above
    VBIAS_FLOOR, must each hold one packet in the half of their bit, and no packet may lie outside a
    frame then. The frame that VBIAS leaves in mid-flight is not judged."""
    wave = read(path, ["vdd", "vbias", "ready", "ok", "take", "avalanche"])
    time, vdd, vbias = wave["time"], wave["vdd"], wave["vbias"]
    trip = first_after(crossings(time, vdd, TRIP_CEILING, "fall"), time[0], f"vdd never falls through {TRIP_CEILING} V")
    deadline = trip + 2 * BIT
    back = first_after(crossings(time, vdd, TRIP_FLOOR, "rise"), trip, f"vdd does not return above {TRIP_FLOOR} V")

    leaves = crossings(time, vbias, 0.99 * vbias[0], "fall")
    removed = crossings(time, vbias, VBIAS_REMOVED, "fall")
    if len(leaves) == 0 or len(removed) == 0:
        raise MeasureError("VBIAS is never removed")
    low = first_after(crossings(time, vdd, VBIAS_DEADLINE_VDD, "fall"), time[0], f"vdd never falls through {VBIAS_DEADLINE_VDD} V")
    if removed[0] > low:
        raise MeasureError(f"VBIAS is still applied when vdd falls below {VBIAS_DEADLINE_VDD} V")
    ready_back = first_after(crossings(time, wave["ready"], vddl / 2, "rise"), trip, "ready does not return")
    reapplied = first_after(crossings(time, vbias, VBIAS_REMOVED, "rise"), removed[0], "VBIAS is never applied again")
    if reapplied < ready_back:
        raise MeasureError(f"VBIAS returns at {reapplied * 1e6:.3f} us, before ready at {ready_back * 1e6:.3f} us")
    usable = first_after(crossings(time, vbias, VBIAS_FLOOR, "rise"), reapplied, f"VBIAS does not return above {VBIAS_FLOOR} V")

    ready_high = pulses(time, wave["ready"], vddl / 2)
    ok_high = pulses(time, wave["ok"] - vdd / 2, 0.0)
    late_levels = [span for span in ready_high + ok_high if span[1] > deadline and span[0] < back]

    starts = [start for start in frames(time, wave["take"], vddl) if start + BIT <= time[-1]]
    bits = prbs7(len(starts))
    before = [k for k, start in enumerate(starts) if start + BIT <= leaves[0]]
    after = [k for k, start in enumerate(starts) if start >= usable][:RECOVERED_BITS]
    if not before:
        raise MeasureError("no whole frame before VBIAS is removed")
    found = packets(time, wave["avalanche"])
    resumed = starts[after[0]] if after else float(time[-1])
    late_packets = [p for p in found if p.start > deadline and p.centre < resumed]
    wrong = sum(not judge_bit(found, starts[k], bits[k]) for k in before + after)
    judged_end = starts[after[-1]] + BIT if after else float(time[-1])
    stray = [p for p in unframed(found, starts, judged_end) if p.centre < leaves[0] or p.centre >= resumed]

    figures = []
    falls = [edge for edge in crossings(time, wave["ready"], vddl / 2, "fall") if edge > trip]
    if falls:
        figures.append(("ready_fall_ns", (falls[0] - trip) * 1e9))
    drops = [edge for edge in crossings(time, wave["ok"] - vdd / 2, 0.0, "fall") if edge > trip]
    if drops:
        figures.append(("ok_fall_ns", (drops[0] - trip) * 1e9))
    errors = len(late_levels) + len(late_packets) + wrong + len(stray) + RECOVERED_BITS - len(after)
    return figures + [("ready_back_us", (ready_back - back) * 1e6), ("late_levels", len(late_levels)),
                      ("late_packets", len(late_packets)), ("errors", errors)]


if __name__ == "__main__":
    main(lambda: measure(run_dir() / "collapse.dat", environment("SIGNOFF_VDDL")))
