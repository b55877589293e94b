"""errors of the vdd dip: emission must stop within two bits of the falling trip, and the burst must recover afterwards.

The legal step (3.6 to 3.0 V and back) is judged instead when the deck wrote step.dat: ok and ready must stay
high and every bit must be right.
"""

from waveform import MeasureError, at, crossings, environment, main, pulses, read, run_dir
from packets import BIT, frames, packets
from prbs import errors

# frames judged after recovery
RECOVERED_BITS = 4
# ready falls about 1 mV late on the 1 mV/us sweep, so the trip level is raised by this much
SWEEP_LAG = 0.002
# whole frames needed on each side of the step, and the level between 3.6 and 3.0 V that marks it
STEP_BITS = 3
STEP_LEVEL = 3.3


def measure(path, vddl):
    """The trip level is vdd where ready first falls on the sweep ahead of the burst, plus SWEEP_LAG.

    The dip's trip instant is where vdd then falls through that level, and a packet that starts more
    than two bits later, before ready has returned, is an error.
    """
    wave = read(path, ["vdd", "take", "ready", "avalanche"])
    time, vdd = wave["time"], wave["vdd"]
    starts = frames(time, wave["take"], vddl)
    if not starts:
        raise MeasureError("the encoder sends no frame")
    sweep = [edge for edge in crossings(time, wave["ready"], vddl / 2, "fall") if edge < starts[0]]
    if not sweep:
        raise MeasureError("ready never falls on the sweep ahead of the burst")
    level = at(time, vdd, sweep[0]) + SWEEP_LAG
    dips = [edge for edge in crossings(time, vdd, level, "fall") if edge > starts[0]]
    if len(dips) != 1:
        raise MeasureError(f"vdd falls through the trip level {level:.3f} V {len(dips)} times in the burst, expected once")
    dip = float(dips[0])
    found = packets(time, wave["avalanche"])
    back = [edge for edge in crossings(time, wave["ready"], vddl / 2, "rise") if edge > dip]
    recovered = back[0] if back else float(time[-1])

    before = [(k, start) for k, start in enumerate(starts) if start + BIT <= dip]
    after = [(k, start) for k, start in enumerate(starts) if start >= recovered and start + BIT <= time[-1]][:RECOVERED_BITS]
    late = [p for p in found if dip + 2 * BIT < p.start < recovered]
    count = len(late) + RECOVERED_BITS - len(after)
    for judged in (before, after):
        if judged:
            wrong, _ = errors(found, [start for _, start in judged], judged[0][0])
            count += wrong
    if not before:
        raise MeasureError("no whole frame before the dip")
    return [("trip_level_v", level), ("late_packets", len(late)), ("recovered_bits", len(after)), ("errors", count)]


def measure_step(path, vddl):
    """ok drops (ok under half of vdd, or ready under half of vddl) from the first frame on, and bit errors.

    Every frame of the run is judged, and at least STEP_BITS whole frames must lie before the step down
    and after the step up.
    """
    wave = read(path, ["vdd", "take", "ready", "ok", "avalanche"])
    time, vdd = wave["time"], wave["vdd"]
    falls = crossings(time, vdd, STEP_LEVEL, "fall")
    rises = crossings(time, vdd, STEP_LEVEL, "rise")
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise MeasureError(f"vdd steps down {len(falls)} and up {len(rises)} times, expected once each in that order")
    down, up = float(falls[0]), float(rises[0])
    starts = [start for start in frames(time, wave["take"], vddl) if start + BIT <= time[-1]]
    before = [start for start in starts if start + BIT <= down]
    after = [start for start in starts if start >= up]
    if len(before) < STEP_BITS or len(after) < STEP_BITS:
        raise MeasureError(f"{len(before)} whole frames before the step and {len(after)} after, expected {STEP_BITS} each")

    judged = time >= starts[0]
    drops = 0
    for low in (wave["ok"] < vdd / 2, wave["ready"] < vddl / 2):
        drops += len(pulses(time[judged], low[judged].astype(float), 0.5))
    wrong, stray = errors(packets(time, wave["avalanche"]), starts)
    return [("step_ok_drops", drops), ("step_bit_errors", wrong + stray), ("step_errors", drops + wrong + stray)]


def measure_either(folder, vddl):
    """The dip when the deck wrote dip.dat, the legal step when it wrote step.dat."""
    written = [name for name in ("dip.dat", "step.dat") if (folder / name).is_file()]
    if len(written) != 1:
        raise MeasureError(f"expected one of dip.dat and step.dat, found {written or 'neither'}")
    if written[0] == "step.dat":
        return measure_step(folder / "step.dat", vddl)
    return measure(folder / "dip.dat", vddl)


if __name__ == "__main__":
    main(lambda: measure_either(run_dir(), environment("SIGNOFF_VDDL")))
