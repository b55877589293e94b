import numpy as np
import pytest

from waveform import MeasureError, crossings, integrate, pulses, read


def test_crossings_rise_and_fall_are_not_swapped():
    time = np.linspace(0, 4, 401)
    value = np.interp(time, [0, 1, 1.1, 3, 3.1, 4], [0, 0, 1, 1, 0, 0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([1.05])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([3.05])


def test_integrate_rectangle_with_partial_ends():
    time = np.linspace(0, 10e-9, 1001)
    value = np.full_like(time, 1e-3)
    assert integrate(time, value, 2.5e-9, 6.2e-9) == pytest.approx(3.7e-12, rel=1e-6)


def test_pulses_open_at_both_ends():
    time = np.linspace(0, 10, 11)
    value = np.array([1, 1, 0, 0, 1, 1, 0, 0, 0, 1, 1.0])
    found = pulses(time, value, 0.5)
    assert len(found) == 3
    assert found[0][0] == 0 and found[-1][1] == 10


def test_read_names_columns_in_order(wave_file):
    time = np.linspace(0, 1e-9, 5)
    path = wave_file("two.dat", time, np.full(5, 1.0), np.full(5, 2.0))
    wave = read(path, ["in", "avalanche"])
    assert wave["in"][0] == 1.0 and wave["avalanche"][0] == 2.0


@pytest.mark.parametrize("case", ["missing_column.dat", "garbled_number.dat", "empty.dat", "backwards_time.dat"])
def test_read_refuses_bad_files(cases, case):
    with pytest.raises(MeasureError):
        read(cases / case, ["in", "avalanche"])


def test_read_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read(tmp_path / "absent.dat", ["in", "avalanche"])
