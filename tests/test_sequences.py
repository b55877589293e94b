import numpy as np
import pytest

import collapse
import vbias_late
import vddl_loss
from packets import prbs7
from signals import burst, grid, packet, square
from waveform import MeasureError

VDDL = 1.8


def ramp(time, points):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def bump(time, centre, height, width=20e-9):
    return height * np.clip(1 - np.abs(time - centre) / width, 0, None)


def late_wave(time, forward_peaks=((0.8e-6, 0.3e-6), (1.5e-6, 2e-6)), ready_at=0.5e-6, vbias_at=1.0e-6, swap=None, extra=None):
    vbias = ramp(time, [(0, 0), (vbias_at, 0), (vbias_at + 2e-6, 8.0), (1, 8.0)])
    ready = square(time, [(ready_at, 1)], VDDL)
    take, current = burst(time, prbs7(4), 3.125e-6, VDDL, swap=swap)
    if extra is not None:
        current = current + packet(time, extra, 1.4e-3, 2.7e-9, extra + 30e-9)
    # forward current before ready and after VBIAS has settled is not judged
    forward = bump(time, 0.3e-6, 5e-6) + bump(time, 3.3e-6, 5e-6)
    for centre, height in forward_peaks:
        forward = forward + bump(time, centre, height)
    return vbias, ready, take, current, forward


def test_vbias_late_known_answer(wave_file):
    time = grid(3.6e-6)
    figures = dict(vbias_late.measure(wave_file("late.dat", time, *late_wave(time)), VDDL))
    assert figures["i_forward_ua"] == pytest.approx(2.0, rel=0.01)
    assert figures["ready_us"] == pytest.approx(0.50005, abs=1e-4)
    assert figures["bits_sent"] == 4 and figures["errors"] == 0


@pytest.mark.parametrize("peaks", [((0.8e-6, 0.3e-6), (1.5e-6, 2e-6)), ((0.8e-6, 2e-6), (1.5e-6, 0.3e-6))])
def test_vbias_late_takes_the_worst_forward_current_in_either_order(wave_file, peaks):
    time = grid(3.6e-6)
    figures = dict(vbias_late.measure(wave_file("late.dat", time, *late_wave(time, forward_peaks=peaks)), VDDL))
    assert figures["i_forward_ua"] == pytest.approx(2.0, rel=0.01)


def test_vbias_late_wrong_half_and_stray_packet(wave_file):
    time = grid(3.6e-6)
    assert dict(vbias_late.measure(wave_file("a.dat", time, *late_wave(time, swap=2)), VDDL))["errors"] == 1
    assert dict(vbias_late.measure(wave_file("b.dat", time, *late_wave(time, extra=2.0e-6)), VDDL))["errors"] == 1


def test_vbias_late_refuses_vbias_before_ready_and_no_ready(wave_file):
    time = grid(3.6e-6)
    with pytest.raises(MeasureError, match="before ready"):
        vbias_late.measure(wave_file("a.dat", time, *late_wave(time, ready_at=1.2e-6)), VDDL)
    vbias, _, take, current, forward = late_wave(time)
    with pytest.raises(MeasureError, match="never rises"):
        vbias_late.measure(wave_file("b.dat", time, vbias, np.zeros_like(time), take, current, forward), VDDL)


def test_vbias_late_refuses_a_run_without_a_burst(wave_file):
    time = grid(3.6e-6)
    vbias, ready, _, _, forward = late_wave(time)
    empty = np.zeros_like(time)
    with pytest.raises(MeasureError, match="took no bit"):
        vbias_late.measure(wave_file("a.dat", time, vbias, ready, empty, empty, forward), VDDL)


def loss_wave(time, ready_back=1.5e-6, stray=None, drop=None, cut_swap=False):
    vddl = ramp(time, [(0, VDDL), (0.62e-6, VDDL), (0.67e-6, 0), (1.0e-6, 0), (1.8e-6, VDDL), (1, VDDL)])
    ready = square(time, [(0.1e-6, 0.64e-6)] + ([(ready_back, 1)] if ready_back else []), VDDL)
    take1, current1 = burst(time, prbs7(5), 0.2e-6, VDDL, swap=4 if cut_swap else None)
    take2, current2 = burst(time, prbs7(13)[5:], 1.525e-6, VDDL, drop=drop)
    current = current1 + current2
    if stray is not None:
        current = current + packet(time, stray, 1.4e-3, 2.7e-9, stray + 30e-9)
    return vddl, ready, take1 + take2, current


def test_vddl_loss_known_answer(wave_file):
    time = grid(2.4e-6)
    figures = dict(vddl_loss.measure(wave_file("loss.dat", time, *loss_wave(time)), VDDL))
    loss = 0.62e-6 + 0.05e-6 * 0.05
    assert figures["ready_back_us"] == pytest.approx((1.50005e-6 - loss) * 1e6, abs=1e-3)
    assert figures["vddl_at_ready_v"] == pytest.approx(VDDL * 0.5 / 0.8, abs=0.01)
    assert figures["bits_after"] == 8 and figures["errors"] == 0


def test_vddl_loss_counts_uncommanded_lost_and_wrong_bits(wave_file):
    time = grid(2.4e-6)
    figures = dict(vddl_loss.measure(wave_file("a.dat", time, *loss_wave(time, stray=1.2e-6)), VDDL))
    assert figures["uncommanded"] == 1 and figures["errors"] == 1
    assert dict(vddl_loss.measure(wave_file("b.dat", time, *loss_wave(time, drop=6)), VDDL))["errors"] == 1
    assert dict(vddl_loss.measure(wave_file("c.dat", time, *loss_wave(time, cut_swap=True)), VDDL))["errors"] == 1


def test_vddl_loss_refuses_a_run_that_never_recovers_or_never_loses(wave_file):
    time = grid(2.4e-6)
    with pytest.raises(MeasureError, match="ready does not return"):
        vddl_loss.measure(wave_file("a.dat", time, *loss_wave(time, ready_back=None)), VDDL)
    _, ready, take, current = loss_wave(time)
    with pytest.raises(MeasureError, match="never lost"):
        vddl_loss.measure(wave_file("b.dat", time, np.full_like(time, VDDL), ready, take, current), VDDL)


def slow_loss_wave(time, frames=10, ready_fall=1.0e-6, bottom=0.0):
    # vddl falls from 0.62 us to the bottom over 2 us and returns from 2.8 to 3.6 us; ready follows vddl
    vddl = ramp(time, [(0, VDDL), (0.62e-6, VDDL), (2.62e-6, bottom), (2.8e-6, bottom), (3.6e-6, VDDL), (1, VDDL)])
    ready = np.minimum(square(time, [(0.1e-6, ready_fall), (3.4e-6, 1)], VDDL), vddl)
    take1, current1 = burst(time, prbs7(frames), 0.2e-6, VDDL)
    take2, current2 = burst(time, prbs7(frames + 8)[frames:], 3.425e-6, VDDL)
    return vddl, ready, take1 + take2, current1 + current2


def test_vddl_loss_slow_fall_known_answer(wave_file):
    time = grid(4.4e-6)
    figures = dict(vddl_loss.measure(wave_file("slow.dat", time, *slow_loss_wave(time)), VDDL))
    # ready drops under half of vddl as its own window ends at 1.0 us, where vddl is 1.458 V
    assert figures["vddl_at_fall_v"] == pytest.approx(VDDL * (1 - 0.38 / 2), abs=0.01)
    assert figures["late_packets"] == 0 and figures["errors"] == 0


def test_vddl_loss_packets_two_bits_after_the_fall_are_late(wave_file):
    time = grid(4.4e-6)
    # the eleventh frame starts at 1.2 us, exactly two bits after ready falls
    figures = dict(vddl_loss.measure(wave_file("late.dat", time, *slow_loss_wave(time, frames=11)), VDDL))
    assert figures["late_packets"] == 1 and figures["errors"] == 1
    # with ready falling half a bit later the same packet is in time
    figures = dict(vddl_loss.measure(wave_file("in_time.dat", time, *slow_loss_wave(time, frames=11, ready_fall=1.05e-6)),
                                     VDDL))
    assert figures["late_packets"] == 0 and figures["errors"] == 0


def test_vddl_loss_refuses_a_ready_that_never_falls(wave_file):
    time = grid(4.4e-6)
    vddl, _, take, current = slow_loss_wave(time, bottom=0.05)
    # ready follows vddl down and back up, so it never drops under half of vddl
    ready = np.minimum(square(time, [(0.1e-6, 1)], VDDL), vddl)
    with pytest.raises(MeasureError, match="does not fall"):
        vddl_loss.measure(wave_file("a.dat", time, vddl, ready, take, current), VDDL)


def collapse_wave(time, ready_fall=1.2e-6, ok_fall=1.2e-6, ready_back=4.0e-6, vbias_fall=1.06e-6, late=None, swap=None,
                  first=0.4e-6, count=7):
    vdd = ramp(time, [(0, 3.3), (1.1e-6, 3.3), (1.3e-6, 1.0), (3.3e-6, 1.0), (3.5e-6, 3.3), (1, 3.3)])
    vbias = ramp(time, [(0, 8.0), (vbias_fall, 8.0), (vbias_fall + 0.04e-6, 0), (4.6e-6, 0), (4.8e-6, 8.0), (1, 8.0)])
    ready = square(time, [(0.3e-6, ready_fall)] + ([(ready_back, 1)] if ready_back else []), VDDL)
    ok = vdd * square(time, [(0.3e-6, ok_fall)] + ([(ready_back, 1)] if ready_back else []), 1.0)
    take1, current1 = burst(time, prbs7(count), first, VDDL)
    take2, current2 = burst(time, prbs7(count + 3)[count:], 4.825e-6, VDDL, swap=swap)
    current = current1 + current2
    if late is not None:
        current = current + packet(time, late, 1.4e-3, 2.7e-9, late + 30e-9)
    return vdd, vbias, ready, ok, take1 + take2, current


def run_collapse(wave_file, **changes):
    time = grid(5.15e-6)
    return dict(collapse.measure(wave_file("c.dat", time, *collapse_wave(time, **changes)), VDDL))


def test_collapse_known_answer(wave_file):
    figures = run_collapse(wave_file)
    trip = 1.1e-6 + 0.2e-6 * 0.35 / 2.3
    back = 3.3e-6 + 0.2e-6 * 1.8 / 2.3
    assert figures["ready_fall_ns"] == pytest.approx((1.20005e-6 - trip) * 1e9, abs=0.1)
    assert figures["ready_back_us"] == pytest.approx((4.00005e-6 - back) * 1e6, abs=1e-3)
    assert figures["errors"] == 0


def test_collapse_frame_cut_by_the_vbias_removal_is_not_judged(wave_file):
    # the eighth frame, a 0, starts at 0.98 us and fires before VBIAS leaves 8.0 V at 1.06 us
    assert run_collapse(wave_file, first=0.28e-6, count=8)["errors"] == 0


def test_collapse_late_fall_of_ready_or_ok(wave_file):
    assert run_collapse(wave_file, ready_fall=1.4e-6)["errors"] == 1
    assert run_collapse(wave_file, ok_fall=1.4e-6)["errors"] == 1
    assert run_collapse(wave_file, ready_fall=1.4e-6, ok_fall=1.4e-6)["errors"] == 2
    # a fall just inside two bits of the trip is in time
    assert run_collapse(wave_file, ready_fall=1.32e-6, ok_fall=1.32e-6)["errors"] == 0


def test_collapse_ready_back_below_the_trip_floor(wave_file):
    # ok and ready both come back with vdd still under 2.80 V
    assert run_collapse(wave_file, ready_back=3.4e-6)["late_levels"] == 2


def test_collapse_late_packet_and_wrong_bit_after_recovery(wave_file):
    assert run_collapse(wave_file, late=2.0e-6)["late_packets"] == 1
    assert run_collapse(wave_file, swap=1)["errors"] == 1


def test_collapse_refuses_broken_sequencing_and_no_recovery(wave_file):
    with pytest.raises(MeasureError, match="still applied"):
        run_collapse(wave_file, vbias_fall=1.2e-6)
    with pytest.raises(MeasureError, match="before ready"):
        run_collapse(wave_file, ready_back=4.7e-6)
    with pytest.raises(MeasureError, match="ready does not return"):
        run_collapse(wave_file, ready_back=None)


@pytest.mark.parametrize("module", [vbias_late, vddl_loss, collapse])
@pytest.mark.parametrize("case", ["missing_column.dat", "garbled_number.dat", "empty.dat"])
def test_sequences_refuse_bad_files(cases, module, case):
    with pytest.raises(MeasureError):
        module.measure(cases / case, VDDL)


@pytest.mark.parametrize("module", [vbias_late, vddl_loss, collapse])
def test_sequences_refuse_a_missing_file(tmp_path, module):
    with pytest.raises(MeasureError, match="no such"):
        module.measure(tmp_path / "absent.dat", VDDL)
