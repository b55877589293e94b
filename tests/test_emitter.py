import re
import shutil
import subprocess

import pytest

from conftest import ROOT

TEMPERATURES = ("m40", "25", "125")


@pytest.fixture(scope="module")
def iv():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", "amled_iv.spice"], cwd=ROOT / "bench", capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"(?m)^(i\w+) = (\S+)$", done.stdout))
    assert len(found) == 18, done.stdout
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_breakdown_slope_and_knee(iv, temp):
    assert iv[f"i_{temp}_6p5"] == pytest.approx(0.5 / 1450, rel=0.01)
    assert iv[f"i_{temp}_7p0"] == pytest.approx(1.0 / 1450, rel=0.01)
    assert iv[f"i_{temp}_5p9"] < 1e-9
    # a knee of 5 mV or less leaves the 6.1 V point within 5 mV of the straight line
    assert iv[f"i_{temp}_6p1"] == pytest.approx(0.1 / 1450, abs=0.005 / 1450)


def test_breakdown_is_flat_in_temperature(iv):
    for volts in ("6p0", "6p1", "6p5", "7p0"):
        values = [iv[f"i_{temp}_{volts}"] for temp in TEMPERATURES]
        assert max(values) - min(values) <= 0.001 * max(values)


def test_forward_junction_conducts_more_when_hot(iv):
    assert iv["ifwd_25_0p7"] > 1e-6
    assert iv["ifwd_m40_0p7"] < iv["ifwd_25_0p7"] < iv["ifwd_125_0p7"]
