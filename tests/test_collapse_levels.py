import numpy as np
import pytest

import collapse_levels
from signals import square
from waveform import MeasureError

VDDL = 1.8
# the tap ratio puts the trip at 1.2 / 0.42 = 2.857 V
RATIO = 0.42


def ramp(time, points):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def levels_wave(time, fall=50e-9, depth=1.0, ready_fall=1.1e-6, ready_back=4.0e-6, extra_ready=None, gate=None, tap=None):
    vdd = ramp(time, [(0, 3.3), (1e-6, 3.3), (1e-6 + fall, depth), (3e-6, depth), (3e-6 + fall, 3.3), (1, 3.3)])
    windows = [(0.2e-6, ready_fall)] + ([(ready_back, 1)] if ready_back else [])
    if extra_ready:
        windows.append(extra_ready)
    ready = square(time, windows, VDDL)
    ok = vdd * square(time, windows, 1.0)
    switch = vdd * square(time, [(0.2e-6, ready_fall), (ready_back or 1, 1)], 1.0) if gate is None else gate(vdd)
    divider = RATIO * vdd if tap is None else tap(vdd)
    return vdd, ready, ok, switch, divider, np.full_like(time, 1.2)


def run(wave_file, stop=5e-6, **changes):
    time = np.arange(0, stop, 1e-9)
    return dict(collapse_levels.measure(wave_file("l.dat", time, *levels_wave(time, **changes)), VDDL))


def test_known_answer_fast_fall(wave_file):
    figures = run(wave_file)
    trip = 1e-6 + 50e-9 * (3.3 - 1.2 / RATIO) / 2.3
    back = 3e-6 + 50e-9 * (1.2 / RATIO + collapse_levels.HYSTERESIS_FLOOR - 1.0) / 2.3
    assert figures["trip_v"] == pytest.approx(1.2 / RATIO, abs=2e-3)
    assert figures["ready_fall_ns"] == pytest.approx((1.10005e-6 - trip) * 1e9, abs=1.0)
    assert figures["ready_back_us"] == pytest.approx((4.00005e-6 - back) * 1e6, abs=2e-3)
    assert figures["ready_violations"] == 0
    assert figures["closures"] == 0


def test_slow_fall_is_judged_from_the_own_trip(wave_file):
    # 3.3 to 1.0 V over 2 us: vdd passes 2.95 V 304 ns and the 2.857 V trip 385 ns after the fall begins
    trip = 1e-6 + 2e-6 * (3.3 - 1.2 / RATIO) / 2.3
    figures = run(wave_file, stop=8e-6, fall=2e-6, ready_fall=trip + 150e-9, ready_back=6e-6)
    assert figures["ready_fall_ns"] == pytest.approx(150, abs=1.0)
    assert figures["ready_fall_vdd_v"] == pytest.approx(1.2 / RATIO - 150e-9 * 2.3 / 2e-6, abs=2e-3)
    assert figures["ready_violations"] == 0
    # a divider that trips at 2.727 V is judged from where vdd passes the lowest legal trip, 2.80 V
    figures = run(wave_file, stop=8e-6, fall=2e-6, ready_fall=trip + 150e-9, ready_back=6e-6, tap=lambda vdd: 0.44 * vdd)
    assert figures["trip_v"] == pytest.approx(2.80, abs=2e-3)


def test_a_tap_lagging_vdd_does_not_delay_the_trip(wave_file):
    # the tap follows vdd 60 ns late; the trip is still where vdd itself passes 2.857 V
    def lagging(vdd):
        return RATIO * np.concatenate((np.full(60, vdd[0]), vdd[:-60]))
    trip = 1e-6 + 2e-6 * (3.3 - 1.2 / RATIO) / 2.3
    figures = run(wave_file, stop=8e-6, fall=2e-6, ready_fall=trip + 150e-9, ready_back=6e-6, tap=lagging)
    assert figures["trip_v"] == pytest.approx(1.2 / RATIO, abs=2e-3)
    assert figures["ready_fall_ns"] == pytest.approx(150, abs=1.0)


def test_late_fall_and_ready_high_while_vdd_is_low(wave_file):
    figures = run(wave_file, ready_fall=1.3e-6)
    assert figures["ready_fall_ns"] == pytest.approx(300 - 50 * (3.3 - 1.2 / RATIO) / 2.3, abs=1.0)
    assert figures["ready_violations"] == 1
    assert run(wave_file, ready_fall=1.15e-6)["ready_violations"] == 0
    assert run(wave_file, extra_ready=(2e-6, 2.1e-6))["ready_violations"] == 1
    # ready back with vdd still at the depth
    assert run(wave_file, ready_back=3.01e-6)["ready_violations"] == 1
    # back on a 2 us return at vdd 2.88 V, above the lowest legal rising trip but under the sample's
    # own 2.857 V trip plus 50 mV of hysteresis, and at 2.92 V, above both
    assert run(wave_file, stop=8e-6, fall=2e-6, ready_fall=1.5e-6, ready_back=4.635e-6)["ready_violations"] == 1
    assert run(wave_file, stop=8e-6, fall=2e-6, ready_fall=1.5e-6, ready_back=4.67e-6)["ready_violations"] == 0
    # ready falling ahead of the trip is no later than it, and vdd is still above the trip there
    early = run(wave_file, ready_fall=1.008e-6)
    assert early["ready_fall_ns"] == 0
    # the ready edge of the test signal crosses half of vddl half a sample after its window ends
    assert early["ready_fall_vdd_v"] == pytest.approx(3.3 - 8.5e-9 * 2.3 / 50e-9, abs=2e-3)


def test_closure_counts_a_rising_gate_and_not_a_falling_supply(wave_file):
    def closing(vdd):
        time = np.arange(len(vdd)) * 1e-9
        return vdd * square(time, [(0.2e-6, 1.1e-6), (2.0e-6, 2.2e-6), (4.0e-6, 1)], 1.0)
    assert run(wave_file, gate=closing)["closures"] == 1

    def stranded(vdd):
        # the gate starts to open and is left at 0.8 V as vdd collapses under it
        time = np.arange(len(vdd)) * 1e-9
        opening = np.clip(3.3 - (time - 1.02e-6) * 1e8, 0.8, 3.3)
        return np.where(time < 4.0e-6, opening, vdd)
    assert run(wave_file, gate=stranded)["closures"] == 0


def test_refuses_runs_that_cannot_be_judged(wave_file, tmp_path):
    with pytest.raises(MeasureError, match="ready does not return"):
        run(wave_file, ready_back=None)
    with pytest.raises(MeasureError, match="not high"):
        run(wave_file, ready_fall=0.5e-6)
    with pytest.raises(MeasureError, match="never falls through 2.95"):
        run(wave_file, depth=3.0)
    with pytest.raises(MeasureError, match="ratio"):
        run(wave_file, tap=lambda vdd: np.full_like(vdd, -0.1))
    with pytest.raises(MeasureError, match="no such"):
        collapse_levels.measure(tmp_path / "missing.dat", VDDL)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(vdd) v(ready)\n0 3.3 1.8\n1e-9 3.3 x\n2e-9 3.3 1.8\n")
    with pytest.raises(MeasureError):
        collapse_levels.measure(garbled, VDDL)
