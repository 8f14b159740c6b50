"""Clock sources, the ring's top frequency and edge checks for the clock-path benches."""

import numpy as np

from fellowphase import spice, tuning

TOP_BAND = 7
TOP_VCTRL = 0.50
TOP_MARGIN = 1.1
RING_LOW = 0.01
RING_HIGH = 0.25
SOURCE_OHMS = 300
# band and vctrl points, beside the top one, where the divider once followed ck at the ring's own swing;
# a point below band 7 costs about 40 CPU s, so the benches run band 7 only
RING_POINTS = {
    "d2c": {"tt": [(7, 0.35)], "ss": [(7, 0.20)], "ff": [(7, 0.20)]},
    "div2iq": {"tt": [(7, 0.20)], "ss": [(7, 0.408)], "ff": []},
}


def ring_top(bench, folder, header, netlist, runner=None):
    """Ring frequency at the top band and the top of the control window, from one run, with
    the lowest and highest level of one ring output there.

    The netlist must hold the tuning cells and be joined for a run without mismatch.
    """
    if runner is None:
        runner = tuning.Runner(bench, folder, header, netlist)
    ghz = runner.frequency(TOP_BAND, TOP_VCTRL)[0]
    time, columns = spice.read_table(folder / f"b{TOP_BAND}_v{round(TOP_VCTRL * 1e4):04d}.txt")
    output = columns[time >= tuning.SETTLE_NS * 1e-9, 0]
    if output.size < 100 or np.ptp(output) <= 0:
        raise spice.SimulationError("no ring output swing in the top run")
    return ghz * 1e9, float(output.min()), float(output.max())


def ring_divide_errors(runner, points):
    """Points run so far, plus the given ones, where i or q does not run at half the ring."""
    for band, vctrl in points:
        if (band, vctrl) not in runner.iq:
            runner.frequency(band, vctrl)
    return tuning.divider_errors(runner)


def ring_sources(frequency, low, high):
    """Complementary ring-like outputs between two levels behind the ring's source resistance."""
    offset = (low + high) / 2
    amplitude = (high - low) / 2
    return (f"vip ip_src 0 sin({offset:.5f} {amplitude:.5f} {frequency:.6e} 0 0 0)\n"
            f"vin in_src 0 sin({offset:.5f} {amplitude:.5f} {frequency:.6e} 0 0 180)\n"
            f"rip ip_src ip {SOURCE_OHMS}\n"
            f"rin in_src in {SOURCE_OHMS}\n"
            "cwip ip 0 {cwire}\ncwin in 0 {cwire}\n")


def supply_ramp():
    # the dynamic latches have no DC operating point, so the supply starts from zero under uic
    return "vdd vdd 0 pwl(0 0 50p {vdd})\n"


def edge_errors(reference, edges, ratio=1):
    """Missed and extra edges against a reference edge train.

    Every window of ratio reference periods, centred on the median delay from the
    last reference edge to an edge, must hold exactly one edge. Returns the sum
    of |edges in a window - 1| over every whole window.
    """
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.ndim != 1 or edges.ndim != 1:
        raise ValueError("edge trains must be one-dimensional")
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise ValueError("ratio must be a positive integer")
    if reference.size < 2 * ratio + 1:
        raise ValueError(f"{reference.size} reference edges cannot hold two windows of {ratio}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(edges))):
        raise ValueError("edge trains must be finite")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge trains must be strictly increasing")
    if edges.size == 0:
        return reference.size // ratio - 1

    period = float(np.median(np.diff(reference)))
    preceding = np.searchsorted(reference, edges) - 1
    inside = preceding >= 0
    if not np.any(inside):
        return reference.size // ratio - 1
    delay = float(np.median(edges[inside] - reference[preceding[inside]]))

    bounds = reference[::ratio] + delay - period / 2
    bounds = bounds[(bounds >= reference[0]) & (bounds <= reference[-1])]
    counts = np.diff(np.searchsorted(edges, bounds))
    return int(np.sum(np.abs(counts - 1)))
