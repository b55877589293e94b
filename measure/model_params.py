"""Parameters of the real-number model from block runs at the corner that signoff gives.

python3 measure/model_params.py FILE writes one "name value" pair a line, in SI units.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import vref_loss
from waveform import MeasureError, crossings, environment, integrate, read, run_dir

ROOT = Path(__file__).resolve().parents[1]
CELL_FILES = re.compile(r"(?i)^\s*\.include\s+\S*goose_(level_shifter|driver|bias|bod|ctrl)\.spice\s*$")
SPICE_ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                          r"unable to open|undefined parameter|too (few|many) parameters")

# emitter bias points: well above the knee for the line fit, and below breakdown for the junction
EMITTER_SWEEP = (6.5, 8.5, 0.25)
EMITTER_REVERSE = 5.0
EMITTER_FREQUENCY = 10e6

VREF = 1.2
VDDL_FLOOR = 0.4

# reference sense: vref down to well under its levels and back, slowly because the sense moves
# slowly near its level and lags a ramp of 0.02 V/us by about 10 mV
REFERENCE_FLOOR = 0.5
REFERENCE_RATE = 0.02 / 1e-6

# reference return: a 100 ns edge from 0 V well after pd is released, and time for the filter to settle
REFERENCE_STEP_AT = 1e-6
REFERENCE_EDGE = 100e-9
REFERENCE_STOP = 4e-6

# brown-out ramps: a coarse pass finds each trip, then 0.25 mV/us across +-40 mV of it, because the
# latch slows near its flip and a faster ramp moves the trips outward
COARSE_RATE = 10e-3 / 1e-6
COARSE_FLOOR = 2.0
FINE_RATE = 0.25e-3 / 1e-6
FINE_SPAN = 40e-3
SLEW_RATE = 20e-3 / 1e-6
SETTLE = 5e-6

# comparator response: 20 mV beyond each trip in 10 ns, from 3 us of hold 20 mV short of it
OVERDRIVE = 20e-3
STEP_EDGE = 10e-9
STEP_HOLD = 3e-6
APPROACH_RATE = 0.1 / 1e-6


# extraction from waveforms

def line_fit(voltage, current):
    """(intercept voltage, slope resistance) of a current that rises linearly with voltage."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if len(voltage) < 3 or len(voltage) != len(current):
        raise MeasureError("too few points for a line")
    slope, offset = np.polyfit(voltage, current, 1)
    if not slope > 0:
        raise MeasureError(f"current does not rise with voltage (slope {slope:g} A/V)")
    residual = current - (slope * voltage + offset)
    if np.max(np.abs(residual)) > 1e-3 * np.max(np.abs(current)):
        raise MeasureError("current is not linear in voltage")
    return -offset / slope, 1 / slope


def step_charge(time, current, start, stop):
    """Charge taken between start and stop, less the settled current that flows at stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"step window {start:g} to {stop:g} s lies outside the run")
    tail = (time >= stop - 0.1 * (stop - start)) & (time <= stop)
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few points to find the settled current")
    settled = float(np.mean(current[tail]))
    return integrate(time, current, start, stop) - settled * (stop - start), settled


def decay_time(time, current, start, high=0.5, low=0.02):
    """Time constant of the exponential tail after the peak that follows start, fitted between high and low of the peak."""
    after = time >= start
    if not np.any(after):
        raise MeasureError("no samples after the step")
    time, current = time[after], current[after]
    peak = int(np.argmax(current))
    if current[peak] <= 0:
        raise MeasureError("no current after the step")
    tail_time, tail = time[peak:], current[peak:] / current[peak]
    below = np.nonzero(tail < low)[0]
    if len(below) == 0:
        raise MeasureError("the current never decays below its fit window")
    span = slice(0, below[0])
    fit = (tail[span] <= high) & (tail[span] >= low)
    if np.count_nonzero(fit) < 5:
        raise MeasureError("too few samples in the decay")
    slope = np.polyfit(tail_time[span][fit], np.log(tail[span][fit]), 1)[0]
    if not slope < 0:
        raise MeasureError("the current does not decay")
    return -1 / slope


def trips(time, supply, output):
    """(falling trip, rising trip): the supply where the output first falls through half the supply,
    and where it last rises through it. Each edge must come while the supply moves its own way."""
    half = supply / 2
    falls = crossings(time, output - half, 0, "fall")
    rises = crossings(time, output - half, 0, "rise")
    if len(falls) == 0:
        raise MeasureError("the output never falls")
    if len(rises) == 0 or rises[-1] < falls[0]:
        raise MeasureError("the output never rises after it falls")
    slope = np.gradient(supply, time)
    if np.interp(falls[0], time, slope) >= 0:
        raise MeasureError("the output falls while the supply rises")
    if np.interp(rises[-1], time, slope) <= 0:
        raise MeasureError("the output rises while the supply falls")
    return float(np.interp(falls[0], time, supply)), float(np.interp(rises[-1], time, supply))


def lag_time(time, source, output, start=0.05, settled=0.01):
    """Mean delay of output behind a step or ramp of source, from the areas that each leaves behind its
    final value. For a first-order filter this is its time constant, whatever the edge. The output must
    start within start of the swing from the source, and settle within settled by the end of the run."""
    swing = source[-1] - source[0]
    if abs(swing) < 1e-3:
        raise MeasureError("the source makes no step")
    if abs(output[0] - source[0]) > start * abs(swing) or abs(output[-1] - source[-1]) > settled * abs(swing):
        raise MeasureError("the output does not start and end with the source")
    behind = integrate(time, (source[-1] - output) / swing, time[0], time[-1])
    ahead = integrate(time, (source[-1] - source) / swing, time[0], time[-1])
    lag = behind - ahead
    if not lag > 0:
        raise MeasureError(f"the output leads the source by {-lag:g} s")
    return lag


def delay(time, cause, effect, level_cause, level_effect, cause_edge, effect_edge):
    """Time from the first cause edge to the first effect edge after it."""
    first = crossings(time, cause, level_cause, cause_edge)
    if len(first) == 0:
        raise MeasureError(f"the cause never makes its {cause_edge}")
    later = [edge for edge in crossings(time, effect, level_effect, effect_edge) if edge > first[0]]
    if not later:
        raise MeasureError(f"the effect never makes its {effect_edge} after the cause")
    return later[0] - first[0]


def responses(time, supply, output, fall, rise):
    """(falling, rising) response: from the supply passing each trip to the output crossing half the
    supply the same way. The rising step is looked for only after the output has fallen."""
    cause = crossings(time, supply, fall, "fall")
    if len(cause) == 0:
        raise MeasureError("the supply never falls through the falling trip")
    falling = delay(time, supply, output - supply / 2, fall, 0.0, "fall", "fall")
    after = time > cause[0] + falling
    rising = delay(time[after], supply[after], output[after] - supply[after] / 2, rise, 0.0, "rise", "rise")
    return falling, rising


# ngspice runs

def project_deck(path):
    """A deck or subcircuit file of the project without its title, its includes of the blocks
    (the signoff netlist defines them) and .end; other includes become absolute paths."""
    path = ROOT / path
    lines = path.read_text().split("\n")
    if lines and not lines[0].startswith("."):
        lines = lines[1:]
    kept = []
    for line in lines:
        if CELL_FILES.match(line) or line.strip().lower() == ".end":
            continue
        include = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if include:
            line = f'.include "{(path.parent / include[1]).resolve()}"'
        kept.append(line)
    return "\n".join(kept)


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for name, path in (("header", self.header), ("netlist", self.netlist)):
            if not path.is_file():
                raise MeasureError(f"the {name} {path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, title, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n{body}\n.end\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        found = SPICE_ERRORS.search(text)
        if done.returncode != 0 or found:
            reason = found[0].strip() if found else f"exit {done.returncode}"
            raise MeasureError(f"{name} run failed ({reason}), see {log}")
        return text


def emitter(runner):
    """Breakdown voltage and resistance from a reverse sweep, junction capacitance from an ac run."""
    start, stop, step = EMITTER_SWEEP
    runner.run("emitter", "goose model emitter", f"""
{project_deck("bench/amled.spice")}
vreverse cathode 0 dc {EMITTER_REVERSE} ac 1
xled 0 cathode amled
.control
set wr_singlescale
set wr_vecnames
dc vreverse {start} {stop} {step}
wrdata emitter_dc.dat i(v.xled.vaval)
ac lin 1 {EMITTER_FREQUENCY:g} {EMITTER_FREQUENCY:g}
let junction = -imag(i(vreverse)) / (2 * pi * frequency)
wrdata emitter_ac.dat junction
.endc""")
    sweep = read(runner.folder / "emitter_dc.dat", ["avalanche"])
    vbr, resistance = line_fit(sweep["time"], sweep["avalanche"])
    junction = read_single(runner.folder / "emitter_ac.dat")
    if not 0 < junction < 1e-9:
        raise MeasureError(f"junction capacitance {junction:g} F is not a capacitance")
    return {"vbr": vbr, "r_emitter": resistance, "c_junction": junction}


def read_single(path):
    """The one value of a one-point wrdata file; an ac vector comes with an imaginary part that must be zero."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    try:
        values = [float(word) for word in rows[1]] if len(rows) == 2 else []
    except ValueError:
        values = []
    if len(values) not in (2, 3) or not np.all(np.isfinite(values)) or len(values) == 3 and values[2] != 0:
        raise MeasureError(f"{path}: expected a header and one row of one real value")
    return values[1]


def switch(runner, vdd, stop_voltage, resistance):
    """Anode capacitance from a step of the held anode, and the switch side with its switch from the
    charge and decay that a closing switch draws from the stop voltage through the emitter's resistance.

    Both are charges between the states that a pulse starts and ends in, so junction nonlinearity and
    the charge that the gate edges inject are counted as the circuit counts them."""
    runner.run("switch", "goose model switch and anode", f"""
.param vend={stop_voltage:.6g} rtest={resistance:.6g}
vvdd vdd vss {{vdd}}
vvss vss 0 0
vlow low vss 0
vhigh high vss {{vdd}}

* held between pulses: switch open, reset pmos off, anode stepped from vdd to the stop voltage
rfire_held low fire_held 1k
rhold_held high hold_held 1k
rok_held high ok_held 1k
vstep step_source vss pwl(0 {{vdd}} 20n {{vdd}} 20.1n {{vend}})
rstep step_source anode_held 1k
xheld fire_held hold_held ok_held anode_held vdd vss goose_driver

* switch closing onto an anode fed from the stop voltage through the emitter resistance
vfire fire_source vss pwl(0 0 20n 0 20.2n {{vdd}})
rfire fire_source fire_closing 1k
rhold_closing high hold_closing 1k
rok_closing high ok_closing 1k
vstop stop_source vss {{vend}}
rstop stop_source anode_closing {{rtest}}
xclosing fire_closing hold_closing ok_closing anode_closing vdd vss goose_driver

.save v(step_source) v(anode_held) v(anode_closing)
.control
set wr_singlescale
set wr_vecnames
tran 10p 120n 0 20p
wrdata switch.dat v(step_source) v(anode_held) v(anode_closing)
.endc""")
    wave = read(runner.folder / "switch.dat", ["step_source", "anode_held", "anode_closing"])
    time = wave["time"]
    held = (wave["step_source"] - wave["anode_held"]) / 1e3
    closing = (stop_voltage - wave["anode_closing"]) / resistance
    moved, _ = step_charge(time, held, 19e-9, 60e-9)
    cp = -moved / (vdd - stop_voltage)
    taken, _ = step_charge(time, closing, 19e-9, 110e-9)
    cq = taken / stop_voltage
    tau = decay_time(time, closing, 20e-9)
    if not (0 < cp < cq):
        raise MeasureError(f"anode {cp:g} F and switch side {cq:g} F make no driver")
    r_tg = (tau - resistance * (cq + cp)) / cq
    if not r_tg > 0:
        raise MeasureError(f"switch resistance {r_tg:g} ohm from a decay of {tau:g} s")
    return {"cq": cq, "cp_driver": cp, "r_tg": r_tg, "tau_switch": tau}


BOD_BLOCKS = """
vvddl vddl 0 {vddl}
vpd pd_source 0 0
rpd pd_source pd 1k
vref ref_source 0 {vref}
rref ref_source vref 10k
xbias pd ib vdd 0 goose_bias
xbod vref ib pd bod_ok vdd 0 goose_bod
xctrl bod_ok pd ok ready vddl vdd 0 goose_ctrl
.option method=gear
.save v(vdd) v(bod_ok)
"""


def bod_wave(runner, name, title, points, step, limit):
    """vdd and bod_ok of the bias, detector and control blocks on a piecewise-linear vdd."""
    corners = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    runner.run(name, title, f"""
.param vref={VREF}
vvdd vdd 0 pwl({corners})
{BOD_BLOCKS}
.control
set wr_singlescale
set wr_vecnames
tran {step} {points[-1][0]:.6g} 0 {limit}
wrdata {name}.dat v(vdd) v(bod_ok)
.endc""")
    return read(runner.folder / f"{name}.dat", ["vdd", "bod_ok"])


def bod_run(runner, name, points):
    wave = bod_wave(runner, name, f"goose model brown-out {name}", points, "20n", "100n")
    return trips(wave["time"], wave["vdd"], wave["bod_ok"])


def ramp(points, target, rate):
    time, volts = points[-1]
    points.append((time + abs(target - volts) / rate, target))


def brown_out(runner, vdd):
    points = [(0.0, vdd), (SETTLE, vdd)]
    ramp(points, COARSE_FLOOR, COARSE_RATE)
    ramp(points, vdd, COARSE_RATE)
    fall, rise = bod_run(runner, "bod_coarse", points)

    points = [(0.0, vdd), (SETTLE, vdd)]
    ramp(points, fall + FINE_SPAN, SLEW_RATE)
    ramp(points, fall - FINE_SPAN, FINE_RATE)
    ramp(points, min(fall, rise) - 2 * FINE_SPAN, SLEW_RATE)
    ramp(points, rise - FINE_SPAN, SLEW_RATE)
    ramp(points, rise + FINE_SPAN, FINE_RATE)
    ramp(points, vdd, SLEW_RATE)
    fine_fall, fine_rise = bod_run(runner, "bod_fine", points)
    if abs(fine_fall - fall) > FINE_SPAN or abs(fine_rise - rise) > FINE_SPAN:
        raise MeasureError(f"the fine ramp found trips {fine_fall:.4f} and {fine_rise:.4f} V outside its window")
    return {"trip_fall": fine_fall, "trip_rise": fine_rise}


def brown_out_response(runner, vdd, fall, rise):
    """Comparator response to a step of OVERDRIVE beyond each trip, held short of it first."""
    points = [(0.0, vdd), (SETTLE, vdd)]
    ramp(points, fall + OVERDRIVE, APPROACH_RATE)
    points.append((points[-1][0] + STEP_HOLD, fall + OVERDRIVE))
    points.append((points[-1][0] + STEP_EDGE, fall - OVERDRIVE))
    points.append((points[-1][0] + STEP_HOLD, fall - OVERDRIVE))
    ramp(points, rise - OVERDRIVE, APPROACH_RATE)
    points.append((points[-1][0] + STEP_HOLD, rise - OVERDRIVE))
    points.append((points[-1][0] + STEP_EDGE, rise + OVERDRIVE))
    points.append((points[-1][0] + STEP_HOLD, rise + OVERDRIVE))
    wave = bod_wave(runner, "bod_response", "goose model brown-out response", points, "1n", "5n")
    falling, rising = responses(wave["time"], wave["vdd"], wave["bod_ok"], fall, rise)
    return {"response_fall": falling, "response_rise": rising}


def idle_macro(runner, name, title, reference, vddl_source, stop):
    """goose_tx with no encoder, pins held as outside a burst, pd released at 1 us."""
    runner.run(name, title, f"""
{project_deck("spice/goose_tx.spice")}
{project_deck("bench/amled.spice")}
vvdd vdd 0 {{vdd}}
vvddl vddl 0 {vddl_source}
vlogic logic 0 {{vddl}}
vvbias vbias 0 {{vbias}}
vref_source vref_source 0 {reference}
rref vref_source vref 10k

vpd pd_source 0 pwl(0 {{vddl}} 1u {{vddl}} 1.0001u 0)
vin in_source 0 0
vrst rst_source 0 {{vddl}}
xbuf_pd pd_source 0 0 logic logic pd sky130_fd_sc_hd__buf_2
xbuf_in in_source 0 0 logic logic in sky130_fd_sc_hd__buf_2
xbuf_rst rst_source 0 0 logic logic rst sky130_fd_sc_hd__buf_2

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(ready) v(vddl) v(xdut.ok)
tran 100p {stop:g} 0 10n
wrdata {name}.dat v(pd) v(ready) v(vddl) v(xdut.ok)
.endc""")
    return read(runner.folder / f"{name}.dat", ["pd", "ready", "vddl", "ok"])


def wake(runner, vdd, vddl):
    """pd release to ready, then a slow loss and return of vddl."""
    wave = idle_macro(runner, "wake", "goose model wake and vddl sense", VREF,
                      f"pwl(0 {{vddl}} 6u {{vddl}} 8u {VDDL_FLOOR} 8.5u {VDDL_FLOOR} 13.5u {{vddl}})", 16e-6)
    time = wave["time"]
    woken = delay(time, wave["pd"], wave["ready"], vddl / 2, vddl / 2, "fall", "rise")
    loss = time > 6e-6
    lost = crossings(time[loss], wave["ok"][loss], vdd / 2, "fall")
    back = crossings(time[loss], wave["ok"][loss], vdd / 2, "rise")
    if len(lost) == 0 or len(back) == 0 or back[0] < lost[0]:
        raise MeasureError("ok does not fall and return with vddl")
    return {"wake": woken,
            "vddl_fall": float(np.interp(lost[0], time, wave["vddl"])),
            "vddl_rise": float(np.interp(back[0], time, wave["vddl"]))}


def reference_sense(runner, vdd):
    """Falling and rising vref levels of the reference sense, on a slow fall and return of vref."""
    points = [(0.0, VREF), (SETTLE, VREF)]
    ramp(points, REFERENCE_FLOOR, REFERENCE_RATE)
    ramp(points, VREF, REFERENCE_RATE)
    corners = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    runner.run("reference", "goose model reference sense", f"""
vvdd vdd 0 {{vdd}}
vvddl vddl 0 {{vddl}}
vpd pd_source 0 pwl(0 {{vdd}} 0.1u {{vdd}} 0.1001u 0)
rpd pd_source pd 1k
vref ref_source 0 pwl({corners})
rref ref_source vref 10k
xbias pd ib vdd 0 goose_bias
xbod vref ib pd bod_ok vdd 0 goose_bod
xctrl bod_ok pd ok ready vddl vdd 0 goose_ctrl
.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xbod.present)
tran 10n {points[-1][0]:.6g} 0 50n
wrdata reference.dat v(vref) v(xbod.present)
.endc""")
    wave = read(runner.folder / "reference.dat", ["vref", "present"])
    fall, rise = vref_loss.levels(wave["time"], wave["vref"], wave["present"], vdd)
    return {"vref_fall": fall, "vref_rise": rise}


def reference_return(runner, vdd, vddl, rise_level):
    """Time constant of the comparator's reference filter, and the time from vref rising through the
    sense's level to ready, with pd released long before and vref returning over 100 ns from 0 V."""
    runner.run("reference_return", "goose model reference return", f"""
vvdd vdd 0 {{vdd}}
vvddl vddl 0 {{vddl}}
vpd pd_source 0 pwl(0 {{vdd}} 0.1u {{vdd}} 0.1001u 0)
rpd pd_source pd 1k
vref ref_source 0 pwl(0 0 {REFERENCE_STEP_AT:g} 0 {REFERENCE_STEP_AT + REFERENCE_EDGE:g} {VREF})
rref ref_source vref 10k
xbias pd ib vdd 0 goose_bias
xbod vref ib pd bod_ok vdd 0 goose_bod
xctrl bod_ok pd ok ready vddl vdd 0 goose_ctrl
.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xbod.vref_filtered) v(ready)
tran 1n {REFERENCE_STOP:g} 0 2n
wrdata reference_return.dat v(vref) v(xbod.vref_filtered) v(ready)
.endc""")
    wave = read(runner.folder / "reference_return.dat", ["vref", "filtered", "ready"])
    time = wave["time"]
    step = time >= REFERENCE_STEP_AT - 0.1e-6
    return {"vref_tau": lag_time(time[step], wave["vref"][step], wave["filtered"][step]),
            "vref_response": delay(time[step], wave["vref"][step], wave["ready"][step], rise_level, vddl / 2, "rise", "rise")}


def parameters(folder, header, netlist, vdd, vddl, vbias):
    runner = Runner(folder, header, netlist)
    found = {"vref": VREF}
    found |= emitter(runner)
    found |= switch(runner, vdd, vbias - found["vbr"], found["r_emitter"])
    found["cp"] = found["cp_driver"] + found["c_junction"]
    found |= brown_out(runner, vdd)
    found |= brown_out_response(runner, vdd, found["trip_fall"], found["trip_rise"])
    found |= wake(runner, vdd, vddl)
    found |= reference_sense(runner, vdd)
    found |= reference_return(runner, vdd, vddl, found["vref_rise"])
    return found


def write(path, found):
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in found.items()))


def environment_path(name):
    text = os.environ.get(name)
    if not text:
        raise MeasureError(f"{name} is not set")
    return Path(text)


def main(arguments):
    if len(arguments) != 1:
        print("usage: model_params.py FILE", file=sys.stderr)
        return 2
    try:
        found = parameters(run_dir() / "model_params", environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"),
                           environment("SIGNOFF_VDD"), environment("SIGNOFF_VDDL"), environment("SIGNOFF_VBIAS"))
        write(arguments[0], found)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0



if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
