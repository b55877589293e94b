"""bit_errors and e_vdd_pj of the 16-bit PRBS through the whole macro."""

from waveform import MeasureError, environment, integrate, main, read, run_dir
from packets import BIT, frames, judge_bit, packets, prbs7, unframed

BITS = 16


def errors(found, starts, first_index=0):
    """Wrong frames among starts, whose bits follow the source from first_index on, and packets ahead of or between them.

    Packets after the last frame belong to bits that are not judged.
    """
    bits = prbs7(first_index + len(starts))[first_index:]
    wrong = sum(not judge_bit(found, start, bit) for start, bit in zip(starts, bits))
    stray = len(unframed(found, starts, starts[-1] + BIT))
    return wrong, stray


def measure(path, vdd, vddl):
    wave = read(path, ["take", "ready", "avalanche", "supply"])
    time = wave["time"]
    starts = frames(time, wave["take"], vddl)[:BITS]
    if not starts:
        raise MeasureError("the encoder took no bit")
    if starts[-1] + BIT > time[-1]:
        raise MeasureError("the run ends inside the last frame")
    found = packets(time, wave["avalanche"])
    wrong, stray = errors(found, starts)
    energy = vdd * integrate(time, wave["supply"], starts[0], starts[-1] + BIT) / len(starts)
    return [("bits_sent", len(starts)), ("bit_errors", wrong + stray + BITS - len(starts)), ("e_vdd_pj", energy * 1e12)]


if __name__ == "__main__":
    main(lambda: measure(run_dir() / "prbs.dat", environment("SIGNOFF_VDD"), environment("SIGNOFF_VDDL")))
