"""Synthetic waveforms with known answers: in windows and exponential charge packets."""

import numpy as np

STEP = 50e-12


def grid(stop):
    return np.arange(0, stop, STEP)


def square(time, windows, high, edge=100e-12):
    """A pin that is high over each (rise, fall) window, with linear edges."""
    value = np.zeros_like(time)
    for rise, fall in windows:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - fall) / edge, 0, 1)
        value = value + high * (up - down)
    return value


def packet(time, onset, peak, tau, stop):
    """An emitter current that jumps to peak at onset and decays with tau until stop."""
    inside = (time >= onset) & (time < stop)
    return np.where(inside, peak * np.exp(-np.maximum(time - onset, 0) / tau), 0.0)


def packet_charge(peak, tau, length):
    return peak * tau * (1 - np.exp(-length / tau))


def burst(time, bits, first_start, vddl, swap=None, drop=None):
    """take pulses and emitter packets for a 2-PPM burst; swap and drop name frames to spoil."""
    takes, current = [], np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = first_start + index * 100e-9
        takes.append((start - 12.5e-9, start))
        if index == drop:
            continue
        half = bit ^ (index == swap)
        onset = start + half * 50e-9 + 15e-9
        current = current + packet(time, onset, 1.4e-3, 2.7e-9, onset + 35e-9)
    return square(time, takes, vddl), current
