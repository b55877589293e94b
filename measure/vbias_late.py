"""i_forward_ua and errors of the late VBIAS: forward emitter current while ready is high and VBIAS is low or ramping, then the burst."""

import numpy as np

from waveform import MeasureError, crossings, environment, main, read, run_dir
from packets import BIT, frames, packets
from prbs import errors

# the lowest VBIAS that the specification allows, which the host waits for before it sends
VBIAS_FLOOR = 7.5
# VBIAS counts as applied above this, and as settled within this of its final value
VBIAS_APPLIED = 0.1
VBIAS_SETTLED = 0.01
BITS = 4


def measure(path, vddl):
    """The forward current is judged from ready rising until VBIAS has settled, which covers the
    burst's first frames too. Every packet up to the end of the last whole frame must belong to a
    frame, with the right bit in the right half."""
    wave = read(path, ["vbias", "ready", "take", "avalanche", "forward"])
    time, vbias = wave["time"], wave["vbias"]
    readies = crossings(time, wave["ready"], vddl / 2, "rise")
    if len(readies) == 0:
        raise MeasureError("ready never rises")
    ready = float(readies[0])
    applied = crossings(time, vbias, VBIAS_APPLIED, "rise")
    if len(applied) == 0 or vbias[0] > VBIAS_APPLIED:
        raise MeasureError("VBIAS is not applied during the run")
    if applied[0] < ready:
        raise MeasureError(f"VBIAS is applied at {applied[0] * 1e6:.3f} us, before ready at {ready * 1e6:.3f} us")
    final = float(vbias[-1])
    if final < VBIAS_FLOOR:
        raise MeasureError(f"VBIAS reaches only {final:.3f} V")
    settled = float(crossings(time, vbias, final * (1 - VBIAS_SETTLED), "rise")[0])
    usable = float(crossings(time, vbias, VBIAS_FLOOR, "rise")[0])

    window = (time >= ready) & (time <= settled)
    forward = float(np.max(wave["forward"][window]))

    starts = [start for start in frames(time, wave["take"], vddl) if start + BIT <= time[-1]]
    if not starts:
        raise MeasureError("the encoder took no bit")
    if starts[0] < usable:
        raise MeasureError(f"the first frame starts at {starts[0] * 1e6:.3f} us, before VBIAS passes {VBIAS_FLOOR} V")
    wrong, stray = errors(packets(time, wave["avalanche"]), starts)
    missing = max(0, BITS - len(starts))
    return [("ready_us", ready * 1e6), ("bits_sent", len(starts)), ("i_forward_ua", forward * 1e6),
            ("errors", wrong + stray + missing)]


if __name__ == "__main__":
    main(lambda: measure(run_dir() / "vbias_late.dat", environment("SIGNOFF_VDDL")))
