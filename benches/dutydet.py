import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import measure, spice

HERE = Path(__file__).resolve().parent
CELLS = ["dutydet"]
CLOCK_FREQUENCY = 3e9
COMPARE_PERIOD = 4e-9
EDGE = 20e-12
CHOP_AT = 0.6
CLOCKED_DELAY = 0.3e-9
STATIC_DELAY = 0.05e-9
PROBE_AFTER = 0.3e-9
# steps of 4 ps and more fail to converge on the comparator clock edge
STATIC_MAX_STEP = "1p"
CLOCKED_OFFSETS_PCT = (-0.15, 0.15)
STATIC_OFFSETS_PCT = (-5.0, -1.5, 1.5, 5.0)
MISMATCH_SEEDS = range(1, 6)
MISMATCH_VTMM = 0.01
SEARCH_SPAN_PCT = 4.0
SEARCH_STEPS = 7


def timing_fields(delay, decisions):
    stop = delay + (decisions - 1) * COMPARE_PERIOD + PROBE_AFTER + 0.05e-9
    return dict(clock_delay=f"{delay:.4e}", edge=f"{EDGE:.4e}",
                clock_low=f"{COMPARE_PERIOD / 2 - EDGE:.4e}", clock_period=f"{COMPARE_PERIOD:.4e}",
                stop=f"{stop:.4e}")


def tag(offset_pct):
    return f"{offset_pct:+.2f}".replace("+", "p").replace("-", "m").replace(".", "_")


def held(time_axis, wave, instant):
    return np.interp(instant, time_axis, wave) > spice.corner_vdd() / 2


def clocked_decisions(folder, header, netlist, offset_pct):
    """Decisions in chop phases 0 and 1 on clocks whose duty is 50 % plus the offset.

    Returns the duty offset of p against its complement, measured on the clocks, and the
    list of (chop, decision) pairs.
    """
    name = f"clocked_{tag(offset_pct)}"
    period = 1 / CLOCK_FREQUENCY
    duty = 50 + offset_pct
    vdd = spice.corner_vdd()
    chop_time = CLOCKED_DELAY + CHOP_AT * COMPARE_PERIOD
    fields = dict(timing_fields(CLOCKED_DELAY, 2), header=header, netlist=netlist, duty=f"{duty:.2f}",
                  high=f"{duty / 100 * period - EDGE:.6e}", period=f"{period:.6e}",
                  chop_time=f"{chop_time:.4e}", chop_end=f"{chop_time + EDGE:.4e}",
                  level_p=f"{vdd * duty / 100:.5f}", level_n=f"{vdd * (1 - duty / 100):.5f}",
                  data=f"{name}.txt", done=spice.DONE)
    spice.run(folder, name, Template((HERE / "dutydet_clocked.cir").read_text()).substitute(fields))
    time_axis, columns = spice.read_table(folder / f"{name}.txt")
    p, n, cmp_clk, chop, dcmp = columns.T
    if time_axis[-1] < float(fields["stop"]) * 0.999:
        raise spice.SimulationError(f"{name} ended early")

    level = vdd / 2
    start, stop = time_axis[0] + 0.1e-9, time_axis[-1]
    seen_pct = (measure.duty_pct(time_axis, p, level, start, stop)
                - measure.duty_pct(time_axis, n, level, start, stop)) / 2
    clock_rises = measure.crossings(time_axis, cmp_clk, level, "rise")
    decisions = []
    for instant in (CLOCKED_DELAY, CLOCKED_DELAY + COMPARE_PERIOD):
        rise = clock_rises[np.argmin(np.abs(clock_rises - instant))]
        if abs(rise - instant) > 0.2e-9:
            raise spice.SimulationError(f"{name}: no comparator clock edge near {instant:.3e} s")
        decisions.append((int(held(time_axis, chop, rise)), held(time_axis, dcmp, rise + PROBE_AFTER)))
    if [chop for chop, _ in decisions] != [0, 1]:
        raise spice.SimulationError(f"{name}: chop phases {decisions} are not 0 then 1")
    return seen_pct, decisions


def static_decision(folder, header, netlist, chop, offset_pct, seed, name):
    """One decision on averages settled at 50 % plus the offset, chop held."""
    mismatch = seed is not None
    # the seed line sits above the header, since ngspice keeps the first seed it reads
    fields = dict(timing_fields(STATIC_DELAY, 1), seed=f".option seed={seed}" if mismatch else "",
                  header=header, netlist=netlist, vtmm=MISMATCH_VTMM if mismatch else 0, chop=chop,
                  level_p=f"{0.5 + offset_pct / 100:.7f}", level_n=f"{0.5 - offset_pct / 100:.7f}",
                  max_step=STATIC_MAX_STEP, data=f"{name}.txt", done=spice.DONE)
    spice.run(folder, name, Template((HERE / "dutydet_static.cir").read_text()).substitute(fields))
    time_axis, columns = spice.read_table(folder / f"{name}.txt")
    if time_axis[-1] < float(fields["stop"]) * 0.999:
        raise spice.SimulationError(f"{name} ended early")
    clock_rises = measure.crossings(time_axis, columns[:, 0], spice.corner_vdd() / 2, "rise")
    if clock_rises.size != 1:
        raise spice.SimulationError(f"{name}: {clock_rises.size} comparator clock edges, expected 1")
    return held(time_axis, columns[:, 1], clock_rises[0] + PROBE_AFTER)


def trip_point(folder, header, netlist, chop, seed):
    """Duty offset at which one mismatched detector flips in one chop phase, by bisection."""
    low, high = -SEARCH_SPAN_PCT, SEARCH_SPAN_PCT
    decisions = []
    for step in range(SEARCH_STEPS):
        middle = (low + high) / 2
        decisions.append(static_decision(folder, header, netlist, chop, middle, seed,
                                         f"seed{seed}_chop{chop}_{step}"))
        if decisions[-1]:
            high = middle
        else:
            low = middle
    resolution = 2 * SEARCH_SPAN_PCT / 2 ** SEARCH_STEPS
    if abs(low + high) / 2 > SEARCH_SPAN_PCT - 2 * resolution:
        raise spice.SimulationError(f"seed {seed}: trip point in chop phase {chop} "
                                    f"lies outside ±{SEARCH_SPAN_PCT} %")
    return (low + high) / 2, decisions[0]


def main():
    start = spice.cpu_seconds()
    folder, header, netlist = spice.prepare("dutydet", CELLS)
    figures = {}

    wrong = 0
    for offset in CLOCKED_OFFSETS_PCT:
        seen_pct, decisions = clocked_decisions(folder, header, netlist, offset)
        if np.sign(seen_pct) != np.sign(offset) or abs(seen_pct - offset) > 0.05:
            raise spice.SimulationError(f"clocks reach {seen_pct:.3f} % for an offset of {offset} %")
        wrong += sum(decision != (offset > 0) for _, decision in decisions)
        figures[f"clock_offset_pct_{tag(offset)}"] = seen_pct
    for offset in STATIC_OFFSETS_PCT:
        for chop in (0, 1):
            name = f"level_{tag(offset)}_chop{chop}"
            wrong += static_decision(folder, header, netlist, chop, offset, None, name) != (offset > 0)
    figures["wrong_decisions"] = wrong
    figures["decisions"] = 2 * (len(CLOCKED_OFFSETS_PCT) + len(STATIC_OFFSETS_PCT))

    trips, balanced = {0: [], 1: []}, {}
    for seed in MISMATCH_SEEDS:
        for chop in (0, 1):
            trip, balanced[seed, chop] = trip_point(folder, header, netlist, chop, seed)
            trips[chop].append(trip)
    first = MISMATCH_SEEDS[0]
    if static_decision(folder, header, netlist, 0, 0.0, first, "seed_repeat") != balanced[first, 0]:
        raise spice.SimulationError(f"seed {first} gave a different decision when repeated")
    trips = {chop: np.array(values) for chop, values in trips.items()}
    if np.ptp(trips[0]) == 0:
        raise spice.SimulationError("every seed trips at the same duty")
    means = (trips[0] + trips[1]) / 2
    figures["offset_chop0_pct_worst"] = measure.worst_abs(trips[0])
    figures["offset_chop1_pct_worst"] = measure.worst_abs(trips[1])
    figures["offset_chop_pct_rms"] = float(np.sqrt(np.mean(np.concatenate([trips[0], trips[1]]) ** 2)))
    figures["offset_mean_pct_worst"] = measure.worst_abs(means)
    figures["offset_resolution_pct"] = 2 * SEARCH_SPAN_PCT / 2 ** SEARCH_STEPS
    figures["cpu_s"] = spice.cpu_seconds() - start
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"dutydet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
