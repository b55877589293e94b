"""errors of the vddl loss: uncommanded packets, lost or merged bits and wrong bits around a loss of vddl and its slow return."""

from waveform import MeasureError, at, crossings, environment, main, read, run_dir
from packets import BIT, frame_packets, frames, judge_bit, packets, prbs7, unframed

# vddl counts as lost once it falls below this share of its starting value, and as back above it
PRESENT = 0.95
# frames judged once vddl is back
RECOVERED_BITS = 3


def measure(path, vddl):
    """Frames that end before the loss and every frame that starts after ready returns must each hold
    one packet in the half of their bit. A frame that the loss cuts may lose its packet, but may hold
    no second one and none in the wrong half. Every other packet is uncommanded. ready falls where it
    drops below half of the present vddl, which on a slow fall is where the vddl sense acts, and
    every packet from two bits after that until ready returns is late."""
    wave = read(path, ["vddl", "ready", "take", "avalanche"])
    time, supply = wave["time"], wave["vddl"]
    level = PRESENT * supply[0]
    losses = crossings(time, supply, level, "fall")
    if len(losses) == 0:
        raise MeasureError("vddl is never lost")
    loss = float(losses[0])
    returns = [edge for edge in crossings(time, supply, level, "rise") if edge > loss]
    if not returns:
        raise MeasureError("vddl does not return")
    present = float(returns[0])
    backs = [edge for edge in crossings(time, wave["ready"], vddl / 2, "rise") if edge > loss]
    if not backs:
        raise MeasureError("ready does not return after vddl is lost")
    back = float(backs[0])
    rises = crossings(time, wave["ready"], vddl / 2, "rise")
    if len(rises) == 0 or rises[0] > loss:
        raise MeasureError("ready is not up before vddl is lost")
    falls = [edge for edge in crossings(time, wave["ready"] - supply / 2, 0.0, "fall") if edge > rises[0]]
    if not falls or falls[0] > back:
        raise MeasureError("ready does not fall while vddl is lost")
    deadline = float(falls[0]) + 2 * BIT

    starts = [start for start in frames(time, wave["take"], vddl) if start + BIT <= time[-1]]
    bits = prbs7(len(starts))
    found = packets(time, wave["avalanche"])
    before = [k for k, start in enumerate(starts) if start + BIT <= loss]
    cut = [k for k, start in enumerate(starts) if start < back and start + BIT > loss]
    after = [k for k, start in enumerate(starts) if start >= back]
    if not before:
        raise MeasureError("no whole frame before vddl is lost")

    wrong = sum(not judge_bit(found, starts[k], bits[k]) for k in before + after)
    for k in cut:
        own, other = frame_packets(found, starts[k], bits[k])
        wrong += max(0, len(own) - 1) + len(other)
    stray = unframed(found, starts, starts[-1] + BIT)
    late = [p for p in found if deadline <= p.centre < back and p not in stray]
    settled = [k for k in after if starts[k] >= present]
    missing = max(0, RECOVERED_BITS - len(settled))
    return [("ready_back_us", (back - loss) * 1e6), ("vddl_at_ready_v", at(time, supply, back)),
            ("vddl_at_fall_v", at(time, supply, falls[0])), ("bits_after", len(after)), ("uncommanded", len(stray)),
            ("late_packets", len(late)), ("errors", wrong + len(stray) + len(late) + missing)]


if __name__ == "__main__":
    main(lambda: measure(run_dir() / "vddl_loss.dat", environment("SIGNOFF_VDDL")))
