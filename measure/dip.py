"""errors of the vdd dip: emission must stop within two bits of the dip, and the burst must recover afterwards."""

from waveform import MeasureError, crossings, environment, main, read, run_dir
from packets import BIT, frames, packets
from prbs import errors
from ramp import TRIP_FLOOR

# frames judged after recovery
RECOVERED_BITS = 4


def measure(path, vddl):
    wave = read(path, ["vdd", "take", "ready", "avalanche"])
    time = wave["time"]
    dips = crossings(time, wave["vdd"], TRIP_FLOOR, "fall")
    if len(dips) != 1:
        raise MeasureError(f"vdd falls through {TRIP_FLOOR} V {len(dips)} times, expected once")
    dip = float(dips[0])
    starts = frames(time, wave["take"], vddl)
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
    return [("late_packets", len(late)), ("recovered_bits", len(after)), ("errors", count)]


if __name__ == "__main__":
    main(lambda: measure(run_dir() / "dip.dat", environment("SIGNOFF_VDDL")))
