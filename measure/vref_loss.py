"""Figures of the reference loss: no ready and no packet without vref, emission stopped after its loss, packets after its return."""

from waveform import MeasureError, at, crossings, environment, main, pulses, read, run_dir
from packets import BIT, CHARGE_WINDOW, charge, packets, windows

# windows that each burst must hold once ready is high
BURST_WINDOWS = 3


def levels(time, reference, present, supply):
    """(falling, rising) reference level of the sense: the reference where present first falls through
    half the supply, and where it next rises through it. Each edge must come while the reference moves its
    own way."""
    falls = crossings(time, present, supply / 2, "fall")
    if len(falls) == 0:
        raise MeasureError("the sense never drops present")
    rises = [edge for edge in crossings(time, present, supply / 2, "rise") if edge > falls[0]]
    if not rises:
        raise MeasureError("the sense never raises present again")
    fall, rise = float(falls[0]), float(rises[0])
    if at(time, reference, fall + 50e-9) >= at(time, reference, fall - 50e-9):
        raise MeasureError("present falls while the reference rises")
    if at(time, reference, rise + 50e-9) <= at(time, reference, rise - 50e-9):
        raise MeasureError("present rises while the reference falls")
    return at(time, reference, fall), at(time, reference, rise)


def first_after(edges, instant, what):
    later = [float(edge) for edge in edges if edge > instant]
    if not later:
        raise MeasureError(what)
    return later[0]


def ready_from(time, ready, vddl, instant, what):
    """instant if ready is high there, else its next rise."""
    if at(time, ready, instant) > vddl / 2:
        return instant
    return first_after(crossings(time, ready, vddl / 2, "rise"), instant, what)


def overlapping(spans, start, stop):
    return [span for span in spans if span[1] > start and span[0] < stop]


def measure(path, vdd, vddl):
    """The reference counts as present from its first rise through the rising level, lost where it next
    falls through the falling level, and back where it then rises through the rising level again. Before it
    is first present, and from two bits after its loss until it is back, every interval of ready above half
    of vddl and every packet is an error. stop_ns runs from the loss until ready is low and the emitter
    current has ended. Each in window that opens once ready is high, and closes before the loss or the end
    of the run, is a packet whose charge must lie inside the specification's window."""
    wave = read(path, ["vref", "in", "ready", "avalanche", "level_reference", "present"])
    time, vref = wave["time"], wave["vref"]
    fall_level, rise_level = levels(time, wave["level_reference"], wave["present"], vdd)

    present = first_after(crossings(time, vref, rise_level, "rise"), time[0], "vref never rises through the sense")
    lost = first_after(crossings(time, vref, fall_level, "fall"), present, "vref is never removed")
    back = first_after(crossings(time, vref, rise_level, "rise"), lost, "vref does not return")
    deadline = lost + 2 * BIT

    ready_high = pulses(time, wave["ready"], vddl / 2)
    emission = [(p.start, p.stop) for p in packets(time, wave["avalanche"])]
    absent = overlapping(ready_high, time[0], present) + overlapping(ready_high, deadline, back)
    late = [span for span in emission if span[0] < present or deadline < span[0] < back]

    off = [stop for _, stop in overlapping(ready_high + emission, lost, back)]
    stop_ns = (max(off + [lost]) - lost) * 1e9

    first_ready = ready_from(time, wave["ready"], vddl, present, "ready never rises with vref present")
    ready_back = ready_from(time, wave["ready"], vddl, back, "ready does not return with vref")
    found = windows(time, wave["in"], vddl)
    bursts = [[window for window in found if window[0] > first_ready and window[1] < lost],
              [window for window in found if window[0] > ready_back]]
    charges = [charge(time, wave["avalanche"], window) for burst in bursts for window in burst]
    outside = [value for value in charges if not CHARGE_WINDOW[0] <= value <= CHARGE_WINDOW[1]]
    missing = sum(max(0, BURST_WINDOWS - len(burst)) for burst in bursts)

    errors = len(absent) + len(late) + len(outside) + missing
    return ([("sense_fall_v", fall_level), ("ready_without_vref", len(absent)),
             ("stop_ns", stop_ns), ("late_packets", len(late)), ("ready_back_us", (ready_back - back) * 1e6)]
            + [("charge_pc", value * 1e12) for value in charges] + [("errors", errors)])


if __name__ == "__main__":
    main(lambda: measure(run_dir() / "vref_loss.dat", environment("SIGNOFF_VDD"), environment("SIGNOFF_VDDL")))
