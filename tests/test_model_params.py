import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import model_bench
import model_params
import model_record
from conftest import ROOT
from waveform import MeasureError

STEP = 10e-12


def rc_step(resistance, capacitance, volts, start=20e-9, stop=120e-9, leakage=0.0):
    """Current into a capacitor stepped by volts through a resistor at start, with a steady leakage."""
    time = np.arange(0, stop, STEP)
    current = np.where(time >= start, volts / resistance * np.exp(-(time - start) / (resistance * capacitance)), 0.0)
    return time, current + leakage


def test_known_rc_gives_its_charge_and_time_constant():
    time, current = rc_step(1.45e3, 2.0e-12, 2.0)
    charge, settled = model_params.step_charge(time, current, 19e-9, 110e-9)
    assert charge / 2.0 == pytest.approx(2.0e-12, rel=0.005)
    assert settled == pytest.approx(0, abs=1e-9)
    assert model_params.decay_time(time, current, 20e-9) == pytest.approx(2.9e-9, rel=0.01)


def test_leakage_is_not_counted_as_charge():
    time, current = rc_step(1e3, 0.1e-12, -1.3, leakage=100e-9)
    charge, settled = model_params.step_charge(time, current, 19e-9, 60e-9)
    assert charge / -1.3 == pytest.approx(0.1e-12, rel=0.01)
    assert settled == pytest.approx(100e-9, rel=0.01)


def test_a_current_that_grows_has_no_decay():
    time = np.arange(0, 100e-9, STEP)
    current = np.where(time > 20e-9, 1e-3 * (1 - np.exp(-(time - 20e-9) / 3e-9)), 0.0)
    with pytest.raises(MeasureError):
        model_params.decay_time(time, current, 20e-9)


def test_step_window_outside_the_run_fails():
    time, current = rc_step(1e3, 1e-12, 1.0)
    with pytest.raises(MeasureError, match="outside"):
        model_params.step_charge(time, current, 19e-9, 200e-9)


def test_emitter_line_gives_breakdown_and_resistance():
    voltage = np.arange(6.5, 8.51, 0.25)
    vbr, resistance = model_params.line_fit(voltage, (voltage - 6.0) / 1.45e3)
    assert vbr == pytest.approx(6.0, abs=1e-6)
    assert resistance == pytest.approx(1.45e3, rel=1e-6)


@pytest.mark.parametrize("current", [lambda v: (6.0 - v) / 1.45e3, lambda v: (v - 6.0) ** 2 / 1.45e3])
def test_emitter_line_rejects_a_falling_or_bent_curve(current):
    voltage = np.arange(6.5, 8.51, 0.25)
    with pytest.raises(MeasureError):
        model_params.line_fit(voltage, current(voltage))


def supply_ramp(trip_fall, trip_rise, inverted=False):
    """vdd from 3.3 V down to 2.0 V and back, and an output with hysteresis at the given trips."""
    time = np.linspace(0, 300e-6, 30001)
    vdd = np.interp(time, [0, 5e-6, 135e-6, 265e-6, 300e-6], [3.3, 3.3, 2.0, 3.3, 3.3])
    state, output = True, np.zeros_like(time)
    for index, volts in enumerate(vdd):
        state = volts > trip_rise if not state else volts >= trip_fall
        output[index] = vdd[index] if state != inverted else 0.0
    return time, vdd, output


def test_known_ramp_gives_its_trips():
    fall, rise = model_params.trips(*supply_ramp(2.85, 2.91))
    assert fall == pytest.approx(2.85, abs=1e-3)
    assert rise == pytest.approx(2.91, abs=1e-3)


def test_swapped_edges_fail():
    with pytest.raises(MeasureError):
        model_params.trips(*supply_ramp(2.85, 2.91, inverted=True))


def test_output_that_never_falls_fails():
    time, vdd, _ = supply_ramp(2.85, 2.91)
    with pytest.raises(MeasureError, match="never falls"):
        model_params.trips(time, vdd, vdd)


def first_order(time, source, tau):
    """A first-order filter of source, exact for a source that is linear between samples."""
    output = np.empty_like(source)
    output[0] = source[0]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        decay = np.exp(-step / tau)
        slope = (source[index] - source[index - 1]) / step
        output[index] = source[index] - slope * tau + (output[index - 1] - source[index - 1] + slope * tau) * decay
    return output


@pytest.mark.parametrize("low, high", [(0.0, 1.2), (1.2, 0.3)])
def test_lag_of_a_first_order_filter_is_its_time_constant(low, high):
    time = np.arange(0, 4e-6, 1e-9)
    source = np.interp(time, [0, 1e-6, 1.1e-6, 4e-6], [low, low, high, high])
    assert model_params.lag_time(time, source, first_order(time, source, 265e-9)) == pytest.approx(265e-9, rel=0.01)


def test_lag_fails_when_swapped_unsettled_or_flat():
    time = np.arange(0, 4e-6, 1e-9)
    source = np.interp(time, [0, 1e-6, 1.1e-6, 4e-6], [0, 0, 1.2, 1.2])
    filtered = first_order(time, source, 265e-9)
    with pytest.raises(MeasureError, match="leads"):
        model_params.lag_time(time, filtered, source)
    with pytest.raises(MeasureError, match="does not start and end"):
        model_params.lag_time(time[:1500], source[:1500], filtered[:1500])
    with pytest.raises(MeasureError, match="no step"):
        model_params.lag_time(time, np.full_like(time, 1.2), filtered)


def test_delay_from_cause_to_effect():
    time = np.arange(0, 5e-6, 1e-9)
    cause = np.where(time < 1e-6, 1.8, 0.0)
    effect = np.where(time > 1.43e-6, 1.8, 0.0)
    assert model_params.delay(time, cause, effect, 0.9, 0.9, "fall", "rise") == pytest.approx(0.43e-6, abs=2e-9)
    with pytest.raises(MeasureError, match="never"):
        model_params.delay(time, cause, effect[::-1], 0.9, 0.9, "fall", "rise")


def comparator_steps(falling, rising):
    """vdd stepped from 2.95 to 2.80 V at 1 us and back to 3.00 V at 5 us, and an output that follows
    each step after the delay given."""
    time = np.arange(0, 8e-6, 1e-9)
    supply = np.interp(time, [0, 1e-6, 1.01e-6, 5e-6, 5.01e-6, 8e-6], [2.95, 2.95, 2.80, 2.80, 3.00, 3.00])
    low = (time > 1.005e-6 + falling) & (time < 5.005e-6 + rising)
    return time, supply, np.where(low, 0.0, supply)


@pytest.mark.parametrize("falling, rising", [(80e-9, 60e-9), (60e-9, 80e-9)])
def test_comparator_responses_each_way(falling, rising):
    time, supply, output = comparator_steps(falling, rising)
    found = model_params.responses(time, supply, output, 2.875, 2.90)
    assert found == pytest.approx((falling, rising), abs=2e-9)


def test_comparator_that_never_falls_or_never_rises_fails():
    time, supply, output = comparator_steps(80e-9, 60e-9)
    with pytest.raises(MeasureError, match="never"):
        model_params.responses(time, supply, supply, 2.875, 2.90)
    with pytest.raises(MeasureError, match="never"):
        model_params.responses(time, supply, np.where(time > 1.1e-6, 0.0, supply), 2.875, 2.90)
    with pytest.raises(MeasureError, match="never"):
        model_params.responses(time, supply[::-1], output, 2.875, 2.90)


@pytest.mark.parametrize("name", ["empty.dat", "garbled_number.dat", "missing_column.dat"])
def test_garbled_single_value_fails(cases, name):
    with pytest.raises(MeasureError):
        model_params.read_single(cases / name)


def test_missing_single_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        model_params.read_single(tmp_path / "absent.dat")


def test_single_ac_value_needs_a_zero_imaginary_part(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency junction junction\n 1e7 1e-13 0\n")
    assert model_params.read_single(path) == pytest.approx(1e-13)
    path.write_text(" frequency junction junction\n 1e7 1e-13 2e-15\n")
    with pytest.raises(MeasureError):
        model_params.read_single(path)


@pytest.mark.parametrize("model, transistors", [([3.60, 3.72], [3.70, 3.70]), ([3.72, 3.60], [3.70, 3.70])])
def test_worst_error_either_order(model, transistors):
    assert model_bench.worst_error(model, transistors) == pytest.approx(10 / 3.70, rel=1e-6)


def test_worst_error_needs_paired_pulses():
    with pytest.raises(MeasureError):
        model_bench.worst_error([3.7e-12] * 4, [3.7e-12] * 5)


def test_bit_errors_count_wrong_half_missing_and_double_packets():
    bits = [0, 1, 0, 1]
    good = [(3.7e-12, 0, 3.7e-12), (0, 3.7e-12, 3.7e-12), (3.7e-12, 0, 3.7e-12), (0, 3.7e-12, 3.7e-12)]
    assert model_bench.bit_errors(good, bits) == 0
    spoiled = [good[1], (0, 0, 0), good[2], (3.7e-12, 3.7e-12, 3.7e-12)]
    assert model_bench.bit_errors(spoiled, bits) == 3


def test_model_lines_must_cover_every_bit():
    text = "ready_ns 432.4\nbit 0 0 3.68e-12 0 3.68e-12\nbit 1 1 0 3.68e-12 3.68e-12\n"
    assert len(model_bench.model_bits(text, [0, 1])) == 2
    with pytest.raises(MeasureError, match="1 of 2"):
        model_bench.model_bits(text.rsplit("bit 1", 1)[0], [0, 1])
    with pytest.raises(MeasureError, match="unreadable"):
        model_bench.model_bits(text.replace("3.68e-12 0 3.68", "3.68e-12 x 3.68"), [0, 1])


def test_parameter_file_garbled_or_missing(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("cq 1.9e-12\ncp two\n")
    with pytest.raises(MeasureError, match=":2:"):
        model_bench.read_parameters(path)
    with pytest.raises(MeasureError, match="no such"):
        model_bench.read_parameters(tmp_path / "absent.txt")


PARAMETERS = {"vref": 1.2, "vbr": 6.0, "r_emitter": 1450, "c_junction": 1e-13, "cq": 2.0e-12, "cp_driver": 1.2e-13,
              "r_tg": 250, "cp": 2.2e-13, "trip_fall": 2.85, "trip_rise": 2.91, "wake": 0.5e-6,
              "response_fall": 80e-9, "response_rise": 70e-9,
              "vddl_fall": 0.7, "vddl_rise": 1.3, "vref_fall": 0.79, "vref_rise": 0.82,
              "vref_tau": 265e-9, "vref_response": 93e-9}


def run_model(tmp_path, parameters, bits, vdd=3.3, vbias=8.0):
    params = tmp_path / "params.txt"
    model_params.write(params, parameters)
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    return model_bench.run_model(folder, params, bits, vdd, 1.8, vbias)


@pytest.mark.parametrize("vdd, vbias", [(3.3, 8.0), (3.0, 8.5)])
def test_model_charge_is_the_charge_equation(tmp_path, vdd, vbias):
    bits = [0, 1, 1, 0]
    records = run_model(tmp_path, PARAMETERS, bits, vdd, vbias)
    stop = vbias - 6.0
    expected = 2.0e-12 * stop - 2.2e-13 * (vdd - stop)
    for first, second, last in records:
        assert last == pytest.approx(expected, rel=1e-3)
        assert first + second == pytest.approx(expected, rel=1e-3)
    assert model_bench.bit_errors(records, bits) == 0


def test_model_is_never_ready_below_the_rising_trip(tmp_path):
    with pytest.raises(MeasureError, match="no ready"):
        run_model(tmp_path, PARAMETERS, [0, 1], vdd=2.9)


@pytest.mark.parametrize("vref", [0.0, 0.70, 0.80])
def test_model_is_never_ready_without_its_reference(tmp_path, monkeypatch, vref):
    monkeypatch.setattr(model_bench, "VREF", vref)
    with pytest.raises(MeasureError, match="no ready"):
        run_model(tmp_path, PARAMETERS, [0, 1])


def test_model_is_ready_with_a_low_reference_above_the_sense(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "VREF", 0.85)
    assert len(run_model(tmp_path, PARAMETERS, [0, 1])) == 2


def vref_return_figures(tmp_path, parameters):
    params = tmp_path / "params.txt"
    model_params.write(params, parameters)
    folder = tmp_path / "return"
    folder.mkdir(exist_ok=True)
    return dict(model_bench.run_vref_return(folder, params, 3.3, 1.8, 8.0))


def test_model_follows_a_returning_reference_through_its_filter(tmp_path):
    # vref passes the 0.82 V sense at 1069 ns of its 1 ns steps, and ready follows 93 ns later.
    # the filtered vref is 0.209 V at the top of the ramp and lifts the falling trip past 2.7 V at
    # 1.2 V less 0.991 V e^(-t / 265 ns) = 1.137 V, 729 ns on, and ready falls 80 ns after that.
    found = vref_return_figures(tmp_path, PARAMETERS)
    assert found["ready_high_ns"] == pytest.approx(1829 + 80 - 1162, abs=10)
    # in rises at 1212.5 to 1912.5 ns
    assert found["packets"] == 8
    assert found["ready_back_us"] > 0


def test_model_with_a_fast_filter_stays_down_at_low_vdd(tmp_path):
    found = vref_return_figures(tmp_path, PARAMETERS | {"vref_tau": 1e-9})
    assert found["ready_high_ns"] == 0
    assert found["packets"] == 0


def test_named_figures_missing_twice_or_garbled():
    names = ("ready_high_ns", "packets")
    assert model_bench.named_figures("ready_high_ns 12.5\npackets 3\n", names) == [("ready_high_ns", 12.5), ("packets", 3)]
    with pytest.raises(MeasureError, match="no packets"):
        model_bench.named_figures("ready_high_ns 12.5\n", names)
    with pytest.raises(MeasureError, match="twice"):
        model_bench.named_figures("ready_high_ns 1\nready_high_ns 2\npackets 3\n", names)
    with pytest.raises(MeasureError, match="unreadable"):
        model_bench.named_figures("ready_high_ns 1x\npackets 3\n", names)


def test_model_stops_on_a_missing_parameter(tmp_path):
    parameters = dict(PARAMETERS)
    del parameters["trip_rise"]
    with pytest.raises(MeasureError, match="trip_rise"):
        run_model(tmp_path, parameters, [0, 1])


def test_model_params_without_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "measure/model_params.py"), str(tmp_path / "p.txt")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "is not set" in done.stderr
    assert not (tmp_path / "p.txt").exists()


def record_logs(folder, errors=(0, 0, 0)):
    for corner, count in zip(["tt", "ss_cold", "ff_hot"], errors):
        (folder / corner).mkdir(parents=True)
        (folder / corner / "command.log").write_text(
            f"bits = 127\nbit_errors = {count}\ncharge_min_pc = 3.68\ncharge_max_pc = 3.69\ncq_pf = 1.975\n"
            "cp_ff = 205.1\ntrip_fall_v = 2.851\nwake_us = 0.432\n")


def test_record_lists_every_corner(tmp_path):
    record_logs(tmp_path, errors=(0, 2, 0))
    text, errors = model_record.record(tmp_path)
    assert errors == 2
    assert "| ss_cold | 2 | 3.680 | 3.690 |" in text
    assert "from the model, not from the transistors" in text


def test_record_with_a_missing_corner_or_figure_fails(tmp_path):
    record_logs(tmp_path)
    log = tmp_path / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("charge_max_pc = 3.69\n", ""))
    with pytest.raises(MeasureError, match="charge_max_pc"):
        model_record.record(tmp_path)
    log.unlink()
    with pytest.raises(MeasureError, match="did not run"):
        model_record.record(tmp_path)
