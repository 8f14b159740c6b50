"""Power-up of the whole core with vctrl held, from the supply ramp to a steady ring."""
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))
import loop  # noqa: E402
from fellowphase import measure, spice  # noqa: E402

# 6 GHz band and control voltage of each corner, from the ring bench
MODE2_POINT = {"tt": (3, 0.394), "ss": (6, 0.390), "ff": (0, 0.362)}
ICP = 5
STOP_NS = {"tt": 30.0, "ss": 40.0, "ff": 30.0}
BIAS_SETTLE_NS = 256.0
FREQUENCY_TOLERANCE = 0.01
BIAS_TOLERANCE_V = 1e-3
FINAL_PERIODS = 20
MIN_SWING_V = 0.05
NODES = {
    "op": "xcore.op",
    "on": "xcore.on",
    "vbp": "xcore.vbp",
    "vbn": "xcore.vbn",
    "vref": "xcore.vref",
    "nfg": "xcore.xvi.nfg",
    "nfix": "xcore.xvi.nfix",
}


def build(folder, header, netlist, band, vctrl, stop):
    merged = spice.merged_netlist(folder, netlist)
    text = loop.deck(header, merged, band, icp=ICP, vlock=vctrl, stop=stop, hold_vctrl=True)

    if "xcore.op" in text:
        raise spice.SimulationError("the loop deck sets an initial condition on the ring")

    vectors = " ".join(f"v({node})" for node in NODES.values())
    text = re.sub(r"^\.save .*$", f".save {vectors}", text, count=1, flags=re.M)
    text = re.sub(r"^wrdata loop_wave\.txt .*$", f"wrdata startup_wave.txt {vectors}", text, count=1, flags=re.M)
    return text


def cycle_average(time, wave, window):
    """Moving average over a whole number of ring periods, to strip the ripple."""
    grid = np.arange(time[0], time[-1], 1e-12)
    values = np.interp(grid, time, wave)
    width = max(1, int(round(window / 1e-12)))
    kernel = np.ones(width) / width
    return grid[width - 1:], np.convolve(values, kernel, mode="valid")


def settle_time(grid, average, tolerance):
    outside = np.where(np.abs(average - average[-1]) > tolerance)[0]
    return grid[outside[-1] + 1] if outside.size else grid[0]


def main():
    parser = argparse.ArgumentParser()
    band, vctrl = MODE2_POINT.get(spice.corner_name(), MODE2_POINT["tt"])
    parser.add_argument("--band", type=int, default=band)
    parser.add_argument("--vctrl", type=float, default=vctrl)
    parser.add_argument("--stop-ns", type=float, default=STOP_NS.get(spice.corner_name(), 40.0))
    parser.add_argument("--bias-fast-ns", type=float, default=BIAS_SETTLE_NS)
    args = parser.parse_args()

    # bias_fast stays high through the sequencer's bias settle phase
    loop.BIAS_FAST = args.bias_fast_ns * 1e-9

    folder, header, netlist = spice.prepare("startup", loop.CELLS)
    stop = args.stop_ns * 1e-9
    spice.run(folder, "startup", build(folder, header, netlist, args.band, args.vctrl, stop))
    time, columns = spice.read_table(folder / "startup_wave.txt")
    wave = {name: columns[:, k] for k, name in enumerate(NODES)}

    # ring frequency
    differential = wave["op"] - wave["on"]
    tail = time >= stop - 2e-9
    swing = np.ptp(differential[tail])
    edges = measure.crossings(time, differential, 0.0)
    if swing < MIN_SWING_V or edges.size < FINAL_PERIODS + 2:
        print(f"ring_swing_v = {swing:.4f}")
        print(f"startup bench failed: ring not oscillating ({edges.size} rising crossings)", file=sys.stderr)
        sys.exit(1)
    periods = np.diff(edges)
    final_period = np.mean(periods[-FINAL_PERIODS:])
    if np.ptp(periods[-FINAL_PERIODS:]) > FREQUENCY_TOLERANCE * final_period:
        print("startup bench failed: ring period not steady at the end of the run", file=sys.stderr)
        sys.exit(1)
    off = np.where(np.abs(final_period / periods - 1) > FREQUENCY_TOLERANCE)[0]
    ring_start = edges[off[-1] + 1] if off.size else edges[0]

    # bias settling
    window = 3 * final_period
    settle = {}
    finals = {}
    for name in ("vbp", "vbn", "vref"):
        grid, average = cycle_average(time, wave[name], window)
        settle[name] = settle_time(grid, average, BIAS_TOLERANCE_V)
        finals[name] = average[-1]

    # fixed current filter against its target
    grid, error = cycle_average(time, wave["nfg"] - wave["nfix"], window)
    outside = np.where(np.abs(error) > BIAS_TOLERANCE_V)[0]
    filter_settle = grid[outside[-1] + 1] if outside.size and outside[-1] + 1 < grid.size else grid[-1]
    decay = (np.abs(error) < 20e-3) & (np.abs(error) > 1e-3) & (grid < filter_settle)
    slope = np.polyfit(grid[decay], np.log(np.abs(error[decay])), 1)[0] if decay.sum() > 10 else 0.0

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ring_start_ns = {ring_start * 1e9:.2f}")
    print(f"bias_settle_ns = {max(settle['vbp'], settle['vbn']) * 1e9:.2f}")
    print(f"vbp_settle_ns = {settle['vbp'] * 1e9:.2f}")
    print(f"vbn_settle_ns = {settle['vbn'] * 1e9:.2f}")
    print(f"ring_ghz = {1e-9 / final_period:.4f}")
    print(f"ring_swing_v = {swing:.4f}")
    print(f"vbp_v = {finals['vbp']:.4f}")
    print(f"vbn_v = {finals['vbn']:.4f}")
    print(f"vref_v = {finals['vref']:.4f}")
    print(f"filter_settle_ns = {filter_settle * 1e9:.2f}")
    if slope < 0:
        print(f"filter_tau_ns = {-1e9 / slope:.3f}")
    print(f"filter_error_mv = {error[-1] * 1e3:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as failure:
        print(f"startup bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
