"""charge_pc and quench_ns of every pulse of the pulse bench."""

from waveform import environment, main, read, run_dir
from packets import fired


def measure(path, vddl):
    wave = read(path, ["in", "avalanche"])
    figures = []
    for charge, quench in fired(wave["time"], wave["avalanche"], vddl, wave["in"]):
        figures += [("charge_pc", charge * 1e12), ("quench_ns", quench * 1e9)]
    return figures


if __name__ == "__main__":
    main(lambda: measure(run_dir() / "pulse.dat", environment("SIGNOFF_VDDL")))
