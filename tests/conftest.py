import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
CASES = Path(__file__).resolve().parent / "cases"


def write_wave(path, time, *columns, names=None):
    names = names or [f"v{index}" for index in range(len(columns))]
    table = np.column_stack([time, *columns])
    lines = [" ".join(["time", *names])] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def wave_file(tmp_path):
    def make(name, time, *columns):
        return write_wave(tmp_path / name, time, *columns)
    return make


@pytest.fixture
def cases():
    return CASES
