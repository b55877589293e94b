"""The real-number model against the transistors on the pulse bench's bits, with the corner's parameters."""

import subprocess
import sys
from pathlib import Path

import model_params
import pulse
from packets import PACKET_CHARGE
from waveform import MeasureError, environment, report, run_dir

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ["model/goose_tx_model.sv", "tb/goose_tx_model_bits.sv"]
VREF_RETURN_SOURCES = ["model/goose_tx_model.sv", "tb/goose_tx_model_vref_return.sv"]
VREF_RETURN_FIGURES = ("ready_high_ns", "packets", "ready_back_us")
PULSE_BITS = [0, 1, 0, 1, 1]
VREF = model_params.VREF


def corner_parameters(folder):
    """Runs model_params.py for this corner into folder and returns the file and its values."""
    path = folder / "goose_tx_model.params"
    done = subprocess.run([sys.executable, str(ROOT / "measure/model_params.py"), str(path)], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "model_params.log").write_text(done.stdout)
    if done.returncode != 0:
        raise MeasureError(f"model_params.py failed: {done.stdout.strip()[-300:]}")
    return path, read_parameters(path)


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            found[words[0]] = float(words[1])
            if len(words) != 2:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: not a name and a number: {line!r}") from None
    return found


def simulate(folder, name, sources, arguments):
    """Compiles sources with Icarus, runs them with the plusargs given, and returns what they printed."""
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in sources)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stdout.strip()[-300:]}")
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise MeasureError(f"the model run failed: {done.stdout.strip()[-300:]}")
    return done.stdout


def run_model(folder, params, bits, vdd, vddl, vbias):
    """Compiles and runs the model on bits, and returns one (first half, second half, charge_last) a bit."""
    bits_file = folder / "bits.txt"
    bits_file.write_text("".join(f"{bit}\n" for bit in bits))
    text = simulate(folder, "model", MODEL_SOURCES, [f"+goose_params={params}", f"+bits={bits_file}",
                                                      f"+vdd={vdd}", f"+vddl={vddl}", f"+vbias={vbias}", f"+vref={VREF}"])
    return model_bits(text, bits)


def run_vref_return(folder, params, vdd, vddl, vbias):
    """The model on the vref_return bench's case: ready time and packets at vdd 2.7 V, and the wait for
    ready once vdd is back."""
    text = simulate(folder, "vref_return", VREF_RETURN_SOURCES,
                    [f"+goose_params={params}", f"+vdd={vdd}", f"+vddl={vddl}", f"+vbias={vbias}"])
    return named_figures(text, VREF_RETURN_FIGURES)


def named_figures(text, names):
    """The "name value" lines of a model run, each name exactly once."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0] in names:
            if words[0] in found:
                raise MeasureError(f"the model printed {words[0]} twice")
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise MeasureError(f"unreadable model line: {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the model printed no {', '.join(missing)}")
    return [(name, found[name]) for name in names]


def model_bits(text, bits):
    """The bit lines of a model run, checked against the bits that were sent."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] != "bit":
            continue
        try:
            index, bit = int(words[1]), int(words[2])
            charges = tuple(float(word) for word in words[3:6])
            if len(words) != 6:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"unreadable model line: {line!r}") from None
        if index != len(found) or index >= len(bits) or bit != bits[index]:
            raise MeasureError(f"model line out of order: {line!r}")
        found.append(charges)
    if len(found) != len(bits):
        raise MeasureError(f"the model reported {len(found)} of {len(bits)} bits")
    return found


def bit_errors(records, bits):
    """Frames without exactly one packet, in the half of their bit."""
    errors = 0
    for (first, second, _), bit in zip(records, bits, strict=True):
        wanted, other = (second, first) if bit else (first, second)
        errors += not (wanted >= PACKET_CHARGE and other < PACKET_CHARGE)
    return errors


def worst_error(model, transistors):
    """Largest |model - transistors| / transistors over pulses paired in order, in percent."""
    if len(model) != len(transistors) or not model:
        raise MeasureError(f"{len(model)} model pulses against {len(transistors)} on the transistors")
    if min(transistors) <= 0:
        raise MeasureError("a transistor pulse carries no charge")
    return max(abs(m - t) / t for m, t in zip(model, transistors)) * 100


def transistor_charges(folder, vddl):
    runner = model_params.Runner(folder, model_params.environment_path("SIGNOFF_HEADER"),
                                 model_params.environment_path("SIGNOFF_NETLIST"))
    runner.run("pulse", "goose model pulse bench on the transistors", model_params.project_deck("bench/pulse.spice"))
    return [value * 1e-12 for name, value in pulse.measure(folder / "pulse.dat", vddl) if name == "charge_pc"]


def parameter_figures(values):
    return [("cq_pf", values["cq"] * 1e12), ("cp_ff", values["cp"] * 1e15), ("cp_driver_ff", values["cp_driver"] * 1e15),
            ("r_tg_ohm", values["r_tg"]), ("tau_ns", tau(values) * 1e9), ("vbr_v", values["vbr"]),
            ("r_emitter_ohm", values["r_emitter"]), ("c_junction_ff", values["c_junction"] * 1e15),
            ("trip_fall_v", values["trip_fall"]), ("trip_rise_v", values["trip_rise"]),
            ("hysteresis_mv", (values["trip_rise"] - values["trip_fall"]) * 1e3), ("wake_us", values["wake"] * 1e6),
            ("response_fall_ns", values["response_fall"] * 1e9), ("response_rise_ns", values["response_rise"] * 1e9),
            ("vddl_fall_v", values["vddl_fall"]), ("vddl_rise_v", values["vddl_rise"]),
            ("vref_fall_v", values["vref_fall"]), ("vref_rise_v", values["vref_rise"]),
            ("vref_tau_ns", values["vref_tau"] * 1e9), ("vref_response_ns", values["vref_response"] * 1e9)]


def tau(values):
    """The model's time constant, as the model computes it."""
    return (values["r_emitter"] + values["r_tg"]) * values["cq"] + values["r_emitter"] * values["cp"]


def measure():
    folder = run_dir()
    vdd, vddl, vbias = environment("SIGNOFF_VDD"), environment("SIGNOFF_VDDL"), environment("SIGNOFF_VBIAS")
    params, values = corner_parameters(folder)
    (folder / "model_run").mkdir(exist_ok=True)
    records = run_model(folder / "model_run", params, PULSE_BITS, vdd, vddl, vbias)
    model = [charge for _, _, charge in records]
    transistors = transistor_charges(folder / "transistors", vddl)
    figures = [("charge_pc", charge * 1e12) for charge in model]
    figures += [("transistor_charge_pc", charge * 1e12) for charge in transistors]
    figures += [("charge_error_pct", worst_error(model, transistors)), ("bit_errors", bit_errors(records, PULSE_BITS))]
    figures += [(f"vref_return_{name}", value) for name, value in run_vref_return(folder / "model_run", params, vdd, vddl, vbias)]
    return figures + parameter_figures(values)


if __name__ == "__main__":
    try:
        report(measure())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
