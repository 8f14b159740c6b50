"""Closed-loop bandwidth and peaking of every mode from the blocks that set the loop gain at the corner."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import loopmodel, spice, tuning  # noqa: E402

CELLS = ["cp", "lpf", "vi", "ring", "d2c", "div2iq", "divn"]
TRANSFER_GRID = np.geomspace(1e4, 1e9, 2001)
# mode 2 goes first, so the lower modes start their band search from its points
MODES = (2, 0, 1)
MODE_FIGURES = ("band", "vlock_v", "kvco_ghz_per_v", "icp_code", "icp_up_ua", "icp_dn_ua", "bias_slow_ns",
                "bias_fast_ps", "bias_slow_share", "bias_gain")


def main():
    started = spice.cpu_seconds()
    folder, header, netlist = spice.prepare("loop_gain", CELLS)
    merged = spice.merged_netlist(folder, netlist)
    runner = tuning.Runner("loop_gain", folder, header, merged)
    lpf = loopmodel.filter_values(folder, header, merged)

    fits = {}
    for mode in MODES:
        fits[mode] = loopmodel.measure_transfer(runner, folder, header, merged, mode, lpf)
        print(f"cpu after mode {mode} {spice.cpu_seconds() - started:.1f} s", file=sys.stderr)
    tuning.report(runner)

    for mode in sorted(fits):
        fit = fits[mode]
        bandwidth, peaking = loopmodel.bandwidth_and_peaking(TRANSFER_GRID,
                                                             loopmodel.closed_loop(fit, TRANSFER_GRID))
        crossover, margin = loopmodel.phase_margin(fit)
        print(f"bw_mhz_mode{mode} = {bandwidth / 1e6:.3f}")
        print(f"peaking_db_mode{mode} = {peaking:.3f}")
        print(f"crossover_mhz_mode{mode} = {crossover / 1e6:.3f}")
        print(f"phase_margin_deg_mode{mode} = {margin:.1f}")
        for name, value, _ in fit.table():
            if name in MODE_FIGURES:
                print(f"{name}_mode{mode} = {value:.4g}")
    r2, c1, c3 = lpf
    print(f"r2_kohm = {r2 / 1e3:.4g}")
    print(f"c1_pf = {c1 * 1e12:.4g}")
    print(f"c3_pf = {c3 * 1e12:.4g}")
    print(f"cpu_s = {spice.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop_gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
