import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import measure, spice, tuning  # noqa: E402

DECK = Template((Path(__file__).resolve().parent / "supply.cir").read_text())
RING_TARGET_GHZ = 6.0
SUPPLY_STEP = 0.01
EDGE_NS = 0.02
DIVIDER_RAMP_NS = 0.05
SETTLE_NS = 1.5
STEP_AT_NS = 3.0
WINDOW_NS = 30.0
AVERAGE_CYCLES = 8
MAX_STEPS_PS = (3, 2, 1.5)
STEADY_SPREAD = 2e-3


class Bench:
    def __init__(self):
        self.folder, self.header, netlist = spice.prepare("supply", tuning.CELLS)
        self.netlist = spice.merged_netlist(self.folder, netlist)

    def deck(self, band, vctrl, factor, stepped, stop, data, kick, max_step):
        bands = "\n".join(f"rband{k} {'vdd' if (band >> k) & 1 else '0'} band{k} 300" for k in range(3))
        return DECK.substitute(header=self.header, netlist=self.netlist, supply=supply(factor, stepped),
                               divider_supply=supply(factor, stepped, DIVIDER_RAMP_NS), bands=bands,
                               vctrl=f"{vctrl:.5f}", kick=kick, stop=f"{stop:g}", max_step=max_step,
                               data=data, done=spice.DONE)

    def ring_edges(self, name, band, vctrl, factor, stepped, stop, max_step):
        """Rising zero crossings of the differential ring output."""
        data = f"{name}.txt"
        for attempt, kick in enumerate(tuning.KICKS_V):
            try:
                spice.run(self.folder, name, self.deck(band, vctrl, factor, stepped, stop, data, kick, max_step))
                break
            except spice.SimulationError:
                # another start level gets past a balanced operating point that does not converge
                if attempt == len(tuning.KICKS_V) - 1:
                    raise
        time, columns = spice.read_table(self.folder / data)
        return measure.crossings(time, columns[:, 0] - columns[:, 1], 0.0)


def steady_frequency(edges, start, stop):
    """Mean frequency over the whole periods in [start, stop], which must be steady."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < AVERAGE_CYCLES + 1:
        raise spice.SimulationError(f"{inside.size} ring edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    periods = np.diff(inside)
    if np.ptp(periods) > STEADY_SPREAD * periods.mean():
        raise spice.SimulationError("ring period not steady before the supply step")
    return (inside.size - 1) / (inside[-1] - inside[0])


def largest_average_shift(edges, start, reference):
    """Largest relative change of the AVERAGE_CYCLES-cycle mean frequency, over every window
    that lies inside WINDOW_NS after start."""
    inside = edges[(edges >= start) & (edges <= start + WINDOW_NS * 1e-9)]
    if inside.size < AVERAGE_CYCLES + 1:
        raise spice.SimulationError(f"{inside.size} ring edges in the window after the step")
    averages = AVERAGE_CYCLES / (inside[AVERAGE_CYCLES:] - inside[:-AVERAGE_CYCLES])
    shifts = averages / reference - 1
    return shifts[np.argmax(np.abs(shifts))]


def supply(factor, stepped, ramp_ns=None):
    """Source value: vdd stepped to vdd*factor at STEP_AT_NS, or vdd*factor throughout; a ramp
    from 0 V first when ramp_ns is given."""
    start = f"0 0 {ramp_ns:g}n " if ramp_ns else "0 "
    if stepped:
        return (f"pwl({start}{{vdd}} {STEP_AT_NS:g}n {{vdd}} {STEP_AT_NS + EDGE_NS:g}n "
                f"{{vdd*{factor:g}}})")
    return f"pwl({start}{{vdd*{factor:g}}})" if ramp_ns else f"{{vdd*{factor:g}}}"


def main():
    bench = Bench()
    runner = tuning.Runner("supply", bench.folder, bench.header, bench.netlist)
    band, vlock, _ = tuning.lock_point(runner, RING_TARGET_GHZ)
    print(f"6 GHz point: band {band}, vctrl {vlock:.4f} V", file=sys.stderr)

    # step response, the slow I_fix path still held by its filter; the band decode at ff needs a
    # shorter step than tt and ss, and both step runs and the settled runs share one step
    start, step = SETTLE_NS * 1e-9, STEP_AT_NS * 1e-9
    stop = STEP_AT_NS + WINDOW_NS + EDGE_NS
    # the step up runs first, because a step that is too long stops it just after the edge (on node band0
    # at ff, where every step above the corner's longest does so)
    max_steps = (round(spice.longest_step() * 1e12, 2),) if spice.corner_name() == "ff" else MAX_STEPS_PS
    for attempt, max_step in enumerate(max_steps):
        try:
            runs = {label: bench.ring_edges(f"step_{label}", band, vlock, factor, True, stop, max_step)
                    for label, factor in (("up", 1 + SUPPLY_STEP), ("down", 1 - SUPPLY_STEP))}
            break
        except spice.SimulationError:
            if attempt == len(max_steps) - 1:
                raise
    shifts, nominal = {}, []
    for label in ("up", "down"):
        nominal.append(steady_frequency(runs[label], start, step))
        shifts[f"step_{label}"] = largest_average_shift(runs[label], step, nominal[-1])
    if abs(nominal[0] / nominal[1] - 1) > 1e-4:
        raise spice.SimulationError("the two step runs disagree before the step")

    # settled shift, every node at its operating point for the supply
    for label, factor in (("up", 1 + SUPPLY_STEP), ("down", 1 - SUPPLY_STEP)):
        edges = bench.ring_edges(f"settled_{label}", band, vlock, factor, False, STEP_AT_NS, max_step)
        shifts[f"settled_{label}"] = steady_frequency(edges, start, step) / nominal[0] - 1

    worst = max(abs(value) for value in shifts.values())
    print(f"shift_pct = {worst * 100:.4f}")
    for key, value in shifts.items():
        print(f"{key}_pct = {value * 100:.4f}")
    print(f"ring_ghz = {nominal[0] * 1e-9:.4f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vlock:.4f}")
    print(f"max_step_ps = {max_step}")

    cpu = spice.cpu_seconds()
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
