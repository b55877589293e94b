"""charge_spread_pct: how far the charge of one pulse moves across vdd 3.0 to 3.6 V."""

from waveform import MeasureError, environment, main, read, run_dir
from packets import fired

FILES = {3.0: "sweep_3p0.dat", 3.3: "sweep_3p3.dat", 3.6: "sweep_3p6.dat"}


def measure(folder, vddl):
    charges = {}
    for vdd, name in FILES.items():
        wave = read(folder / name, ["in", "avalanche"])
        found = fired(wave["time"], wave["avalanche"], vddl, wave["in"])
        if len(found) != 1:
            raise MeasureError(f"{name}: {len(found)} pulses, expected one")
        charges[vdd] = found[0][0]
    if charges[3.3] <= 0:
        raise MeasureError("no charge at vdd 3.3 V")
    spread = (max(charges.values()) - min(charges.values())) / charges[3.3] * 100
    return [(f"charge_{str(vdd).replace('.', 'p')}_pc", charge * 1e12) for vdd, charge in charges.items()] + [("charge_spread_pct", spread)]


if __name__ == "__main__":
    main(lambda: measure(run_dir(), environment("SIGNOFF_VDDL")))
