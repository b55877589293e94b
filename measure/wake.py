"""wake_us: from each release of pd to ready, provided the first pulse after it lands inside the charge window."""

from waveform import MeasureError, crossings, environment, main, pulses, read, run_dir
from packets import CHARGE_WINDOW, charge


def measure(path, vddl):
    wave = read(path, ["pd", "ready", "in", "avalanche"])
    time = wave["time"]
    releases = crossings(time, wave["pd"], vddl / 2, "fall")
    readies = crossings(time, wave["ready"], vddl / 2, "rise")
    # the encoder keeps firing, so a window still open at the end of the run is dropped
    fired = [window for window in pulses(time, wave["in"], vddl / 2) if window[1] < time[-1]]
    if len(releases) == 0:
        raise MeasureError("pd is never released")
    figures = []
    for release in releases:
        later = [edge for edge in readies if edge > release]
        if not later:
            raise MeasureError(f"ready does not rise after the release of pd at {release * 1e6:.3f} us")
        first = [window for window in fired if window[0] > later[0]]
        if not first:
            raise MeasureError(f"no pulse follows the ready at {later[0] * 1e6:.3f} us")
        packet = charge(time, wave["avalanche"], first[0])
        if not CHARGE_WINDOW[0] <= packet <= CHARGE_WINDOW[1]:
            raise MeasureError(f"the first pulse after the release at {release * 1e6:.3f} us carries {packet * 1e12:.3f} pC")
        figures += [("wake_us", (later[0] - release) * 1e6), ("first_charge_pc", packet * 1e12)]
    return figures


if __name__ == "__main__":
    main(lambda: measure(run_dir() / "wake.dat", environment("SIGNOFF_VDDL")))
