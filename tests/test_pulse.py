import numpy as np
import pytest

import pulse
import vdd_sweep
from packets import fired
from signals import grid, packet, packet_charge, square

VDDL = 1.8


def two_pulses(time):
    """Two in windows of 37.5 ns; the first packet decays with 2 ns, the second with 3 ns."""
    pin = square(time, [(50e-9, 87.5e-9), (150e-9, 187.5e-9)], VDDL)
    current = packet(time, 53e-9, 2e-3, 2e-9, 87.5e-9) + packet(time, 153e-9, 1.2e-3, 3e-9, 187.5e-9)
    return pin, current


def test_charge_and_quench_known_answers():
    time = grid(250e-9)
    pin, current = two_pulses(time)
    (q1, t1), (q2, t2) = fired(time, current, VDDL, pin)
    assert q1 == pytest.approx(packet_charge(2e-3, 2e-9, 34.5e-9), rel=0.01)
    assert q2 == pytest.approx(packet_charge(1.2e-3, 3e-9, 34.5e-9), rel=0.01)
    # quench from the in edge at half swing: onset 3 ns after it, then tau ln(peak / 10 uA)
    assert t1 == pytest.approx(3e-9 - 50e-12 + 2e-9 * np.log(200), abs=0.1e-9)
    assert t2 == pytest.approx(3e-9 - 50e-12 + 3e-9 * np.log(120), abs=0.1e-9)


def test_unquenched_packet_reports_its_whole_interval():
    time = grid(250e-9)
    pin = square(time, [(50e-9, 87.5e-9)], VDDL)
    current = np.where(time > 53e-9, 1e-3, 0.0)
    [(_, quench)] = fired(time, current, VDDL, pin)
    assert quench == pytest.approx(time[-1] - 50.05e-9, abs=0.1e-9)


def test_post_prints_every_pulse(wave_file, capsys):
    time = grid(250e-9)
    path = wave_file("pulse.dat", time, *two_pulses(time))
    figures = pulse.measure(path, VDDL)
    names = [name for name, _ in figures]
    assert names == ["charge_pc", "quench_ns", "charge_pc", "quench_ns"]
    assert figures[0][1] == pytest.approx(3.99, rel=0.02)


@pytest.mark.parametrize("order", [(3.4e-3, 3.6e-3, 3.8e-3), (3.8e-3, 3.6e-3, 3.4e-3)])
def test_vdd_sweep_spread_either_direction(tmp_path, order):
    time = grid(250e-9)
    pin = square(time, [(50e-9, 87.5e-9)], VDDL)
    for name, peak in zip(vdd_sweep.FILES.values(), order):
        current = packet(time, 53e-9, peak, 1e-9, 87.5e-9)
        np.savetxt(tmp_path / name, np.column_stack([time, pin, current]), header="time v(in) i(aval)", comments="")
    figures = dict(vdd_sweep.measure(tmp_path, VDDL))
    assert figures["charge_spread_pct"] == pytest.approx(0.4 / 3.6 * 100, rel=0.01)


def test_vdd_sweep_needs_every_file(tmp_path):
    with pytest.raises(Exception, match="no such"):
        vdd_sweep.measure(tmp_path, VDDL)


def test_window_that_never_fires_reads_no_charge():
    time = grid(250e-9)
    pin = square(time, [(50e-9, 87.5e-9), (150e-9, 187.5e-9)], VDDL)
    current = packet(time, 153e-9, 2e-3, 2e-9, 187.5e-9)
    (q1, _), (q2, _) = fired(time, current, VDDL, pin)
    assert q1 == 0.0
    assert q2 == pytest.approx(packet_charge(2e-3, 2e-9, 34.5e-9), rel=0.01)
