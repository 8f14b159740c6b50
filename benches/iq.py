import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import clockpath, measure, spice, tuning  # noqa: E402

HERE = Path(__file__).resolve().parent
CELLS = ["vi", "ring", "d2c", "div2iq", "divn", "trim", "outbuf", "BUFx12f_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
SEEDS = list(range(101, 121))
VTMM = 0.01
TARGET_GHZ = 6.0
RAMP_PS = tuning.DIVIDER_RAMP_PS
STEP_PS = tuning.LONGEST_STEP_PS
SHORTER_STEPS_PS = (1.5, 1.0)
# about 50 mV on op within 10 ps
KICK = "2m"
# source stepping finds the operating point in about a tenth of the iterations of gmin stepping here
DC_OPTIONS = ("noopiter gminsteps=0", "")

# the ring's period holds from its third cycle
RING_SETTLE_NS = 0.5
# the first clk_i edge comes before the path has settled and the second can still be 0.4 deg off,
# as can any edge before 1 ns on a fast die or at ss, where the ring's period still grows for about
# 1 ns, so three edges after both are measured; the run is planned for a seed 20 % slower than the
# nominal die, whose first edge comes about 1.2 I periods after the kick
SKIPPED_I_EDGES = 2
SETTLE_NS = 1.0
MEASURED_I_EDGES = 3
FIRST_EDGE_PERIODS = 1.2
SLOW_SEED = 0.8
LONGER_RUN = 1.6
# a settled record repeats within about 0.3 deg from edge to edge, with a four-cycle pattern on a fast die
STEADY_DEG = 0.5

COLUMNS = ("op", "on", "ck", "ckb", "i", "q", "ti", "tq", "clk_i", "clk_q")
# early and late edge trains of each point along the path; the ring's are the zero crossings of op - on
STAGES = (("ring", None), ("d2c", ("ckb", "ck")), ("div2iq", ("q", "i")), ("trim", ("tq", "ti")),
          ("outbuf", ("clk_q", "clk_i")))


class SeedFailure(Exception):
    """The ring, the dividers or the outputs of one die did not run as a clock."""


class Unsettled(Exception):
    """A record that ran but was too short or not yet steady, worth one longer run.

    A record that was only short gives the length that holds the missing edges."""

    def __init__(self, message, stop_ns=None):
        super().__init__(message)
        self.stop_ns = stop_ns


def deck(header, netlist, band, vctrl, name, stop_ns, step_ps, dc_options, seed=None):
    seed_line = f".option seed={seed}" if seed is not None else ""
    fields = dict(seed=seed_line, header=header, netlist=netlist, vtmm=f"{VTMM if seed is not None else 0:g}",
                  band=band, vctrl=f"{vctrl:.5f}", ramp=f"{RAMP_PS}p", kick=KICK, dc_options=dc_options,
                  stop=f"{stop_ns:.3f}n", max_step=f"{step_ps}p", data=f"{name}.txt", done=spice.DONE,
                  **{f"bit{k}": (band >> k) & 1 for k in range(3)})
    return Template((HERE / "iq.cir").read_text()).substitute(fields)


def one_line(error):
    """An error as a single line, since a log line that starts with Error reads as a failed bench."""
    return " ".join(str(error).split())


def run_once(folder, text_of, name, stop_ns, step):
    for options in DC_OPTIONS:
        try:
            spice.run(folder, name, text_of(stop_ns, step, options))
            return
        except spice.SimulationError as error:
            if "timestep too small" in str(error).lower() or options == DC_OPTIONS[-1]:
                raise
            print(f"{name}: {one_line(error)}; run again with ngspice's own operating point search", file=sys.stderr)


def simulate(folder, text_of, name, stop_ns):
    """Waveforms of one run by column name, run again with a shorter step after a time step too small."""
    steps = [STEP_PS] + [step for step in SHORTER_STEPS_PS if step < STEP_PS]
    for number, step in enumerate(steps):
        try:
            run_once(folder, text_of, name, stop_ns, step)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or number == len(steps) - 1:
                raise
            print(f"{name}: {one_line(error)}; run again with {steps[number + 1]} ps steps", file=sys.stderr)
            continue
        time, columns = spice.read_table(folder / f"{name}.txt")
        if time[-1] < 0.999 * stop_ns * 1e-9:
            raise spice.SimulationError(f"{name} ended at {time[-1]:.4e} s, before {stop_ns} ns")
        return time, dict(zip(COLUMNS, columns.T))


def figures_of(time, waves, settle_ns):
    """Ring frequency, I/Q spacing error at the outputs and the spacing error at each point along the
    path, in degrees of the I period, over the clk_i edges after the skipped ones."""
    level = spice.corner_vdd() / 2
    difference = waves["op"] - waves["on"]
    try:
        settled_ghz = tuning.ring_frequency_ghz(time, difference, RING_SETTLE_NS * 1e-9)
    except tuning.RingFailure as failure:
        if failure.crossings < 2:
            raise SeedFailure(str(failure)) from failure
        raise Unsettled(str(failure)) from failure

    i_edges = measure.crossings(time, waves["clk_i"], level, "rise")[SKIPPED_I_EDGES:]
    i_edges = i_edges[i_edges >= settle_ns * 1e-9]
    if i_edges.size < MEASURED_I_EDGES:
        if i_edges.size == 0 and np.ptp(waves["clk_i"][time > RING_SETTLE_NS * 1e-9]) < level:
            raise SeedFailure("clk_i does not toggle")
        missing = MEASURED_I_EDGES - i_edges.size
        raise Unsettled(f"{i_edges.size} clk_i edges after the first {SKIPPED_I_EDGES} and after {settle_ns} ns, "
                        f"{MEASURED_I_EDGES} needed", 1e9 * time[-1] + (missing + 0.5) * 2 / settled_ghz)
    period = float(np.mean(np.diff(i_edges)))
    start, stop = i_edges[0] - 0.5 * period, time[-1]
    ring_edges = measure.crossings(time, difference, 0.0, "rise")
    ring_edges = ring_edges[ring_edges >= start]
    if ring_edges.size < 2:
        raise Unsettled(f"{ring_edges.size} ring crossings over the measured edges")
    ring_ghz = 1e-9 * (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])

    clock_ghz = {label: tuning.clock_frequency_ghz(time, waves[label], level, start) for label in ("i", "q", "clk_q")}
    clock_ghz["clk_i"] = 1e-9 / period
    stopped = [label for label, ghz in clock_ghz.items() if not np.isfinite(ghz)]
    if stopped:
        raise SeedFailure(f"{', '.join(stopped)} not toggling, ring at {ring_ghz:.4f} GHz")
    wrong = [f"{label} at {ghz:.4f} GHz" for label, ghz in clock_ghz.items()
             if abs(ghz - ring_ghz / 2) > tuning.IQ_TOLERANCE * ring_ghz / 2]
    if wrong:
        raise Unsettled(", ".join(wrong) + f", ring at {ring_ghz:.4f} GHz")

    q_edges = measure.crossings(time, waves["clk_q"], level, "rise")
    q_edges = q_edges[q_edges >= start]
    try:
        error = measure.spacing_error_deg(i_edges, q_edges, period)
    except ValueError as failure:
        raise Unsettled(f"clk_i and clk_q: {failure}") from failure
    edge_errors = clockpath.quadrature_errors_deg(q_edges, i_edges, period)
    if np.ptp(edge_errors) > STEADY_DEG:
        raise Unsettled(f"spacing moves by {np.ptp(edge_errors):.2f} deg over the measured edges "
                        f"({edge_errors[0]:+.2f} to {edge_errors[-1]:+.2f} deg)")

    points = {}
    for stage, pair in STAGES:
        if pair is None:
            early = measure.crossings(time, difference, 0.0, "fall")
            late = measure.crossings(time, difference, 0.0, "rise")
        else:
            early = measure.crossings(time, waves[pair[0]], level, "rise")
            late = measure.crossings(time, waves[pair[1]], level, "rise")
        early = early[early >= start - 0.5 * period]
        late = late[(late >= start) & (late <= stop)]
        try:
            points[stage] = float(np.mean(clockpath.quadrature_errors_deg(early, late, period)))
        except ValueError as failure:
            raise Unsettled(f"{stage}: {failure}") from failure
    return dict(ring_ghz=ring_ghz, error=error, points=points, edges=i_edges.size)


def measured(folder, text_of, name, stop_ns):
    """Figures of one die, run once more with a longer settle and record when it was short or not steady."""
    settle_ns = SETTLE_NS
    for attempt in range(2):
        time, waves = simulate(folder, text_of, name, stop_ns)
        try:
            return figures_of(time, waves, settle_ns)
        except Unsettled as reason:
            if attempt:
                raise SeedFailure(str(reason)) from reason
            if reason.stop_ns:
                stop_ns = round(reason.stop_ns, 2)
            else:
                settle_ns, stop_ns = LONGER_RUN * settle_ns, round(LONGER_RUN * stop_ns, 2)
            print(f"{name}: {reason}; run again to {stop_ns} ns and measure after {settle_ns:.1f} ns",
                  file=sys.stderr)


def increments(points):
    """Share of each stage in the spacing error at the outputs."""
    shares, previous = {}, 0.0
    for stage, _ in STAGES:
        shares[stage] = points[stage] - previous
        previous = points[stage]
    return shares


def describe(result):
    shares = increments(result["points"])
    return (f"{result['error']:+.3f} deg, ring {result['ring_ghz']:.4f} GHz, {result['edges']} I edges; "
            + ", ".join(f"{stage} {share:+.2f}" for stage, share in shares.items()))


def main():
    start = spice.cpu_seconds()
    folder, header, netlist = spice.prepare("iq", CELLS)
    merged = spice.merged_netlist(folder, netlist)

    # lock point and the whole path on the nominal die, joined
    runner = tuning.Runner("iq", folder, header, merged)
    band, vlock, _ = tuning.lock_point(runner, TARGET_GHZ)
    lock_cpu = spice.cpu_seconds() - start
    i_period_ns = 2 / (SLOW_SEED * TARGET_GHZ)
    planned_ns = round((FIRST_EDGE_PERIODS + SKIPPED_I_EDGES + MEASURED_I_EDGES - 1 + 0.25) * i_period_ns, 2)

    def nominal_text(stop_ns, step, options):
        return deck(header, merged, band, vlock, "nominal", stop_ns, step, options)

    try:
        nominal = measured(folder, nominal_text, "nominal", planned_ns)
    except SeedFailure as failure:
        raise spice.SimulationError(f"nominal die at band {band}, {vlock:.4f} V: {failure}") from failure
    nominal_cpu = spice.cpu_seconds() - start - lock_cpu
    print(f"lock point band {band}, vctrl {vlock:.4f} V; nominal die {describe(nominal)}; "
          f"lock search {lock_cpu:.0f} CPU s, nominal path {nominal_cpu:.0f} CPU s", file=sys.stderr)

    # every seed on the unjoined netlist
    results, failures = {}, {}
    for seed in SEEDS:
        seed_start = spice.cpu_seconds()

        def seed_text(stop_ns, step, options, seed=seed):
            return deck(header, netlist, band, vlock, f"s{seed}", stop_ns, step, options, seed=seed)

        try:
            results[seed] = measured(folder, seed_text, f"s{seed}", planned_ns)
            outcome = describe(results[seed])
        except SeedFailure as failure:
            failures[seed] = str(failure)
            outcome = f"failed: {failure}"
        print(f"seed {seed}: {outcome}; {spice.cpu_seconds() - seed_start:.1f} CPU s", file=sys.stderr)

    if len({round(result["ring_ghz"], 6) for result in results.values()}) < min(2, len(results)):
        raise spice.SimulationError("every seed ran the ring at the same frequency, so no seed drew its own offsets")

    # a seed that failed is counted here and leaves its own figure out
    errors = np.array([result["error"] for result in results.values()])
    if errors.size:
        worst = max(results, key=lambda seed: abs(results[seed]["error"]))
        print(f"error_deg = {np.abs(errors).max():.3f}")
        print(f"error_deg_worst_seed = {worst}")
        print(f"error_deg_mean = {errors.mean():.3f}")
    if errors.size > 1:
        print(f"error_deg_sigma = {errors.std(ddof=1):.3f}")
        for stage, _ in STAGES:
            shares = [increments(result["points"])[stage] for result in results.values()]
            print(f"{stage}_mean_deg = {np.mean(shares):.3f}")
            print(f"{stage}_sigma_deg = {np.std(shares, ddof=1):.3f}")
    print(f"failed_seeds = {len(failures)}")
    print(f"seeds = {len(SEEDS)}")
    for seed, result in results.items():
        print(f"error_deg_s{seed} = {result['error']:.3f}")
    print(f"nominal_error_deg = {nominal['error']:.3f}")
    ring = [result["ring_ghz"] for result in results.values()]
    if ring:
        print(f"ring_ghz_min = {min(ring):.4f}")
        print(f"ring_ghz_max = {max(ring):.4f}")
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vlock:.4f}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"iq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
