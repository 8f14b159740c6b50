import csv
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice, tuning  # noqa: E402

BANDS = range(8)
SWEEP_V = (0.20, 0.30, 0.40, 0.50)
TARGET_GHZ = 6.0
WINDOW_MID_V = 0.35
KVCO_STEP_V = 0.02


def lock_voltage(volts, ghz, target):
    """Voltage where a rising tuning curve crosses target, or None outside it."""
    if not ghz[0] <= target <= ghz[-1]:
        return None
    return float(np.interp(target, ghz, volts))


def characterize():
    """Tuning curves of every band, and the band and lock voltage for the 6 GHz ring."""
    runner = tuning.Runner("ring")
    sweep = {}
    for band in BANDS:
        sweep[band] = np.array([runner.frequency(band, v)[0] for v in SWEEP_V])
        if np.any(np.diff(sweep[band]) <= 0):
            raise spice.SimulationError(f"band {band} does not tune monotonically")

    overlaps = [(sweep[b][-1] - sweep[b + 1][0]) / sweep[b + 1][0] * 100 for b in list(BANDS)[:-1]]

    candidates = {}
    for band in BANDS:
        v = lock_voltage(np.array(SWEEP_V), sweep[band], TARGET_GHZ)
        if v is not None:
            candidates[band] = v
    if not candidates:
        raise spice.SimulationError(f"no band reaches {TARGET_GHZ} GHz inside the window")
    band6g = min(candidates, key=lambda b: abs(candidates[b] - WINDOW_MID_V))

    guess = candidates[band6g]
    low, high = guess - KVCO_STEP_V, guess + KVCO_STEP_V
    f_low, f_high = runner.frequency(band6g, low)[0], runner.frequency(band6g, high)[0]
    kvco = (f_high - f_low) / (high - low)
    if kvco <= 0:
        raise spice.SimulationError(f"band {band6g} does not tune up around {TARGET_GHZ} GHz")
    vlock, _ = tuning.secant_lock(runner, band6g, TARGET_GHZ, [(low, f_low), (high, f_high)], kvco)
    ring_mw, bias_mw = runner.points[-1][3:]
    tuning.report(runner)

    with open(runner.folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "ring_ghz", "ring_mw", "bias_mw"])
        for row in runner.points:
            writer.writerow([row[0], f"{row[1]:.4f}", f"{row[2]:.4f}", f"{row[3]:.3f}", f"{row[4]:.3f}"])

    return dict(runner=runner, sweep=sweep, overlaps=overlaps, band6g=band6g, vlock=vlock, kvco=kvco,
                ring_mw=ring_mw, bias_mw=bias_mw)


def main():
    result = characterize()
    sweep, runner = result["sweep"], result["runner"]
    print(f"iq_min_ghz = {sweep[0][0] / 2:.4f}")
    print(f"iq_max_ghz = {sweep[7][-1] / 2:.4f}")
    print(f"overlap_pct = {min(result['overlaps']):.2f}")
    print(f"kvco_ghz_per_v = {result['kvco']:.3f}")
    print(f"band6g = {result['band6g']}")
    print(f"vlock6g_v = {result['vlock']:.4f}")
    print(f"ring_power_mw = {result['ring_mw']:.3f}")
    print(f"bias_power_mw = {result['bias_mw']:.3f}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"{runner.count} runs, {runner.simulated_ns:.1f} ns simulated, cpu {cpu:.1f} s, "
          f"{cpu / runner.simulated_ns:.2f} s per ns", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
