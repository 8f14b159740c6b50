import csv
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice, tuning  # noqa: E402

BANDS = range(8)
SWEEP_V = (0.20, 0.35, 0.50)


def characterize():
    """Tuning curves of every band over the pump's window."""
    runner = tuning.Runner("ring")
    sweep = {}
    for band in BANDS:
        sweep[band] = np.array([runner.frequency(band, v)[0] for v in SWEEP_V])
        if np.any(np.diff(sweep[band]) <= 0):
            raise spice.SimulationError(f"band {band} does not tune monotonically")

    overlaps = [(sweep[b][-1] - sweep[b + 1][0]) / sweep[b + 1][0] * 100 for b in list(BANDS)[:-1]]

    tuning.report(runner)

    with open(runner.folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "ring_ghz", "ring_mw", "bias_mw"])
        for row in runner.points:
            writer.writerow([row[0], f"{row[1]:.4f}", f"{row[2]:.4f}", f"{row[3]:.3f}", f"{row[4]:.3f}"])

    return dict(runner=runner, sweep=sweep, overlaps=overlaps)


def main():
    result = characterize()
    sweep, runner = result["sweep"], result["runner"]
    print(f"iq_min_ghz = {sweep[0][0] / 2:.4f}")
    print(f"iq_max_ghz = {sweep[7][-1] / 2:.4f}")
    print(f"overlap_pct = {min(result['overlaps']):.2f}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"{runner.count} runs, {runner.simulated_ns:.1f} ns simulated, cpu {cpu:.1f} s, "
          f"{cpu / runner.simulated_ns:.2f} s per ns", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
