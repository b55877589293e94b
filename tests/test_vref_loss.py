import numpy as np
import pytest

import vref_loss
from conftest import write_wave
from signals import grid, packet, packet_charge, square
from waveform import MeasureError

VDD = 3.3
VDDL = 1.8
US = 1e-6
FALL_LEVEL = 0.80
RISE_LEVEL = 0.83
# vref of the bench: up over 2.0 to 2.1 us, down over 3.3 to 3.4 us, up again over 4.0 to 4.1 us
LOST = 3.3e-6 + (1.2 - FALL_LEVEL) / 1.2 * 0.1e-6
BACK = 4.0e-6 + RISE_LEVEL / 1.2 * 0.1e-6
PEAK, TAU = 1.4e-3, 2.7e-9


def in_windows(stop):
    return [(k * 100e-9 + 12.5e-9, k * 100e-9 + 50e-9) for k in range(int(stop / 100e-9))]


def scene(path, ready_spans, extra_packets=(), weak_window=None, present_inverted=False):
    """The bench's waveforms: a packet of PEAK and TAU in every in window that opens and closes while
    ready is high, and extra packets given as (onset, peak, tau)."""
    time = grid(5.8e-6)
    vref = np.interp(time, np.array([0, 2.0, 2.1, 3.3, 3.4, 4.0, 4.1, 5.8]) * US, [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    level_reference = np.interp(time, np.array([0, 0.3, 2.97, 3.1, 5.77, 5.8]) * US, [1.2, 1.2, 0.4, 0.4, 1.2, 1.2])
    falling = time < 3.0e-6
    present = np.where(falling, level_reference > FALL_LEVEL, level_reference > RISE_LEVEL) * VDD
    if present_inverted:
        present = VDD - present
    windows = in_windows(5.8e-6)
    current = np.zeros_like(time)
    for rise, fall in windows:
        if any(start < rise and fall < stop for start, stop in ready_spans):
            peak = PEAK / 2 if weak_window and rise <= weak_window < fall else PEAK
            current += packet(time, rise + 2e-9, peak, TAU, fall)
    for onset, peak, tau in extra_packets:
        current += packet(time, onset, peak, tau, onset + 40e-9)
    columns = [vref, square(time, windows, VDDL), square(time, ready_spans, VDDL), current, level_reference, present]
    return write_wave(path, time, *columns)


def test_sense_levels_from_a_known_ramp():
    time = grid(5.8e-6)
    reference = np.interp(time, np.array([0, 0.3, 2.97, 3.1, 5.77, 5.8]) * US, [1.2, 1.2, 0.4, 0.4, 1.2, 1.2])
    present = np.where(time < 3.0e-6, reference > FALL_LEVEL, reference > RISE_LEVEL) * VDD
    fall, rise = vref_loss.levels(time, reference, present, VDD)
    assert fall == pytest.approx(FALL_LEVEL, abs=2e-3)
    assert rise == pytest.approx(RISE_LEVEL, abs=2e-3)
    with pytest.raises(MeasureError, match="never raises"):
        vref_loss.levels(time, reference, np.where(time < 3.0e-6, present, 0.0), VDD)


def figures(path):
    found = {}
    for name, value in vref_loss.measure(path, VDD, VDDL):
        found.setdefault(name, []).append(value)
    return found


GOOD = [(2.5e-6, LOST + 60e-9), (4.5e-6, 5.8e-6)]


def test_clean_loss_and_return(tmp_path):
    found = figures(scene(tmp_path / "good.dat", GOOD))
    assert found["sense_fall_v"] == [pytest.approx(FALL_LEVEL, abs=2e-3)]
    assert found["stop_ns"] == [pytest.approx(60, abs=0.5)]
    assert found["ready_back_us"] == [pytest.approx((4.5e-6 - BACK) / US, abs=1e-3)]
    assert found["ready_without_vref"] == [0]
    assert found["late_packets"] == [0]
    assert found["errors"] == [0]
    # windows opening after 2.5 us and closing before the loss, then after 4.5 us
    assert len(found["charge_pc"]) == 8 + 13
    expected = packet_charge(PEAK, TAU, 48e-9 - 2e-9) * 1e12
    assert found["charge_pc"] == [pytest.approx(expected, rel=0.01)] * 21


@pytest.mark.parametrize("ready_after, emission_after", [(60e-9, 10e-9), (5e-9, 30e-9)])
def test_stop_is_the_later_of_ready_and_emission(tmp_path, ready_after, emission_after):
    tau = 5e-9
    onset = LOST + emission_after - tau * np.log(PEAK / 10e-6)
    spans = [(2.5e-6, LOST + ready_after), GOOD[1]]
    found = figures(scene(tmp_path / "stop.dat", spans, extra_packets=[(onset, PEAK, tau)]))
    assert found["stop_ns"] == [pytest.approx(max(ready_after, emission_after) * 1e9, abs=0.5)]


def test_slow_stop_is_an_error(tmp_path):
    found = figures(scene(tmp_path / "slow.dat", [(2.5e-6, LOST + 300e-9), GOOD[1]]))
    assert found["stop_ns"] == [pytest.approx(300, abs=0.5)]
    assert found["ready_without_vref"] == [1]
    assert found["errors"] == [1]


def test_ready_and_packet_before_the_reference(tmp_path):
    spans = [(1.0e-6, 1.08e-6)] + GOOD
    found = figures(scene(tmp_path / "early.dat", spans))
    assert found["ready_without_vref"] == [1]
    assert found["late_packets"] == [1]
    assert found["errors"] == [2]


def test_ready_that_ignores_the_reference(tmp_path):
    found = figures(scene(tmp_path / "blind.dat", [(0.3e-6, 5.8e-6)]))
    assert found["ready_without_vref"] == [2]
    assert found["stop_ns"] == [pytest.approx((5.8e-6 - LOST) * 1e9, abs=0.5)]
    assert found["late_packets"][0] > 20
    assert found["errors"][0] > 20


def test_packet_late_after_the_loss(tmp_path):
    found = figures(scene(tmp_path / "late.dat", GOOD, extra_packets=[(LOST + 250e-9, PEAK, TAU)]))
    assert found["late_packets"] == [1]
    assert found["errors"] == [1]


def test_packet_inside_two_bits_is_not_late(tmp_path):
    found = figures(scene(tmp_path / "inside.dat", GOOD, extra_packets=[(LOST + 150e-9, PEAK, TAU)]))
    assert found["late_packets"] == [0]
    assert found["stop_ns"][0] == pytest.approx(150 + TAU * np.log(PEAK / 10e-6) * 1e9, abs=0.5)


def test_weak_packet_after_the_return(tmp_path):
    found = figures(scene(tmp_path / "weak.dat", GOOD, weak_window=5.0125e-6))
    assert min(found["charge_pc"]) == pytest.approx(packet_charge(PEAK / 2, TAU, 46e-9) * 1e12, rel=0.01)
    assert found["errors"] == [1]


def test_ready_that_never_returns_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not return"):
        vref_loss.measure(scene(tmp_path / "dead.dat", GOOD[:1]), VDD, VDDL)


def test_sense_with_swapped_edges_fails(tmp_path):
    with pytest.raises(MeasureError):
        vref_loss.measure(scene(tmp_path / "swapped.dat", GOOD, present_inverted=True), VDD, VDDL)


@pytest.mark.parametrize("name", ["empty.dat", "garbled_number.dat", "missing_column.dat", "absent.dat"])
def test_missing_or_garbled_wave_fails(cases, name):
    with pytest.raises(MeasureError):
        vref_loss.measure(cases / name, VDD, VDDL)
