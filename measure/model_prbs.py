"""A whole PRBS7 period on the real-number model, with the corner's parameters."""

import sys

import model_bench
from packets import prbs7
from waveform import MeasureError, environment, report, run_dir

PERIOD = 127


def measure():
    folder = run_dir()
    vdd, vddl, vbias = environment("SIGNOFF_VDD"), environment("SIGNOFF_VDDL"), environment("SIGNOFF_VBIAS")
    params, values = model_bench.corner_parameters(folder)
    bits = prbs7(PERIOD)
    (folder / "model_run").mkdir(exist_ok=True)
    records = model_bench.run_model(folder / "model_run", params, bits, vdd, vddl, vbias)
    charges = [last for _, _, last in records]
    return [("bits", len(bits)), ("bit_errors", model_bench.bit_errors(records, bits)),
            ("charge_min_pc", min(charges) * 1e12), ("charge_max_pc", max(charges) * 1e12),
            *model_bench.parameter_figures(values)]


if __name__ == "__main__":
    try:
        report(measure())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
