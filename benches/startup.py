"""Power-up of the whole core with vctrl held, from the supply ramp to a steady ring and clocks."""
import argparse
import sys
from pathlib import Path
from string import Template

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
from fellowphase import core, measure, spice  # noqa: E402

# a band and control voltage near the 6 GHz point of each corner, where the ring runs at 5.6 to 5.7 GHz
MODE2_POINT = {"tt": (5, 0.342), "ss": (6, 0.332), "ff": (3, 0.324)}
ICP = 5
# the swing loop charges cbl through the shorted rbl, and the ring starts once vbn nears its final level
STOP_NS = {"tt": 80.0, "ss": 105.0, "ff": 60.0}
# every larger step limit tried ended in a time step too small at node en
# the rebuilt ring's edges stop ff runs with 2 ps
MAX_STEP = spice.longest_step()
# the ring grows from the simulator's floor of about 1e-11 V a few ns after these times, and 10 ps steps
# damp that growth (the start came 2 ns late at tt), so the step is held short from then on
QUIET_NS = {"tt": 21.0, "ss": 43.0, "ff": 13.0}
COARSE_STEP = 10e-12
# the bias common mode rings for several ns after the ramp at ff, and coarse steps there stopped on node en
GUARD_HOLD_NS = 8.0
GUARD_GAIN = 1e3
GUARD_THRESHOLD_V = 1e-4
BIAS_SETTLE_NS = 256.0
HOLD_NS = 5.0
FREQUENCY_TOLERANCE = 0.01
BIAS_TOLERANCE_V = 1e-3
FINAL_PERIODS = 20
FINAL_CLOCK_PERIODS = 10
MIN_SWING_V = 0.05
NODES = {
    "op": "xcore.op",
    "on": "xcore.on",
    "vbp": "xcore.vbp",
    "vbn": "xcore.vbn",
    "vbl": "xcore.vbl",
    "vref": "xcore.vref",
    "nfg": "xcore.xvi.nfg",
    "nfix": "xcore.xvi.nfix",
    "clk_i": "clk_i",
    "clk_q": "clk_q",
}


def build(header, netlist, band, vctrl, stop):
    vdd = spice.corner_vdd()
    vectors = " ".join(f"v({node})" for node in NODES.values())
    circuit = core.circuit(band, ICP, vdd, core.SUPPLY_RAMP, pump_on_at=None, bias_fast=BIAS_SETTLE_NS * 1e-9)
    return Template((BENCHES / "startup.cir").read_text()).substitute(
        header=header, netlist=netlist, core=spice.ROOT / "circuits" / "fellowphase_core.sp",
        circuit=circuit, vctrl=vctrl, stop=f"{stop:.6e}", step=f"{MAX_STEP:.1e}", coarse=f"{COARSE_STEP:.1e}",
        hold=f"{GUARD_HOLD_NS:g}n", quiet=f"{QUIET_NS.get(spice.corner_name(), 0.0):g}n", guard_gain=f"{GUARD_GAIN:g}",
        threshold=f"{GUARD_THRESHOLD_V:g}", guard=spice.compiled(spice.ROOT / "fellowphase" / "step_guard.va"),
        vectors=vectors, done=spice.DONE)


class ClockStopped(spice.SimulationError):
    pass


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


def steady_start(edges, final_count, name):
    """Time of the first edge after which every period is within tolerance of the final one."""
    if edges.size < final_count + 2:
        raise spice.SimulationError(f"{name} not toggling ({edges.size} rising crossings)")
    periods = np.diff(edges)
    final_period = np.mean(periods[-final_count:])
    if np.ptp(periods[-final_count:]) > FREQUENCY_TOLERANCE * final_period:
        raise spice.SimulationError(f"{name} period not steady at the end of the run")
    off = np.where(np.abs(final_period / periods - 1) > FREQUENCY_TOLERANCE)[0]
    return (edges[off[-1] + 1] if off.size else edges[0]), final_period


def clock_start(time, wave, stop, ring_edges, name):
    """First rising edge after which an output clock runs at half the ring frequency to the end of the run.

    Each clock period is held against twice the ring period around it, so a ring that is still
    drifting slowly does not count against the clock.
    """
    vdd = spice.corner_vdd()
    tail = time >= stop - 2e-9
    if wave[tail].min() > 0.1 * vdd or wave[tail].max() < 0.9 * vdd:
        raise ClockStopped(f"{name} does not swing rail to rail at the end of the run")
    edges = measure.crossings(time, wave, vdd / 2, "rise")
    if edges.size < FINAL_CLOCK_PERIODS + 2:
        raise ClockStopped(f"{name} not toggling ({edges.size} rising crossings)")
    periods = np.diff(edges)
    if stop - edges[-1] > 1.5 * periods[-1]:
        raise ClockStopped(f"{name} stops toggling before the end of the run")

    middles = 0.5 * (edges[:-1] + edges[1:])
    ring_periods = np.interp(middles, 0.5 * (ring_edges[:-1] + ring_edges[1:]), np.diff(ring_edges))
    off = np.where(np.abs(periods / (2 * ring_periods) - 1) > FREQUENCY_TOLERANCE)[0]
    if off.size and off[-1] >= periods.size - FINAL_CLOCK_PERIODS:
        raise ClockStopped(f"{name} is not at half the ring frequency over its last {FINAL_CLOCK_PERIODS} periods")
    return edges[off[-1] + 1] if off.size else edges[0]


def main():
    started = spice.cpu_seconds()
    parser = argparse.ArgumentParser()
    band, vctrl = MODE2_POINT.get(spice.corner_name(), MODE2_POINT["tt"])
    parser.add_argument("--band", type=int, default=band)
    parser.add_argument("--vctrl", type=float, default=vctrl)
    parser.add_argument("--stop-ns", type=float, default=STOP_NS.get(spice.corner_name(), 32.0))
    args = parser.parse_args()

    folder, header, netlist = spice.prepare("startup", core.CELLS)
    merged = spice.merged_netlist(folder, netlist)
    stop = args.stop_ns * 1e-9
    spice.run(folder, "startup", build(header, merged, args.band, args.vctrl, stop))
    time, columns = spice.read_table(folder / "startup_wave.txt")
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError("transient ended early")
    wave = {name: columns[:, k] for k, name in enumerate(NODES)}

    # ring frequency
    differential = wave["op"] - wave["on"]
    swing = np.ptp(differential[time >= stop - 2e-9])
    if swing < MIN_SWING_V:
        print(f"ring_swing_v = {swing:.4f}")
        raise spice.SimulationError("ring not oscillating")
    ring_edges = measure.crossings(time, differential, 0.0)
    ring_start, final_period = steady_start(ring_edges, FINAL_PERIODS, "ring")

    # output clocks
    clock_starts = {name: clock_start(time, wave[name], stop, ring_edges, name) for name in ("clk_i", "clk_q")}

    # bias settling
    window = 3 * final_period
    settle = {}
    finals = {}
    for name in ("vbp", "vbn", "vbl", "vref"):
        grid, average = cycle_average(time, wave[name], window)
        settle[name] = settle_time(grid, average, BIAS_TOLERANCE_V)
        finals[name] = average[-1]

    # fixed current filter against its target
    grid, error = cycle_average(time, wave["nfg"] - wave["nfix"], window)
    outside = np.where(np.abs(error) > BIAS_TOLERANCE_V)[0]
    filter_settle = grid[outside[-1] + 1] if outside.size and outside[-1] + 1 < grid.size else grid[-1]
    decay = (np.abs(error) < 20e-3) & (np.abs(error) > 1e-3) & (grid < filter_settle)
    slope = np.polyfit(grid[decay], np.log(np.abs(error[decay])), 1)[0] if decay.sum() > 10 else 0.0

    # every settled figure must hold to the end of the run
    latest = max(ring_start, filter_settle, *settle.values(), *clock_starts.values())
    if latest > stop - HOLD_NS * 1e-9:
        raise spice.SimulationError(f"settled only {(stop - latest) * 1e9:.1f} ns before the end of the run")

    print(f"ring_start_ns = {ring_start * 1e9:.2f}")
    print(f"clk_i_start_ns = {clock_starts['clk_i'] * 1e9:.2f}")
    print(f"clk_q_start_ns = {clock_starts['clk_q'] * 1e9:.2f}")
    print("clocks_running = 1")
    print(f"bias_settle_ns = {max(settle['vbp'], settle['vbn'], settle['vbl']) * 1e9:.2f}")
    print(f"vbp_settle_ns = {settle['vbp'] * 1e9:.2f}")
    print(f"vbn_settle_ns = {settle['vbn'] * 1e9:.2f}")
    print(f"vbl_settle_ns = {settle['vbl'] * 1e9:.2f}")
    print(f"ring_ghz = {1e-9 / final_period:.4f}")
    print(f"ring_swing_v = {swing:.4f}")
    print(f"vbp_v = {finals['vbp']:.4f}")
    print(f"vbn_v = {finals['vbn']:.4f}")
    print(f"vref_v = {finals['vref']:.4f}")
    print(f"filter_settle_ns = {filter_settle * 1e9:.2f}")
    if slope < 0:
        print(f"filter_tau_ns = {-1e9 / slope:.3f}")
    print(f"filter_error_mv = {error[-1] * 1e3:.3f}")
    cpu = spice.cpu_seconds() - started
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        if isinstance(failure, ClockStopped):
            print("clocks_running = 0")
        print(f"startup bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
