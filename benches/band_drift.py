"""Band chosen at one temperature extreme, lock voltage at the other, at the corner's process, supply and passives."""
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice, tuning  # noqa: E402

TEMPERATURES = {"cold": -40, "hot": 125}
TARGET_GHZ = 6.0
LOW_V, HIGH_V = tuning.WINDOW_V


def runner_at(folder, header, netlist, label):
    """A tuning runner in its own folder whose header sets the temperature after the corner's own."""
    place = folder / label
    place.mkdir(exist_ok=True)
    init = folder / ".spiceinit"
    if init.exists():
        shutil.copy(init, place / ".spiceinit")
    crossed = place / "header.spice"
    crossed.write_text(f".include {header}\n.temp {TEMPERATURES[label]}\n")
    runner = tuning.Runner("band_drift", place, crossed, netlist)
    runner.locks = {}
    return runner


def search_point(runner, band, vctrl):
    seen = [ghz for b, v, ghz, _, _ in runner.search if b == band and abs(v - vctrl) < 1e-9]
    return seen[0] if seen else runner.frequency(band, vctrl, search=True)[0]


def lock_in_band(runner, band):
    """Lock voltage for TARGET_GHZ in a given band, from a mid-window point and a probe."""
    if band in runner.locks:
        return runner.locks[band]
    mid = search_point(runner, band, tuning.WINDOW_MID_V)
    probe = tuning.WINDOW_MID_V + (0.04 if mid < TARGET_GHZ else -0.04)
    kvco = (search_point(runner, band, probe) - mid) / (probe - tuning.WINDOW_MID_V)
    if kvco <= 0:
        raise spice.SimulationError(f"band {band} does not tune up at the window middle")
    runner.settle_ns = tuning.LOCK_SETTLE_NS
    start = tuning.WINDOW_MID_V + (TARGET_GHZ - mid) / kvco
    runner.locks[band], _ = tuning.secant_lock(runner, band, TARGET_GHZ, start, kvco)
    return runner.locks[band]


def main():
    started = spice.cpu_seconds()
    folder, header, netlist = spice.prepare("band_drift", tuning.CELLS)
    merged = spice.merged_netlist(folder, netlist)
    runners = {label: runner_at(folder, header, merged, label) for label in TEMPERATURES}

    margins = []
    for chosen, other in (("cold", "hot"), ("hot", "cold")):
        band, seen = tuning.find_band(runners[chosen], TARGET_GHZ)
        here = lock_in_band(runners[chosen], band)
        there = lock_in_band(runners[other], band)
        margin = min(there - LOW_V, HIGH_V - there, here - LOW_V, HIGH_V - here)
        margins.append(margin)
        print(f"band_{chosen} = {band}")
        print(f"vlock_{chosen}_at_{chosen}_v = {here:.4f}")
        print(f"vlock_{chosen}_at_{other}_v = {there:.4f}")
        print(f"drift_{chosen}_mv = {(there - here) * 1e3:.1f}")
        for b in sorted(seen):
            print(f"band {b} at {tuning.WINDOW_MID_V} V, {TEMPERATURES[chosen]} C: {seen[b]:.4f} GHz",
                  file=sys.stderr)

    for label, runner in runners.items():
        print(f"{label} points:", file=sys.stderr)
        tuning.report(runner)
    print(f"margin_mv = {min(margins) * 1e3:.1f}")
    cpu = spice.cpu_seconds() - started
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"band_drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
