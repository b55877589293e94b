import json

import numpy as np
import pytest

import plot_bod
import plot_charge_vdd
import plot_pulse
import plot_wake
import ramp_record
from conftest import write_wave
from plotting import named, printed
from signals import grid, packet, packet_charge, square
from waveform import MeasureError

VDDL = 1.8
CURRENT = "i(v.xled.vaval)"


def test_named_picks_columns_by_header(tmp_path):
    time = grid(10e-9)
    path = write_wave(tmp_path / "w.dat", time, time * 2, time * 3, names=["v(b)", "v(a)"])
    wave = named(path, ["v(a)", "v(b)"])
    assert wave["v(a)"] == pytest.approx(time * 3, rel=1e-6)
    assert wave["v(b)"] == pytest.approx(time * 2, rel=1e-6)


def test_named_refuses_a_missing_column(tmp_path):
    time = grid(10e-9)
    path = write_wave(tmp_path / "w.dat", time, time, names=["v(a)"])
    with pytest.raises(MeasureError, match="no column v\\(anode\\)"):
        named(path, ["v(a)", "v(anode)"])


def test_named_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        named(tmp_path / "absent.dat", ["v(a)"])
    path = tmp_path / "w.dat"
    path.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(MeasureError, match="unreadable"):
        named(path, ["v(a)"])


def test_printed_reads_meas_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trip_fall_v         =  2.853545e+00\ntrip_rise_v         =  2.914132e+00\n")
    assert printed(log, ["trip_rise_v", "trip_fall_v"]) == {"trip_fall_v": 2.853545, "trip_rise_v": 2.914132}


def test_printed_refuses_a_missing_or_failed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trip_fall_v         =  2.853545e+00\n")
    with pytest.raises(MeasureError, match="trip_rise_v not printed"):
        printed(log, ["trip_fall_v", "trip_rise_v"])
    log.write_text("trip_fall_v = failed\ntrip_rise_v = 2.9\n")
    with pytest.raises(MeasureError, match="reads 'failed'"):
        printed(log, ["trip_fall_v", "trip_rise_v"])
    with pytest.raises(MeasureError, match="no such log"):
        printed(tmp_path / "absent.log", ["trip_fall_v"])


def sweep_folder(folder, peaks):
    folder.mkdir()
    time = grid(300e-9)
    pin = square(time, [(212.5e-9, 250e-9)], VDDL)
    for (vdd, name), peak in zip(plot_charge_vdd.FILES.items(), peaks):
        current = packet(time, 214e-9, peak, 2.7e-9, 250e-9)
        write_wave(folder / name, time, pin, current, names=["v(in)", CURRENT])
    return folder


def test_charge_against_vdd_keeps_each_file_at_its_vdd(tmp_path):
    peaks = [1.5e-3, 1.4e-3, 1.3e-3]
    charges = plot_charge_vdd.charges(sweep_folder(tmp_path / "tt", peaks))
    assert list(charges) == [3.0, 3.3, 3.6]
    expected = [packet_charge(peak, 2.7e-9, 36e-9) * 1e12 for peak in peaks]
    assert list(charges.values()) == pytest.approx(expected, rel=0.01)


def test_charge_against_vdd_refuses_a_file_without_its_pulse(tmp_path):
    folder = sweep_folder(tmp_path / "tt", [1.5e-3, 1.4e-3, 1.3e-3])
    time = grid(300e-9)
    write_wave(folder / "sweep_3p6.dat", time, np.zeros_like(time), np.zeros_like(time), names=["v(in)", CURRENT])
    with pytest.raises(MeasureError, match="in never rises"):
        plot_charge_vdd.charges(folder)
    (folder / "sweep_3p3.dat").unlink()
    with pytest.raises(MeasureError, match="no such"):
        plot_charge_vdd.charges(folder)


def test_charge_plot_is_written(tmp_path):
    folders = [sweep_folder(tmp_path / corner, [1.5e-3, 1.4e-3, 1.3e-3]) for corner in ("tt", "ss_cold")]
    plot_charge_vdd.plot(folders, tmp_path / "charge.png")
    assert (tmp_path / "charge.png").stat().st_size > 1000


def test_first_pulse_starts_5_ns_before_in(tmp_path):
    time = grid(400e-9)
    pin = square(time, [(212.5e-9, 250e-9), (312.5e-9, 350e-9)], VDDL)
    anode = np.where(pin > VDDL / 2, 0.3, 3.3)
    current = packet(time, 214e-9, 1.4e-3, 2.7e-9, 250e-9)
    path = write_wave(tmp_path / "p.dat", time, pin, anode, current, names=["v(in)", "v(anode)", CURRENT])
    shown, voltage, milliamps = plot_pulse.first_pulse(path)
    assert shown[0] == pytest.approx(-5, abs=0.06)
    assert shown[-1] == pytest.approx(50, abs=0.06)
    assert voltage[0] == pytest.approx(3.3) and voltage.min() == pytest.approx(0.3)
    assert milliamps.max() == pytest.approx(1.4, rel=0.01)


def test_first_pulse_needs_the_anode(tmp_path):
    time = grid(400e-9)
    pin = square(time, [(212.5e-9, 250e-9)], VDDL)
    path = write_wave(tmp_path / "p.dat", time, pin, np.zeros_like(time), names=["v(in)", CURRENT])
    with pytest.raises(MeasureError, match="no column v\\(anode\\)"):
        plot_pulse.first_pulse(path)


def bod_samples(folder, corner, falls, rises):
    for index, (fall, rise) in enumerate(zip(falls, rises), start=1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"trip_fall_v = {fall}\ntrip_rise_v = {rise}\nhysteresis_mv = 60\n")


def test_bod_trips_in_sample_order(tmp_path):
    falls = [2.85 - 0.001 * index for index in range(12)]
    rises = [2.91 + 0.001 * index for index in range(12)]
    bod_samples(tmp_path, "tt", falls, rises)
    fall, rise = plot_bod.trips(tmp_path, "tt")
    assert list(fall) == pytest.approx(falls)
    assert list(rise) == pytest.approx(rises)


def test_bod_trips_refuse_a_missing_corner_or_figure(tmp_path):
    bod_samples(tmp_path, "tt", [2.85], [2.91])
    with pytest.raises(MeasureError, match="no sample run of ss_cold"):
        plot_bod.trips(tmp_path, "ss_cold")
    (tmp_path / "tt_sample_1" / "run.log").write_text("trip_fall_v = 2.85\n")
    with pytest.raises(MeasureError, match="trip_rise_v not printed"):
        plot_bod.trips(tmp_path, "tt")


def test_wake_plot_needs_every_trace(tmp_path):
    time = grid(100e-9)
    columns = [np.zeros_like(time)] * 4
    path = write_wave(tmp_path / "wake.dat", time, *columns, names=["v(pd)", "v(ready)", "v(in)", CURRENT])
    plot_wake.plot(path, tmp_path / "wake.png", "wake")
    assert (tmp_path / "wake.png").stat().st_size > 1000
    path = write_wave(tmp_path / "wake.dat", time, *columns[:3], names=["v(pd)", "v(ready)", "v(in)"])
    with pytest.raises(MeasureError, match="no column"):
        plot_wake.plot(path, tmp_path / "wake.png", "wake")


def ramp_run(folder, statuses, trips):
    items = [{"name": row, "status": status, "text": f"{row} text"} for row, status in zip(ramp_record.ROWS, statuses)]
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items, "seconds": 3395}}}))
    for corner, trip in trips.items():
        run = folder / "spec" / ramp_record.BENCH / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"trip_vdd_v = {trip}\nearly_decisions = 0\nearly_closures = 1\n"
                                      "early_currents = 0\nearly_events = 1\n")
    return folder


def test_ramp_record_lists_each_corner_in_order(tmp_path):
    folder = ramp_run(tmp_path / "run", ["pass", "pass"], {"ff_hot": 2.921, "tt": 2.935, "ss_cold": 2.948})
    text, passed = ramp_record.record(folder, "signoff run corners/records.toml")
    assert passed
    assert text.index("2.935 V") < text.index("2.948 V") < text.index("2.921 V")
    assert "``signoff run corners/records.toml``" in text
    assert "took 57 minutes" in text


def test_ramp_record_keeps_a_failed_corner(tmp_path):
    folder = ramp_run(tmp_path / "run", ["pass", "fail"], {"tt": 2.935, "ss_cold": 2.948})
    text, passed = ramp_record.record(folder, "signoff run corners/records.toml")
    assert not passed
    assert "no result" in text and "ramp_1ms_trip: fail" in text


def test_ramp_record_needs_the_report(tmp_path):
    folder = ramp_run(tmp_path / "run", ["pass", "pass"], {"tt": 2.935})
    (folder / "report.json").write_text("{")
    with pytest.raises(MeasureError, match="unreadable report"):
        ramp_record.record(folder, "signoff run corners/records.toml")
    (folder / "report.json").unlink()
    with pytest.raises(MeasureError, match="no report"):
        ramp_record.record(folder, "signoff run corners/records.toml")
