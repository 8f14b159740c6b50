"""Cold start with the logic in mode 2, run on until the load-bias hold has settled."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import logicloop, spice  # noqa: E402

# the hold's 16 us at tt is 23 us at ss, so 70 us is three time constants at ss
STOP = 70e-6


def main():
    started = spice.cpu_seconds()
    folder = spice.workdir("coldstart_long")
    closed = logicloop.fit_closed(folder)
    library = logicloop.build_logic(folder)
    cold, run = logicloop.cold_start(closed, folder, library, stop=STOP)
    logicloop.write_cold_start(run, folder / "coldstart_long.csv")

    if cold["ready"] is None:
        raise spice.SimulationError(f"no ready within {STOP * 1e6:.0f} us")
    lost = run.rises("lost")
    tail = run.time > run.time[-1] - 1e-6
    print(f"coldstart_us = {cold['ready'] * 1e6:.3f}")
    print(f"band = {cold['band']}")
    print(f"vctrl_at_ready_v = {run.wave('vctrl', cold['ready'] + logicloop.RESET_RELEASE):.4f}")
    print(f"vctrl_end_v = {float(np.mean(run.waves['vctrl'][tail])):.4f}")
    print(f"vctrl_settled_v = {cold['settled']:.4f}")
    print(f"vctrl_excursion_mv = {cold['excursion'] * 1e3:.1f}")
    print(f"edge_error_after_lock_ps = {cold['edge_error'] * 1e12:.1f}")
    print(f"lost_events = {lost.size}")
    print(f"locked_at_end = {run.level('locked', run.time[-1])}")
    print(f"bad_lock_claims = {cold['bad_claims']}")
    cpu = spice.cpu_seconds() - started
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"coldstart_long bench failed: {error}", file=sys.stderr)
        sys.exit(1)
