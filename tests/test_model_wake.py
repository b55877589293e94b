import pytest

import model_bench
import model_params
from test_model_params import PARAMETERS
from waveform import MeasureError

SOURCES = ["model/goose_tx_model.sv", "tb/goose_tx_model_wake.sv"]


def ready_delays(tmp_path, parameters):
    params = tmp_path / "params.txt"
    model_params.write(params, parameters)
    text = model_bench.simulate(tmp_path, "wake", SOURCES, [f"+goose_params={params}"])
    return [float(line.split()[1]) for line in text.splitlines() if line.startswith("ready_after_ns")]


@pytest.mark.parametrize("wake", [0.5e-6, 1.2e-6])
def test_ready_follows_a_release_on_the_step_of_a_vdd_change_after_the_wake_time(tmp_path, wake):
    # a release, a 25 ns power-down released on a vdd change, then a plain release; each waits
    # the whole wake time from its own fall of pd, never the rising response (70 ns) alone
    delays = ready_delays(tmp_path, PARAMETERS | {"wake": wake})
    assert delays == pytest.approx([wake * 1e9] * 3, abs=1e-3)


def test_a_short_wake_waits_for_the_reference_sense_set_by_the_same_release(tmp_path):
    delays = ready_delays(tmp_path, PARAMETERS | {"wake": 20e-9})
    assert delays == pytest.approx([93.0] * 3, abs=1e-3)


def test_a_missing_wake_parameter_fails(tmp_path):
    parameters = dict(PARAMETERS)
    del parameters["wake"]
    with pytest.raises(MeasureError):
        ready_delays(tmp_path, parameters)
