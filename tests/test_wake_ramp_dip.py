import numpy as np
import pytest

import dip
import ramp
import wake
from packets import prbs7
from signals import burst, grid, packet, square

VDDL = 1.8


def wake_wave(time, peak=1.4e-3):
    pd = square(time, [(0, 1.0e-6), (4.0e-6, 4.025e-6)], VDDL)
    ready = square(time, [(3.1e-6, 4.03e-6), (6.0e-6, 8.0e-6)], VDDL)
    pin = square(time, [(3.4e-6, 3.4375e-6), (6.3e-6, 6.3375e-6)], VDDL)
    current = packet(time, 3.403e-6, peak, 2.7e-9, 3.4375e-6) + packet(time, 6.303e-6, peak, 2.7e-9, 6.3375e-6)
    return pd, ready, pin, current


def test_wake_from_each_release(wave_file):
    time = grid(8.1e-6)
    figures = wake.measure(wave_file("wake.dat", time, *wake_wave(time)), VDDL)
    wakes = [value for name, value in figures if name == "wake_us"]
    assert wakes == pytest.approx([3.1 - 1.0, 6.0 - 4.025], abs=0.002)


def test_wake_drops_a_window_cut_by_the_end_of_the_run(wave_file):
    time = grid(8.1e-6)
    pd, ready, pin, current = wake_wave(time)
    pin = pin + square(time, [(8.08e-6, 8.2e-6)], VDDL)
    figures = wake.measure(wave_file("wake.dat", time, pd, ready, pin, current), VDDL)
    assert len([name for name, _ in figures if name == "wake_us"]) == 2


def test_wake_refuses_a_first_pulse_outside_the_charge_window(wave_file):
    time = grid(8.1e-6)
    with pytest.raises(Exception, match="carries"):
        wake.measure(wave_file("wake.dat", time, *wake_wave(time, peak=0.5e-3)), VDDL)


def test_wake_needs_ready_to_fall_on_a_short_power_down(wave_file):
    time = grid(8.1e-6)
    pd, _, pin, current = wake_wave(time)
    ready = square(time, [(3.1e-6, 8.05e-6)], VDDL)
    with pytest.raises(Exception, match="does not rise"):
        wake.measure(wave_file("wake.dat", time, pd, ready, pin, current), VDDL)


def ramp_wave(time, ok_at, ready_delay=2e-9, tg_blip=None, current_blip=None):
    vdd = np.clip(time / 10e-6, 0, 1) * 3.3
    ok = np.where(time >= ok_at, vdd, 0.0)
    ready = square(time, [(ok_at + ready_delay, time[-1] + 1)], VDDL)
    tg = np.zeros_like(time) if tg_blip is None else square(time, [tg_blip], 3.3)
    emitter = np.zeros_like(time) if current_blip is None else -square(time, [current_blip], 50e-6)
    return vdd, ready, ok, tg, emitter


def early(wave_file, time, wave):
    return dict(ramp.measure(wave_file("r.dat", time, *wave), VDDL))["early_events"]


def test_ramp_clean_and_each_kind_of_early_event(wave_file):
    time = np.linspace(0, 12e-6, 24001)
    assert early(wave_file, time, ramp_wave(time, 8.9e-6)) == 0
    # a decision at 2.31 V is early, at 2.94 V it is not
    assert early(wave_file, time, ramp_wave(time, 7.0e-6)) == 2
    assert early(wave_file, time, ramp_wave(time, 8.9e-6, tg_blip=(9.5e-6, 9.6e-6))) == 0
    assert early(wave_file, time, ramp_wave(time, 8.9e-6, tg_blip=(5.0e-6, 5.1e-6))) == 1
    assert early(wave_file, time, ramp_wave(time, 8.9e-6, current_blip=(5.0e-6, 5.1e-6))) == 1


def test_ramp_current_after_the_decision_but_before_ready_is_not_early(wave_file):
    time = np.linspace(0, 12e-6, 120001)
    wave = ramp_wave(time, 8.9e-6, ready_delay=50e-9, current_blip=(8.92e-6, 9.5e-6))
    assert early(wave_file, time, wave) == 0
    wave = ramp_wave(time, 8.9e-6, ready_delay=50e-9, current_blip=(8.85e-6, 9.5e-6))
    assert early(wave_file, time, wave) == 1


def test_ramp_ok_drifting_up_below_the_trip_is_early(wave_file):
    time = np.linspace(0, 12e-6, 24001)
    vdd, ready, ok, tg, emitter = ramp_wave(time, 8.9e-6)
    ok = np.where((time > 5e-6) & (time < 6e-6), 1.0, ok)
    assert early(wave_file, time, (vdd, ready, ok, tg, emitter)) == 1


def test_ramp_refuses_a_supply_that_never_rises(wave_file):
    time = np.linspace(0, 12e-6, 1201)
    with pytest.raises(Exception, match="reaches only"):
        ramp.measure(wave_file("r.dat", time, *[np.zeros_like(time)] * 5), VDDL)


def dip_wave(time, late=False, recover=True):
    first = 200e-9
    bits = prbs7(30)
    take, current = burst(time, bits, first, VDDL)
    dip_at, back_at = 1.0e-6, 2.05e-6
    vdd = np.interp(time, [0, dip_at - 0.1e-6, dip_at + 0.1e-6, 1.7e-6, 1.9e-6, 10], [3.3, 3.3, 2.6, 2.6, 3.3, 3.3])
    # frames whose packets fall between the dip and recovery are cut away, as the encoder drops them
    cut = (time > dip_at + 50e-9) & ((time < back_at) | (not recover))
    current = np.where(cut, 0.0, current)
    if late:
        current = current + packet(time, 1.5e-6, 1.4e-3, 2.7e-9, 1.53e-6)
    ready = square(time, [(0, 0.98e-6)] + [(back_at, time[-1] + 1)] * recover, VDDL)
    return vdd, take, ready, current


def test_dip_clean_late_and_unrecovered(wave_file):
    time = grid(3.3e-6)
    assert dict(dip.measure(wave_file("d.dat", time, *dip_wave(time)), VDDL))["errors"] == 0
    assert dict(dip.measure(wave_file("d.dat", time, *dip_wave(time, late=True)), VDDL))["errors"] == 1
    assert dict(dip.measure(wave_file("d.dat", time, *dip_wave(time, recover=False)), VDDL))["errors"] == dip.RECOVERED_BITS
