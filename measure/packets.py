"""Charge packets of the emitter: charge over the in window, quench time, and 2-PPM decoding."""

import dataclasses

import numpy as np

from waveform import MeasureError, crossings, integrate, pulses

CLOCK = 12.5e-9
BIT = 8 * CLOCK
HALF = BIT / 2
QUENCH_CURRENT = 10e-6
# a packet that carries less than this is no packet but a fault
PACKET_CHARGE = 1.5e-12
CHARGE_WINDOW = (3.0e-12, 4.4e-12)


def windows(time, pin, vddl):
    """(rise, fall) of every in-high window at the macro pin, at half of vddl."""
    found = pulses(time, pin, vddl / 2)
    if found and found[-1][1] >= time[-1]:
        raise MeasureError("the run ends inside an in window")
    if found and found[0][0] <= time[0]:
        raise MeasureError("the run starts inside an in window")
    return found


def charge(time, current, window):
    return integrate(time, current, *window)


def quench(time, current, start, stop):
    """Time from start until the current falls below QUENCH_CURRENT for good, looking no further than stop."""
    inside = (time >= start) & (time <= stop)
    above = np.nonzero(inside & (current > QUENCH_CURRENT))[0]
    if len(above) == 0:
        return 0.0
    last = above[-1]
    if last + 1 >= len(time) or time[last + 1] > stop:
        return stop - start
    falls = crossings(time[last:last + 2], current[last:last + 2], QUENCH_CURRENT, "fall")
    return float(falls[0]) - start


def fired(time, current, vddl, pin):
    """charge and quench of every in window, in order."""
    found = windows(time, pin, vddl)
    if not found:
        raise MeasureError("in never rises")
    result = []
    for index, window in enumerate(found):
        stop = found[index + 1][0] if index + 1 < len(found) else float(time[-1])
        result.append((charge(time, current, window), quench(time, current, window[0], stop)))
    return result


@dataclasses.dataclass
class Packet:
    start: float
    stop: float
    charge: float

    @property
    def centre(self):
        return (self.start + self.stop) / 2


def packets(time, current):
    """Every interval of emitter current above QUENCH_CURRENT, with its charge."""
    return [Packet(start, stop, integrate(time, current, start, stop)) for start, stop in pulses(time, current, QUENCH_CURRENT)]


def frames(time, take, vddl):
    """Start of every bit frame: the encoder's take pulse ends as the frame begins.

    A take pulse cut short by ready falling takes no bit, so only pulses of most of a clock count.
    """
    return [stop for start, stop in pulses(time, take, vddl / 2) if stop - start > 0.75 * CLOCK and stop < time[-1]]


def judge_bit(found, start, bit):
    """Whether the frame that starts at start holds exactly one packet, in the half of bit, and none in the other."""
    wanted, other = frame_packets(found, start, bit)
    return len(wanted) == 1 and wanted[0].charge >= PACKET_CHARGE and not other


def prbs7(count):
    """The bench source's bits: s starts at all ones, b = s6 xor s5, then s shifts left taking b."""
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def unframed(found, starts, stop):
    """Packets centred before stop that lie in no frame of starts."""
    return [p for p in found if p.centre < stop and not any(start <= p.centre < start + BIT for start in starts)]


def frame_packets(found, start, bit):
    """(packets in the half of bit, packets in the other half) of the frame that starts at start."""
    first = [p for p in found if start <= p.centre < start + HALF]
    second = [p for p in found if start + HALF <= p.centre < start + BIT]
    return (second, first) if bit else (first, second)
