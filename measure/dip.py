"""errors of the vdd dip: emission must stop within two bits of the falling trip, and the burst must recover afterwards."""

from waveform import MeasureError, at, crossings, environment, main, read, run_dir
from packets import BIT, frames, packets
from prbs import errors

# frames judged after recovery
RECOVERED_BITS = 4
# ready falls about 1 mV late on the 1 mV/us sweep, so the trip level is raised by this much
SWEEP_LAG = 0.002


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


if __name__ == "__main__":
    main(lambda: measure(run_dir() / "dip.dat", environment("SIGNOFF_VDDL")))
