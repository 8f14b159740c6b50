import re
import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice, tuning  # noqa: E402

SEEDS = list(range(101, 121))
VTMM = 0.01
TARGET_GHZ = 6.0
LOW_V, HIGH_V = tuning.WINDOW_V
# each end of the range and the release operating points are benches of their own, run by argument,
# so that none of them runs past the CPU budget of one bench
BENCHES = {"high": "ring_mismatch", "low": "ring_mismatch_low", "release": "ring_mismatch_release"}
POINTS = {"high": (7, HIGH_V, "iq_max_ghz"), "low": (0, LOW_V, "iq_min_ghz")}
# band 0 at 0.20 V has the least excess gain, and its period still grows 15 % between 0.6 and 1.7 ns at ss
SETTLE_NS = {7: tuning.SEARCH_SETTLE_NS, 0: tuning.LOCK_SETTLE_NS}
# seven periods give the six ring crossings that a frequency needs, and the window is planned for a
# seed 25 % slower than the nominal die, since band 0 runs about 30 % slow on some seeds at ff
PERIODS = 7
SLOW_SEED = 0.75
# a ring with little excess gain grows from its kick for about 3 ns before its period holds (seed 103, band 0 at tt)
RETRY_SETTLE_NS = 3.5
# a seed can stop on "timestep too small" at band0 where the nominal die runs, and passes with a shorter step
SHORTER_STEPS_PS = (1.5, 1.0)
NOMINAL_MEASURE_NS = 4.5
NOMINAL_STEP_PS = min(tuning.LONGEST_STEP_PS, 1.6)

# the operating points keep the sources, resistors and the vi and ring instances of the ring point deck,
# so they follow its ports; the unpowered dividers of that deck make its DC matrix singular at ff
BIAS_CELLS = ("vi", "ring")
RELEASE_STEPS = 4
# the released point finds no solution at ff without a shunt on every node; 1e12 ohm moves the I_fix
# filter node by under 1 uV, and the larger shunts that some seeds need at ff move the released tail
# current by about 0.02 % (1e11) and 0.25 % (1e10)
SHUNTS_OHM = (1e12, 1e11, 1e10)
# bias_fast is swept from high to low, and the seeds start from the nominal die's node voltages, because
# some seeds at ff find no operating point from scratch
OPERATING_POINT = """.option rshunt=$shunt
$nodeset
.control
$dump
dc vfast $vdd 0 -$step
wrdata $data i(vring)
echo $done
.endc
.end
"""


def plan(ghz):
    """Longest step (ps) and window (ns) for seeds of a ring that runs at ghz on the nominal die."""
    step = min(tuning.LONGEST_STEP_PS, max(1.0, round(1e3 / (1.1 * ghz * tuning.POINTS_PER_CYCLE), 1)))
    return step, round(PERIODS / (SLOW_SEED * ghz), 2)


def stepped_frequency(runner, band, vctrl, settle_ns, measure_ns, step):
    """Ring frequency in GHz, with shorter steps after a stop on a time step too small."""
    steps = [step] + [shorter for shorter in SHORTER_STEPS_PS if shorter < step]
    for attempt, max_step_ps in enumerate(steps):
        try:
            return runner.frequency(band, vctrl, settle_ns=settle_ns, measure_ns=measure_ns,
                                    max_step_ps=max_step_ps)[0]
        except tuning.RingFailure:
            raise
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(steps) - 1:
                raise
            print(f"seed {runner.seed}, band {band} at {vctrl:.2f} V: {error}; run again with "
                  f"{steps[attempt + 1]} ps steps", file=sys.stderr)


def range_point(runner, band, vctrl, expected_ghz):
    """Ring and I/Q frequencies in GHz, or a reason why the point fails.

    A ring that only ran slower than planned is run again over twice the window, and one whose
    period had not settled or whose i and q ran at another ratio gets a longer settle. A stopped
    ring and an i or q that never toggles fail at once."""
    step, window = plan(expected_ghz)
    settle_ns, measure_ns = SETTLE_NS[band], window
    for attempt in range(2):
        try:
            ghz = stepped_frequency(runner, band, vctrl, settle_ns, measure_ns, step)
        except tuning.RingFailure as error:
            reason = str(error)
            if error.crossings < 2 or attempt:
                return None, None, None, reason
            if error.crossings < 6:
                measure_ns = 2 * window
            else:
                settle_ns = RETRY_SETTLE_NS
        else:
            i_ghz, q_ghz = runner.iq[(band, vctrl)]
            if all(abs(clock - ghz / 2) <= tuning.IQ_TOLERANCE * ghz / 2 for clock in (i_ghz, q_ghz)):
                return ghz, i_ghz, q_ghz, None
            reason = f"i at {i_ghz:.4f} GHz, q at {q_ghz:.4f} GHz, ring at {ghz:.4f} GHz"
            if not np.isfinite(i_ghz + q_ghz) or attempt:
                return None, None, None, reason
            settle_ns = RETRY_SETTLE_NS
        print(f"seed {runner.seed}, band {band} at {vctrl:.2f} V: {reason}; run again with {settle_ns} ns "
              f"settle and {measure_ns} ns window", file=sys.stderr)


def bias_line(line):
    words = line.split()
    if not words or words[0].startswith("*"):
        return True
    first = words[0][0].lower()
    if first == ".":
        return words[0].lower() not in (".ic", ".tran", ".save")
    if first == "x":
        return words[-1].lower() in BIAS_CELLS
    return first in "vr"


def tail_currents(runner, band, vctrl, start=None):
    """Ring supply current in uA with bias_fast high and after it falls, DC at band and vctrl.

    Without start the node voltages of the high point are returned too, and with them as start
    they seed the sweep."""
    name = f"tail_s{runner.seed}" if runner.seed is not None else "tail_nominal"
    text = runner.deck(band, vctrl, f"{name}.txt", tuning.KICKS_V[0], tuning.LONGEST_STEP_PS, 1.0, 1.0)
    circuit = [line for line in text.split("\n.control\n")[0].splitlines() if bias_line(line)]
    nodeset = "".join(f".nodeset v({node})={volts:.9g}\n" for node, volts in (start or {}).items())
    dump = "" if start else f"alter vfast dc = {spice.corner_vdd():g}\nop\nprint all > {name}_nodes.txt"
    vdd = spice.corner_vdd()
    for shunt in SHUNTS_OHM:
        control = Template(OPERATING_POINT).substitute(
            shunt=f"{shunt:g}", vdd=f"{vdd:g}", step=f"{vdd / RELEASE_STEPS:g}", nodeset=nodeset, dump=dump,
            data=f"{name}.txt", done=spice.DONE)
        try:
            spice.run(runner.folder, name, "\n".join(circuit) + "\n" + control)
            break
        except spice.SimulationError as error:
            if shunt == SHUNTS_OHM[-1]:
                raise
            print(f"{name}: {error}; run again with rshunt={shunt / 10:g}", file=sys.stderr)

    sweep = np.loadtxt(runner.folder / f"{name}.txt", ndmin=2)
    if sweep.shape[0] != RELEASE_STEPS + 1 or abs(sweep[0, 0] - vdd) > 1e-6 or abs(sweep[-1, 0]) > 1e-6:
        raise spice.SimulationError(f"{name}: bias_fast sweep incomplete ({sweep.shape[0]} points)")
    fast, released = sweep[0, 1] * 1e6, sweep[-1, 1] * 1e6
    if fast <= 0 or released <= 0:
        raise spice.SimulationError(f"{name}: ring supply current {fast:.1f} / {released:.1f} uA is not positive")
    if start:
        return fast, released, None
    # device-internal nodes carry a # and take no nodeset
    listing = (runner.folder / f"{name}_nodes.txt").read_text()
    nodes = {node: float(volts) for node, volts in re.findall(r"^([A-Za-z0-9_.]+) = ([-+0-9.eE]+)\s*$", listing, re.M)}
    if not nodes:
        raise spice.SimulationError(f"{name}: no node voltages in {name}_nodes.txt")
    return fast, released, nodes


def shift_pct(fast, released):
    return 100 * (released - fast) / fast


def nominal_point(nominal, band, vctrl):
    """Ring frequency of the nominal die in GHz (or that of the nominal window) and its I/Q frequency or None."""
    try:
        ghz = nominal.frequency(band, vctrl, settle_ns=SETTLE_NS[band], measure_ns=NOMINAL_MEASURE_NS,
                                max_step_ps=NOMINAL_STEP_PS)[0]
    except tuning.RingFailure as error:
        # the seeds then get the nominal window, and their own failures are counted
        print(f"nominal band {band} at {vctrl:.2f} V: {error}", file=sys.stderr)
        return PERIODS / NOMINAL_MEASURE_NS, None
    i_ghz, q_ghz = nominal.iq[(band, vctrl)]
    print(f"nominal band {band} at {vctrl:.2f} V: ring {ghz:.4f} GHz, i {i_ghz:.4f}, q {q_ghz:.4f}", file=sys.stderr)
    return ghz, (i_ghz + q_ghz) / 2 if np.isfinite(i_ghz + q_ghz) else None


def range_bench(end):
    bench, (band, vctrl, name) = BENCHES[end], POINTS[end]
    start = spice.cpu_seconds()
    folder, header, netlist = spice.prepare(bench, tuning.CELLS)
    merged = spice.merged_netlist(folder, netlist)
    expected, nominal_iq = nominal_point(tuning.Runner(bench, folder, header, merged), band, vctrl)
    nominal_cpu = spice.cpu_seconds() - start

    # every seed on the unjoined netlist
    figures, rings, failures, point_cpu = {}, {}, {}, []
    for seed in SEEDS:
        runner = tuning.Runner(bench, folder, header, netlist, seed=seed, vtmm=VTMM)
        point_start = spice.cpu_seconds()
        ghz, i_ghz, q_ghz, reason = range_point(runner, band, vctrl, expected)
        point_cpu.append(spice.cpu_seconds() - point_start)
        if reason:
            failures[seed] = reason
            print(f"seed {seed} failed: band {band} at {vctrl:.2f} V: {reason}, {point_cpu[-1]:.1f} CPU s",
                  file=sys.stderr)
            continue
        figures[seed], rings[seed] = (i_ghz + q_ghz) / 2, ghz
        print(f"seed {seed}: band {band} at {vctrl:.2f} V {figures[seed]:.4f} GHz (ring {ghz:.4f}, i {i_ghz:.4f}, "
              f"q {q_ghz:.4f}), {point_cpu[-1]:.1f} CPU s", file=sys.stderr)

    # a seed line that never reached ngspice would repeat one die
    if len(rings) > 1 and np.ptp(list(rings.values())) == 0:
        raise spice.SimulationError("every seed ran its ring at the same frequency")

    # a point that no seed ran leaves its figure out, so its row cannot pass
    if figures:
        worst = min if end == "high" else max
        print(f"{name}_worst = {worst(figures.values()):.4f}")
    print(f"failed_seeds = {len(failures)}")
    print(f"seeds = {len(SEEDS)}")
    if nominal_iq is not None:
        print(f"{name}_nominal = {nominal_iq:.4f}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    print(f"CPU s: nominal die {nominal_cpu:.0f}, band {band} points {sum(point_cpu):.0f}", file=sys.stderr)


def release_bench():
    start = spice.cpu_seconds()
    folder, header, netlist = spice.prepare(BENCHES["release"], tuning.CELLS)
    merged = spice.merged_netlist(folder, netlist)
    nominal = tuning.Runner(BENCHES["release"], folder, header, merged)
    band, vlock, _ = tuning.lock_point(nominal, TARGET_GHZ)
    lock_cpu = spice.cpu_seconds() - start
    fast, released, nominal_nodes = tail_currents(nominal, band, vlock)
    nominal_shift = shift_pct(fast, released)
    print(f"lock point band {band}, vctrl {vlock:.4f} V; nominal tail {fast:.1f} uA fast, {released:.1f} uA "
          f"released ({nominal_shift:+.3f} %)", file=sys.stderr)

    # every seed on the unjoined netlist
    tails, shifts, point_cpu = [], [], []
    for seed in SEEDS:
        runner = tuning.Runner(BENCHES["release"], folder, header, netlist, seed=seed, vtmm=VTMM)
        point_start = spice.cpu_seconds()
        fast, released, _ = tail_currents(runner, band, vlock, nominal_nodes)
        point_cpu.append(spice.cpu_seconds() - point_start)
        tails.append(fast)
        shifts.append(shift_pct(fast, released))
        print(f"seed {seed}: tail {fast:.1f} uA fast, {released:.1f} uA released, shift {shifts[-1]:+.3f} %, "
              f"{point_cpu[-1]:.1f} CPU s", file=sys.stderr)

    # a seed line that never reached ngspice would repeat one die
    if np.ptp(tails) == 0:
        raise spice.SimulationError("every seed drew the same ring tail current")

    shifts = np.array(shifts)
    print(f"release_shift_pct_worst = {np.abs(shifts).max():.3f}")
    print(f"seeds = {len(SEEDS)}")
    print(f"release_shift_pct_nominal = {nominal_shift:.3f}")
    print(f"release_shift_pct_sigma = {shifts.std(ddof=1):.3f}")
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vlock:.4f}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    print(f"CPU s: lock search {lock_cpu:.0f}, operating points {sum(point_cpu):.0f}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: ring_mismatch.py {' | '.join(BENCHES)}")
    try:
        if sys.argv[1] == "release":
            release_bench()
        else:
            range_bench(sys.argv[1])
    except spice.SimulationError as error:
        print(f"{BENCHES[sys.argv[1]]} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
