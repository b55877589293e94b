import numpy as np
import pytest

import vref_return
from conftest import write_wave
from signals import grid, packet, square
from waveform import MeasureError

VDDL = 1.8
US = 1e-6
PEAK, TAU = 1.4e-3, 2.7e-9
# vdd passes 2.80 V a sixth of the way up its 200 ns return from 2.7 to 3.3 V
LOW_END = 3.0e-6 + 0.2e-6 / 6


def scene(path, ready_spans, vdd_points=(2.7, 2.7, 3.3, 3.3), vref_top=1.2, pd_spans=((0, 0.1e-6),)):
    """vdd at 2.7 V until 3 us and back over 200 ns, vref up over 1.0 to 1.1 us, bit 0 frames, pd high
    over pd_spans, and a packet in every in window that lies inside a ready span."""
    time = grid(4.5e-6)
    vdd = np.interp(time, np.array([0, 3.0, 3.2, 4.5]) * US, vdd_points)
    vref = np.interp(time, np.array([0, 1.0, 1.1, 4.5]) * US, [0, 0, vref_top, vref_top])
    windows = [(k * 100e-9 + 12.5e-9, k * 100e-9 + 50e-9) for k in range(45)]
    current = np.zeros_like(time)
    for rise, fall in windows:
        if any(start < rise and fall < stop for start, stop in ready_spans):
            current += packet(time, rise + 2e-9, PEAK, TAU, fall)
    return write_wave(path, time, vdd, vref, square(time, ready_spans, VDDL), current, square(time, pd_spans, VDDL))


def figures(path):
    return dict(vref_return.measure(path, VDDL))


def test_ready_and_packets_below_the_trip(tmp_path):
    found = figures(scene(tmp_path / "leak.dat", [(1.2e-6, 2.0e-6), (3.4e-6, 4.5e-6)]))
    assert found["ready_high_ns"] == pytest.approx(800, abs=0.5)
    # in rises at 1212.5 to 1912.5 ns
    assert found["packets"] == 8
    assert found["ready_back_us"] == pytest.approx((3.4e-6 - LOW_END) / US, abs=1e-3)


def test_clean_return_reads_zero(tmp_path):
    found = figures(scene(tmp_path / "clean.dat", [(3.4e-6, 4.5e-6)]))
    assert found["ready_high_ns"] == pytest.approx(0, abs=1e-6)
    assert found["packets"] == 0


def test_ready_across_the_return_counts_only_below_the_trip(tmp_path):
    found = figures(scene(tmp_path / "across.dat", [(2.5e-6, 4.5e-6)]))
    assert found["ready_high_ns"] == pytest.approx((LOW_END - 2.5e-6) * 1e9, abs=0.5)
    # in rises at 2512.5 to 3012.5 ns lie below the trip
    assert found["packets"] == 6
    assert found["ready_back_us"] == 0


def test_a_macro_that_never_decides_fails(tmp_path):
    with pytest.raises(MeasureError, match="ready never rises"):
        figures(scene(tmp_path / "dead.dat", []))


def test_vdd_that_never_returns_fails(tmp_path):
    with pytest.raises(MeasureError, match="never returns"):
        figures(scene(tmp_path / "low.dat", [(3.4e-6, 4.5e-6)], vdd_points=(2.7, 2.7, 2.75, 2.75)))


def test_vdd_that_starts_above_the_trip_fails(tmp_path):
    with pytest.raises(MeasureError, match="starts at"):
        figures(scene(tmp_path / "high.dat", [(3.4e-6, 4.5e-6)], vdd_points=(3.3, 3.3, 3.3, 3.3)))


def test_pd_held_until_vdd_returns_fails(tmp_path):
    # a controller that keeps pd high until vdd is back tests nothing
    with pytest.raises(MeasureError, match="pd is not low"):
        figures(scene(tmp_path / "asleep.dat", [(3.4e-6, 4.5e-6)], pd_spans=((0, 3.1e-6),)))
    # released at 2.5 us, after vref is back and before vdd returns
    assert figures(scene(tmp_path / "late.dat", [(3.4e-6, 4.5e-6)], pd_spans=((0, 2.5e-6),)))["packets"] == 0


def test_vref_that_never_returns_fails(tmp_path):
    with pytest.raises(MeasureError, match="vref does not return"):
        figures(scene(tmp_path / "noref.dat", [(3.4e-6, 4.5e-6)], vref_top=0.9))


@pytest.mark.parametrize("name", ["empty.dat", "garbled_number.dat", "missing_column.dat", "absent.dat"])
def test_missing_or_garbled_input_fails(cases, name):
    with pytest.raises(MeasureError):
        vref_return.measure(cases / name, VDDL)


def test_a_garbled_number_fails(tmp_path):
    path = scene(tmp_path / "garbled.dat", [(3.4e-6, 4.5e-6)])
    lines = path.read_text().split("\n")
    lines[100] = lines[100].rsplit(" ", 1)[0] + " 1.0e-3x"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="unreadable"):
        vref_return.measure(path, VDDL)
