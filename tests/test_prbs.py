import numpy as np
import pytest

import prbs
from packets import prbs7
from signals import burst, grid, square

VDDL, VDD = 1.8, 3.3


def test_prbs7_sequence_from_all_ones():
    # six zeros shift in before s6 and s5 first differ
    assert prbs7(8) == [0, 0, 0, 0, 0, 0, 1, 0]
    assert len(set(tuple(prbs7(254)[i:i + 7]) for i in range(127))) == 127


def run(wave_file, swap=None, drop=None, bits=16, supply=10e-6):
    time = grid(2.0e-6)
    take, current = burst(time, prbs7(bits), 200e-9, VDDL, swap, drop)
    ready = square(time, [(100e-9, 1.99e-6)], VDDL)
    path = wave_file("prbs.dat", time, take, ready, current, np.full_like(time, supply))
    return dict(prbs.measure(path, VDD, VDDL))


def test_clean_burst_has_no_errors_and_known_energy(wave_file):
    figures = run(wave_file)
    assert figures["bit_errors"] == 0 and figures["bits_sent"] == 16
    assert figures["e_vdd_pj"] == pytest.approx(3.3 * 10e-6 * 100e-9 * 1e12, rel=1e-3)


@pytest.mark.parametrize("swap", [0, 5, 15])
def test_packet_in_wrong_half_is_an_error(wave_file, swap):
    assert run(wave_file, swap=swap)["bit_errors"] == 1


def test_missing_packet_and_missing_frames_are_errors(wave_file):
    assert run(wave_file, drop=3)["bit_errors"] == 1
    assert run(wave_file, bits=12)["bit_errors"] == 4


def test_no_take_fails(wave_file):
    time = grid(1e-6)
    path = wave_file("prbs.dat", time, *[np.zeros_like(time)] * 4)
    with pytest.raises(Exception, match="took no bit"):
        prbs.measure(path, VDD, VDDL)


def test_packet_before_the_first_frame_is_an_error(wave_file):
    time = grid(2.0e-6)
    take, current = burst(time, prbs7(16), 300e-9, VDDL)
    current = current + burst(time, [0], 100e-9, VDDL)[1]
    ready = square(time, [(100e-9, 1.99e-6)], VDDL)
    path = wave_file("prbs.dat", time, take, ready, current, np.zeros_like(time))
    assert dict(prbs.measure(path, VDD, VDDL))["bit_errors"] == 1


def test_a_take_pulse_cut_by_ready_takes_no_bit():
    from packets import frames
    time = grid(400e-9)
    take = square(time, [(87.5e-9, 100e-9), (187.5e-9, 190e-9), (287.5e-9, 300e-9)], VDDL)
    assert frames(time, take, VDDL) == pytest.approx([100.05e-9, 300.05e-9], abs=0.1e-9)
