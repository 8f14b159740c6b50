import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import measure, spice  # noqa: E402

BENCH = "divn"
CELLS = ["divn", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
RATIOS = {0: 8, 1: 10, 2: 12, 3: 12}
UNUSED_STATES = {0: ["001", "011", "101", "111"], 1: ["010", "101", "111"], 2: ["010", "101"]}
RESET_START_STATE = "010"
TEST_GHZ = 4.6
RECOVERY_LIMIT = 2
SETTLED_INTERVALS = 2
RUN_PERIODS = 4.5
RESET_NS = 0.6
SELECT_SEQUENCE = [0, 2, 1, 3, 0]
LOW_GHZ = 2.0
TOP_GHZ = 12.0
SEARCH_STEPS = 3
SWEEP_SELECT = 0
SWEEP_CLOCKS = 32
FINE_STEP = 3e-12
COARSE_STEP = 5e-12
GUARD_TAU = 12e-12
HOLD_SECONDS = 0.5e-9
GUARD = Path(__file__).resolve().parent.parent / "fellowphase" / "step_guard.va"
EDGE = 15e-12
SOURCE_OHMS = 300

cpu_seconds = 0.0
simulated_ns = 0.0


def header_lines(header, netlist):
    return [f".include {header}", f".include {netlist}", ".param vtmm=0", "vdd vdd 0 {vdd}"]


def guard_lines(watched):
    """Step guards on the clock source and the en and div_sel drives, two nodes a guard."""
    nodes = list(watched) + list(watched[-1:]) * (len(watched) % 2)
    lines = [f"Nguard{index} {nodes[2 * index]} {nodes[2 * index + 1]} step_guard"
             for index in range(len(nodes) // 2)]
    return lines + [f".model step_guard step_guard tau={GUARD_TAU:.1e} fine={FINE_STEP:.1e} "
                    f"middle={FINE_STEP:.1e} coarse={COARSE_STEP:.1e} hold={HOLD_SECONDS:.1e}"]


def control_lines(name, stop, vectors):
    # dynamic nodes have no DC path while the clock is static, and the operating point fails at ff without the shunt
    # a 5 ps step stopped on the clock driver at ff and a 10 ps step between edges stopped it at tt once
    # divn had its clock buffer, so the step is held at 3 ps for about 60 ps after every source edge and
    # grows to 5 ps only in between
    return [
        ".option method=trap rshunt=1e10",
        f".tran 1p {stop:.4g} 0 {COARSE_STEP:.0e}",
        ".control",
        f"pre_osdi {spice.compiled(GUARD)}",
        "run",
        f"wrdata {name}.txt " + " ".join(f"v({vector})" for vector in vectors),
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ]


def instance_lines(tag, source, en, select, vdd):
    """One divider with its own clock driver pair, select drive and two-inverter fb load."""
    lines = [
        f"xdrv1_{tag} 0 vdd {source} clkb_{tag} INVx2_ASAP7_75t_R",
        f"xdrv2_{tag} 0 vdd clkb_{tag} clk_{tag} INVx4_ASAP7_75t_R",
        f"xdut_{tag} clk_{tag} en_{tag} sel0_{tag} sel1_{tag} fb_{tag} vdd 0 divn",
        f"xload1_{tag} 0 vdd fb_{tag} fbl1_{tag} INVx1_ASAP7_75t_R",
        f"xload2_{tag} 0 vdd fb_{tag} fbl2_{tag} INVx1_ASAP7_75t_R",
        f"ren_{tag} en_{tag} ens_{tag} {SOURCE_OHMS}",
        f"ven_{tag} ens_{tag} 0 {en}",
    ]
    for bit in (0, 1):
        lines += [f"rsel{bit}_{tag} sel{bit}_{tag} sels{bit}_{tag} {SOURCE_OHMS}",
                  f"vsel{bit}_{tag} sels{bit}_{tag} 0 {select(bit)}"]
    return lines


def state_ic(tag, state, vdd):
    """Initial counter state, written as Q0 Q1 Q2; the stored nodes are the inverted outputs."""
    values = [f"v(xdut_{tag}.qb{bit})={vdd * (1 - int(state[bit]))}" for bit in range(3)]
    values += [f"v(xdut_{tag}.pre_qb)={vdd}", f"v(xdut_{tag}.rt_qb)={vdd}"]
    return ".ic " + " ".join(values)


def pwl_steps(steps, vdd):
    """PWL text for a logic level that changes at the given (time, level) steps."""
    points = [(0.0, steps[0][1])]
    for time, level in steps[1:]:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return "pwl(" + " ".join(f"{time:.4g} {level * vdd:.4g}" for time, level in points) + ")"


def simulate(name, lines, vectors, stop, watched):
    global cpu_seconds, simulated_ns
    folder, header, netlist = spice.prepare(BENCH, CELLS)
    deck = "\n".join([f"divn {name}"] + header_lines(header, netlist) + lines + guard_lines(watched)
                     + control_lines(name, stop, vectors)) + "\n"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(folder, name, deck)
    if "non-existent node" in log:
        raise spice.SimulationError(f"{name}: an initial condition names a node that divn no longer has")
    cpu_seconds += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    simulated_ns += stop * 1e9
    time, values = spice.read_table(folder / f"{name}.txt")
    return time, values


def launch_indices(clock_edges, fb_edges):
    """Index of the clk edge that launched each fb edge (the last clk edge before it)."""
    return np.searchsorted(clock_edges, fb_edges) - 1


def recovery(clock_edges, fb_edges, release, stop, ratio):
    """Recovery in fb periods from release, or None when fb never settles to the ratio."""
    window = fb_edges[(fb_edges > release) & (fb_edges <= stop)]
    if window.size < SETTLED_INTERVALS + 1:
        return None
    launches = launch_indices(clock_edges, window)
    counts = np.diff(launches)
    wrong = np.flatnonzero(counts != ratio)
    first_good = 0 if wrong.size == 0 else wrong[-1] + 1
    if counts.size - first_good < SETTLED_INTERVALS:
        return None
    release_index = np.searchsorted(clock_edges, release)
    return (launches[first_good] - release_index) / ratio


def clock_to_fb(clock_edges, fb_edges, start, stop):
    edges = fb_edges[(fb_edges > start) & (fb_edges <= stop)]
    launches = launch_indices(clock_edges, edges)
    return edges - clock_edges[launches]


def recovery_runs(vdd, results):
    period = 1 / (TEST_GHZ * 1e9)
    for select, states in UNUSED_STATES.items():
        ratio = RATIOS[select]
        stop = RESET_NS * 1e-9 + RUN_PERIODS * ratio * period
        source = f"vclk src 0 pulse(0 {vdd} 50p {EDGE} {EDGE} {period / 2 - EDGE:.4g} {period:.4g})"
        lines = [source]
        cases = [(state, f"s{state}", 0.0) for state in states]
        cases.append((RESET_START_STATE, "reset", RESET_NS * 1e-9))
        for state, tag, release in cases:
            en = pwl_steps([(0, 0), (release, 1)], vdd) if release > 0 else f"{vdd}"
            lines += instance_lines(tag, "src", en, lambda bit: ((select >> bit) & 1) * vdd, vdd)
            lines.append(state_ic(tag, state, vdd))
        vectors = [name for _, tag, _ in cases for name in (f"clk_{tag}", f"fb_{tag}")]
        time, values = simulate(f"recovery_{ratio}", lines, vectors, stop, ["src", "ens_reset"])
        for index, (state, tag, release) in enumerate(cases):
            clock_edges = measure.crossings(time, values[:, 2 * index], vdd / 2)
            fb_edges = measure.crossings(time, values[:, 2 * index + 1], vdd / 2)
            early = int(np.count_nonzero(fb_edges <= release)) if release > 0 else 0
            cycles = recovery(clock_edges, fb_edges, release, stop, ratio)
            results.append(dict(case=f"/{ratio} {tag}", cycles=cycles, early=early,
                                delays=clock_to_fb(clock_edges, fb_edges, release, stop)))


def select_run(vdd, results):
    period = 1 / (TEST_GHZ * 1e9)
    changes, time = [], RESET_NS * 1e-9
    for select in SELECT_SEQUENCE:
        changes.append((time, select))
        time += (RUN_PERIODS - 0.13) * RATIOS[select] * period
    stop = time
    en = pwl_steps([(0, 0), (RESET_NS * 1e-9, 1)], vdd)
    lines = [f"vclk src 0 pulse(0 {vdd} 50p {EDGE} {EDGE} {period / 2 - EDGE:.4g} {period:.4g})"]

    def select_drive(bit):
        steps = [(start, (select >> bit) & 1) for start, select in changes]
        return pwl_steps([(0, steps[0][1])] + steps[1:], vdd)

    lines += instance_lines("sel", "src", en, select_drive, vdd)
    lines.append(state_ic("sel", RESET_START_STATE, vdd))
    time, values = simulate("select", lines, ["clk_sel", "fb_sel"], stop,
                            ["src", "ens_sel", "sels0_sel", "sels1_sel"])
    clock_edges = measure.crossings(time, values[:, 0], vdd / 2)
    fb_edges = measure.crossings(time, values[:, 1], vdd / 2)
    ends = [start for start, _ in changes[1:]] + [stop]
    for (start, select), end in zip(changes, ends):
        ratio = RATIOS[select]
        cycles = recovery(clock_edges, fb_edges, start, end, ratio)
        early = int(np.count_nonzero(fb_edges <= start)) if start == changes[0][0] else 0
        results.append(dict(case=f"div_sel {select} at {start * 1e9:.2f} ns", cycles=cycles, early=early,
                            delays=clock_to_fb(clock_edges, fb_edges, start, end)))


def sweep_run(vdd, name, frequencies):
    """Clock stepped through the frequencies in GHz; each step passes when its last intervals hold the ratio."""
    ratio = RATIOS[SWEEP_SELECT]
    points, segments, time = [(0.0, 0.0)], [], 50e-12
    for ghz in frequencies:
        period = 1 / (ghz * 1e9)
        segments.append((time, time + SWEEP_CLOCKS * period))
        for _ in range(SWEEP_CLOCKS):
            points += [(time, 0.0), (time + EDGE, vdd), (time + period / 2, vdd), (time + period / 2 + EDGE, 0.0)]
            time += period
    stop = time + 50e-12
    source = "vclk src 0 pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"
    lines = [source] + instance_lines("sweep", "src", f"{vdd}",
                                      lambda bit: ((SWEEP_SELECT >> bit) & 1) * vdd, vdd)
    lines.append(state_ic("sweep", "000", vdd))
    time, values = simulate(name, lines, ["clk_sweep", "fb_sweep"], stop, ["src"])
    clock_edges = measure.crossings(time, values[:, 0], vdd / 2)
    fb_edges = measure.crossings(time, values[:, 1], vdd / 2)
    passed = []
    for start, end in segments:
        edges = fb_edges[(fb_edges > start) & (fb_edges <= end + 30e-12)]
        counts = np.diff(launch_indices(clock_edges, edges))
        passed.append(counts.size >= SETTLED_INTERVALS and bool(np.all(counts[-SETTLED_INTERVALS:] == ratio)))
    return passed


def fmax_search(vdd):
    """Pass or fail at each clock tried: the low end, the test clock and the top in one run, then bisection."""
    frequencies = [LOW_GHZ, TEST_GHZ, TOP_GHZ]
    tried = list(zip(frequencies, sweep_run(vdd, "sweep", frequencies)))
    low, high = TEST_GHZ, TOP_GHZ
    if tried[0][1] and tried[1][1] and not tried[2][1]:
        for step in range(SEARCH_STEPS):
            middle = round((low + high) / 2, 1)
            passed = sweep_run(vdd, f"search_{step}", [middle])[0]
            tried.append((middle, passed))
            low, high = (middle, high) if passed else (low, middle)
    return sorted(tried)


def main():
    started = spice.cpu_seconds()
    vdd = spice.corner_vdd()
    results = []
    recovery_runs(vdd, results)
    select_run(vdd, results)
    tried = fmax_search(vdd)

    errors = 0
    for result in results:
        failed = result["cycles"] is None or result["cycles"] > RECOVERY_LIMIT or result["early"] > 0
        errors += failed
        shown = "never" if result["cycles"] is None else f"{result['cycles']:.2f}"
        print(f"# {result['case']}: recovery {shown} fb periods, fb edges in reset {result['early']}"
              + ("  FAILED" if failed else ""))
    for ghz, ok in tried:
        print(f"# fmax search {ghz:.1f} GHz: {'pass' if ok else 'FAILED'}")

    fmax = 0.0
    for ghz, ok in tried:
        if not ok:
            break
        fmax = ghz
    low_ok = tried[0][1]
    delays = np.concatenate([result["delays"] for result in results])
    recovered = [result["cycles"] for result in results if result["cycles"] is not None]
    cpu = spice.cpu_seconds() - started

    print(f"ratio_errors = {errors}")
    print(f"recover_cycles_max = {max(recovered) if recovered else -1:.2f}")
    print(f"reset_fb_edges = {sum(result['early'] for result in results)}")
    print(f"fmax_ghz = {fmax:.1f}")
    print(f"clk_to_fb_ps = {np.mean(delays) * 1e12:.2f}")
    print(f"clk_to_fb_spread_ps = {np.ptp(delays) * 1e12:.2f}")
    print(f"cpu_s_per_ns = {cpu_seconds / simulated_ns:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    if errors or fmax < TEST_GHZ or not low_ok:
        sys.exit(1)


if __name__ == "__main__":
    main()
