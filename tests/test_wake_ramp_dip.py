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


def test_ramp_trip_is_vdd_where_ok_first_decides(wave_file):
    time = np.linspace(0, 12e-6, 24001)
    trip = dict(ramp.measure(wave_file("r.dat", time, *ramp_wave(time, 8.9e-6)), VDDL))["trip_vdd_v"]
    assert trip == pytest.approx(0.89 * 3.3, abs=0.003)


def test_ramp_trip_is_the_first_of_two_decisions(wave_file):
    time = np.linspace(0, 12e-6, 24001)
    vdd, ready, ok, tg, emitter = ramp_wave(time, 8.9e-6)
    dropped = np.where((time > 9.2e-6) & (time < 9.6e-6), 0.0, ok)
    trip = dict(ramp.measure(wave_file("r.dat", time, vdd, ready, dropped, tg, emitter), VDDL))["trip_vdd_v"]
    assert trip == pytest.approx(0.89 * 3.3, abs=0.003)
    late = np.where(time < 9.6e-6, 0.0, ok)
    trip = dict(ramp.measure(wave_file("r.dat", time, vdd, ready, late, tg, emitter), VDDL))["trip_vdd_v"]
    assert trip == pytest.approx(0.96 * 3.3, abs=0.003)


def test_ramp_that_never_decides_fails(wave_file):
    time = np.linspace(0, 12e-6, 24001)
    vdd, ready, ok, tg, emitter = ramp_wave(time, 8.9e-6)
    with pytest.raises(ramp.MeasureError, match="never rose"):
        ramp.measure(wave_file("r.dat", time, vdd, np.zeros_like(time), np.zeros_like(time), tg, emitter), VDDL)
    # an ok that rose early and fell back has not decided either
    blip = np.where((time > 5e-6) & (time < 6e-6), 1.0, 0.0)
    with pytest.raises(ramp.MeasureError, match="never rose"):
        ramp.measure(wave_file("r.dat", time, vdd, ready, blip, tg, emitter), VDDL)


def test_ramp_refuses_a_missing_column(wave_file):
    time = np.linspace(0, 12e-6, 1201)
    vdd, ready, ok, tg, emitter = ramp_wave(time, 8.9e-6)
    with pytest.raises(ramp.MeasureError, match="columns"):
        ramp.measure(wave_file("r.dat", time, vdd, ready, ok, tg), VDDL)


FIRST_FRAME = 500e-9
DIP_START = 1.0e-6


def dip_wave(time, trip=2.85, fall=0.2e-6, stop_after=50e-9, late=None, recover=True):
    """A sweep that finds the trip ahead of the burst, then a dip from 3.3 to 2.6 V that stops emission stop_after the trip."""
    take, current = burst(time, prbs7(40), FIRST_FRAME, VDDL)
    bottom = DIP_START + fall
    vdd = np.interp(time, [0, 20e-9, 220e-9, 260e-9, DIP_START, bottom, bottom + 0.5e-6, bottom + 0.7e-6, 1],
                    [3.3, 2.96, 2.76, 3.3, 3.3, 2.6, 2.6, 3.3, 3.3])
    swept = 20e-9 + (2.96 - trip) / 0.2 * 200e-9
    crossed = DIP_START + (3.3 - trip - dip.SWEEP_LAG) / 0.7 * fall
    back = bottom + 1.1e-6
    # frames whose packets fall between the stop and recovery are cut away, as the encoder drops them
    cut = (time > crossed + stop_after) & ((time < back) | (not recover))
    current = np.where(cut, 0.0, current)
    if late is not None:
        current = current + packet(time, late, 1.4e-3, 2.7e-9, late + 30e-9)
    ready = square(time, [(0, swept), (280e-9, crossed + stop_after)] + [(back, time[-1] + 1)] * recover, VDDL)
    return vdd, take, ready, current


def onsets(start, stop):
    """Packet onsets of the synthetic burst that lie between start and stop."""
    found = [FIRST_FRAME + k * 100e-9 + bit * 50e-9 + 15e-9 for k, bit in enumerate(prbs7(40))]
    return len([onset for onset in found if start < onset < stop])


def dip_errors(wave_file, time, wave):
    return dict(dip.measure(wave_file("d.dat", time, *wave), VDDL))


def test_dip_clean_late_and_unrecovered(wave_file):
    time = grid(4.0e-6)
    assert dip_errors(wave_file, time, dip_wave(time))["errors"] == 0
    assert dip_errors(wave_file, time, dip_wave(time, late=1.5e-6))["errors"] == 1
    assert dip_errors(wave_file, time, dip_wave(time, recover=False))["errors"] == dip.RECOVERED_BITS


def test_dip_trip_level_comes_from_the_sweep(wave_file):
    time = grid(4.0e-6)
    assert dip_errors(wave_file, time, dip_wave(time, trip=2.90))["trip_level_v"] == pytest.approx(2.902, abs=0.001)
    assert dip_errors(wave_file, time, dip_wave(time, trip=2.82))["trip_level_v"] == pytest.approx(2.822, abs=0.001)


def test_dip_allows_two_bits_after_the_trip_and_no_more(wave_file):
    time = grid(6.0e-6)
    assert dip_errors(wave_file, time, dip_wave(time, fall=2e-6, stop_after=190e-9))["errors"] == 0
    crossed = DIP_START + (3.3 - 2.85 - dip.SWEEP_LAG) / 0.7 * 2e-6
    figures = dip_errors(wave_file, time, dip_wave(time, fall=2e-6, stop_after=450e-9))
    assert figures["late_packets"] == onsets(crossed + 200e-9, crossed + 450e-9) >= 2


def test_dip_judges_a_slow_dip_from_its_own_trip(wave_file):
    time = grid(6.0e-6)
    # emission stops 150 ns after vdd passes 2.85 V: in time for a trip of 2.82 V, 2.7 bits late for 2.92 V
    crossed = DIP_START + (3.3 - 2.85 - dip.SWEEP_LAG) / 0.7 * 2e-6
    for trip in (2.82, 2.92):
        shift = (crossed - DIP_START) - (3.3 - trip - dip.SWEEP_LAG) / 0.7 * 2e-6
        wave = dip_wave(time, trip=trip, fall=2e-6, stop_after=150e-9 + shift)
        late = dip_errors(wave_file, time, wave)["late_packets"]
        assert (late > 0) == (trip == 2.92)


def test_dip_refuses_a_sweep_without_a_trip_and_a_missing_column(wave_file):
    time = grid(4.0e-6)
    vdd, take, ready, current = dip_wave(time)
    held = np.where(time < FIRST_FRAME, VDDL, ready)
    with pytest.raises(dip.MeasureError, match="sweep"):
        dip.measure(wave_file("d.dat", time, vdd, take, held, current), VDDL)
    with pytest.raises(dip.MeasureError, match="columns"):
        dip.measure(wave_file("d.dat", time, vdd, take, ready), VDDL)


STEP_DOWN = 1.5e-6
STEP_UP = 2.51e-6


def step_wave(time, ok_gap=None, ready_gap=None, swap=None):
    """vdd stepping from 3.6 to 3.0 V and back in 10 ns under a clean burst; gaps are (start, stop) of a drop."""
    take, current = burst(time, prbs7(28), 0.3e-6, VDDL, swap=swap)
    vdd = np.interp(time, [0, STEP_DOWN, STEP_DOWN + 10e-9, STEP_UP, STEP_UP + 10e-9, 1], [3.6, 3.6, 3.0, 3.0, 3.6, 3.6])
    ok = vdd * (1 - square(time, [ok_gap] if ok_gap else [], 1.0))
    ready = VDDL - square(time, [ready_gap] if ready_gap else [], VDDL)
    return vdd, take, ready, ok, current


def step_figures(wave_file, time, wave):
    return dict(dip.measure_step(wave_file("step.dat", time, *wave), VDDL))


def test_step_counts_ok_drops_and_bit_errors(wave_file):
    time = grid(3.2e-6)
    clean = step_figures(wave_file, time, step_wave(time))
    assert (clean["step_ok_drops"], clean["step_bit_errors"], clean["step_errors"]) == (0, 0, 0)
    ok_drop = step_figures(wave_file, time, step_wave(time, ok_gap=(1.6e-6, 1.65e-6)))
    assert (ok_drop["step_ok_drops"], ok_drop["step_errors"]) == (1, 1)
    both = step_figures(wave_file, time, step_wave(time, ok_gap=(1.6e-6, 1.65e-6), ready_gap=(2.6e-6, 2.62e-6)))
    assert both["step_ok_drops"] == 2
    swapped = step_figures(wave_file, time, step_wave(time, swap=20))
    assert (swapped["step_ok_drops"], swapped["step_bit_errors"]) == (0, 1)


def test_step_ok_low_at_the_step_alone_counts(wave_file):
    # ok held at 3.6 V while vdd sits at 3.0 V is high; ok at 1.4 V with vdd at 3.0 V is low
    time = grid(3.2e-6)
    vdd, take, ready, ok, current = step_wave(time)
    assert step_figures(wave_file, time, (vdd, take, ready, np.full_like(time, 3.6), current))["step_ok_drops"] == 0
    sagging = np.where((time > 1.8e-6) & (time < 1.9e-6), 1.4, ok)
    assert step_figures(wave_file, time, (vdd, take, ready, sagging, current))["step_ok_drops"] == 1


def test_step_refuses_a_missing_step_few_frames_or_column(wave_file):
    time = grid(3.2e-6)
    vdd, take, ready, ok, current = step_wave(time)
    with pytest.raises(dip.MeasureError, match="steps down 0"):
        dip.measure_step(wave_file("step.dat", time, np.full_like(time, 3.6), take, ready, ok, current), VDDL)
    late = np.where(time < 2.0e-6, 0.0, take)
    with pytest.raises(dip.MeasureError, match="whole frames"):
        dip.measure_step(wave_file("step.dat", time, vdd, late, ready, ok, current), VDDL)
    with pytest.raises(dip.MeasureError, match="columns"):
        dip.measure_step(wave_file("step.dat", time, vdd, take, ready, current), VDDL)


def test_either_wants_exactly_one_waveform(tmp_path, wave_file):
    with pytest.raises(dip.MeasureError, match="neither"):
        dip.measure_either(tmp_path, VDDL)
    time = grid(3.2e-6)
    wave_file("step.dat", time, *step_wave(time))
    assert dict(dip.measure_either(tmp_path, VDDL))["step_errors"] == 0
    (tmp_path / "dip.dat").write_text("time v0\n")
    with pytest.raises(dip.MeasureError, match="expected one"):
        dip.measure_either(tmp_path, VDDL)
