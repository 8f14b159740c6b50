"""Ring tuning at the corner: vi, ring, converter and divider runs, the band that holds a
target frequency and the lock voltage in it."""
import math
import sys
from pathlib import Path
from string import Template

import numpy as np

from fellowphase import measure, spice

CELLS = ["vi", "ring", "d2c", "div2iq", "divn"]
DECK = Path(__file__).with_name("ring_point.cir")
SETTLE_NS = 1.5
MEASURE_NS = 3.5
SHORTEST_MEASURE_NS = 1.0
MEASURE_PERIODS = 10
# the band search only needs the band, so its points are cut short
SEARCH_SETTLE_NS = 0.8
SEARCH_PERIODS = 8
# the ring and its bias loops come within 0.05 % of their settled frequency 1.5 ns after the kick
# at ss, and the points that fix the lock voltage wait longer than that
LOCK_SETTLE_NS = 2.0
LOCK_TOLERANCE = 0.001
SLOPE_STEP_V = 0.001
POINTS_PER_CYCLE = 50
FIRST_GUESS_GHZ = 12.5
# band 3 at the window middle runs at 3.6 GHz at ss, so a first search point sees 9 periods
FIRST_SEARCH_NS = 2.5
BAND_STEP = 1.15
# longer steps stop on "timestep too small" (3 ps at tt, 2 ps at ff, with gear too): a Newton iterate at a
# converter or divider edge turns NaN and every retry starts from it (design note "Why steps above 2 ps stop
# the clock-path runs"); trap stops at ff even at 2 ps once the dividers carry their latch-copy dummies,
# so the deck uses gear
LONGEST_STEP_PS = spice.longest_step() * 1e12
# a 50 ps ramp stopped ff runs on "timestep too small" as the divider latches resolved
DIVIDER_RAMP_PS = 300
IQ_TOLERANCE = 0.01
KICKS_V = (0.2, 0.15, 0.25)
WINDOW_MID_V = 0.35
WINDOW_V = (0.20, 0.50)
LOCK_TOLERANCE_V = 0.002
MAX_REFINEMENTS = 4

LOAD = """* converter with its own loads
Xd2c op on ck ckb vdd 0 d2c
Nckp ckl ck vdd vdd pmos_lvt l=21n nfin=4
Nckn ckl ck 0 0 nmos_lvt l=21n nfin=2
Nbkp ckbl ckb vdd vdd pmos_lvt l=21n nfin=4
Nbkn ckbl ckb 0 0 nmos_lvt l=21n nfin=2
Cckl ckl 0 1f
Cckbl ckbl 0 1f
"""


class RingFailure(spice.SimulationError):
    """The ring ran to completion in ngspice but did not oscillate steadily in the window."""

    def __init__(self, message, crossings):
        super().__init__(message)
        self.crossings = crossings


class Runner:
    """One short transient of vi, ring, converter and dividers per band and control voltage."""

    def __init__(self, bench, folder=None, header=None, netlist=None, seed=None, vtmm=0.0):
        if folder is None:
            folder, header, netlist = spice.prepare(bench, CELLS)
            # joined devices share one draw, so a mismatch runner keeps every device
            if not vtmm:
                netlist = spice.merged_netlist(folder, netlist)
        self.folder, self.header, self.netlist = folder, header, netlist
        self.seed, self.vtmm = seed, vtmm
        self.settle_ns = SETTLE_NS
        self.simulated_ns = 0.0
        self.count = 0
        self.points = []
        self.search = []
        self.iq = {}

    def estimate_ghz(self, band, vctrl, headroom=1.5):
        """Ring frequency expected from the points already run, or None before there are any.

        It is taken from the nearest lower band at the same control voltage, raised by BAND_STEP
        a band, and otherwise from the fastest point at or below the band, raised by headroom when
        the control voltage is higher. Both err on the fast side."""
        seen = self.points + self.search
        same = [(b, ghz) for b, v, ghz, _, _ in seen if b <= band and abs(v - vctrl) < 1e-9]
        if same:
            b, ghz = max(same)
            return ghz * BAND_STEP ** (band - b)
        below = [(b, v, ghz) for b, v, ghz, _, _ in seen if b <= band]
        if not below:
            return None
        b, v, ghz = max(below, key=lambda p: p[2])
        return ghz * BAND_STEP ** (band - b) * (headroom if vctrl > v + 1e-9 else 1.0)

    def plan(self, band, vctrl, periods=MEASURE_PERIODS, first_ns=MEASURE_NS, first_step_ps=None):
        """Longest time step (ps) and measurement window (ns) for a point."""
        guess = self.estimate_ghz(band, vctrl)
        if guess is None:
            if first_step_ps is None:
                first_step_ps = round(1e3 / (FIRST_GUESS_GHZ * POINTS_PER_CYCLE), 1)
            return first_step_ps, first_ns
        step = min(LONGEST_STEP_PS, max(1.0, round(1e3 / (guess * POINTS_PER_CYCLE), 1)))
        # the window is sized without the headroom, because a probe above a 4 GHz point saw too few periods
        slowest = self.estimate_ghz(band, vctrl, headroom=1.0)
        return step, round(min(MEASURE_NS, max(SHORTEST_MEASURE_NS, periods / slowest)), 2)

    def deck(self, band, vctrl, data, kick, max_step_ps=None, measure_ns=None, settle_ns=None):
        planned_step, planned_measure = self.plan(band, vctrl)
        max_step_ps = planned_step if max_step_ps is None else max_step_ps
        measure_ns = planned_measure if measure_ns is None else measure_ns
        settle_ns = self.settle_ns if settle_ns is None else settle_ns
        stop = settle_ns + measure_ns
        # ngspice keeps the first seed it reads, so the deck's own seed line sits above the header
        seed = f".option seed={self.seed}" if self.seed is not None else ""
        fields = dict(header=self.header, netlist=self.netlist, band=band, vctrl=f"{vctrl:.5f}",
                      seed=seed, vtmm=f"{self.vtmm:g}",
                      kick=kick, data=data, ramp=f"{DIVIDER_RAMP_PS}p", stop=f"{stop:.3f}n",
                      settle=f"{settle_ns}n", max_step=f"{max_step_ps}p", done=spice.DONE,
                      **{f"bit{k}": (band >> k) & 1 for k in range(3)})
        return Template(DECK.read_text()).substitute(fields)

    def frequency(self, band, vctrl, search=False, settle_ns=None, measure_ns=None, max_step_ps=None):
        """Ring frequency in GHz, ring and bias power in mW; the I and Q frequencies go to iq.

        A search point is settled and measured for less time and is kept in search, not in points.
        settle_ns, measure_ns and max_step_ps replace the planned ones where given.
        """
        prefix = f"s{self.seed}_" if self.seed is not None else ""
        name = f"{prefix}b{band}_v{round(vctrl * 1e4):04d}" + ("_search" if search else "")
        data = f"{name}.txt"
        if search:
            planned_settle = SEARCH_SETTLE_NS
            planned_step, planned_measure = self.plan(band, vctrl, SEARCH_PERIODS, FIRST_SEARCH_NS, LONGEST_STEP_PS)
        else:
            planned_settle = self.settle_ns
            planned_step, planned_measure = self.plan(band, vctrl)
        settle_ns = planned_settle if settle_ns is None else settle_ns
        measure_ns = planned_measure if measure_ns is None else measure_ns
        max_step_ps = planned_step if max_step_ps is None else max_step_ps
        while True:
            for attempt, kick in enumerate(KICKS_V):
                try:
                    deck = self.deck(band, vctrl, data, kick, max_step_ps, measure_ns, settle_ns)
                    log = spice.run(self.folder, name, deck)
                    break
                except spice.SimulationError:
                    # the balanced operating point sometimes fails to converge; another start level gets past it
                    if attempt == len(KICKS_V) - 1:
                        raise
            self.simulated_ns += settle_ns + measure_ns
            self.count += 1
            values = spice.measures(log, ["iring", "ibias", "vbnavg", "vbpavg", "vrefavg"])
            time, columns = spice.read_table(self.folder / data)
            start = settle_ns * 1e-9
            try:
                ghz = ring_frequency_ghz(time, columns[:, 0] - columns[:, 1], start)
                break
            except RingFailure as failure:
                # a low band at ss still grows from its kick after the short search settle, so a search
                # point that runs but has not settled is run once more with the settle of a lock point
                if not search or failure.crossings < 2 or settle_ns >= LOCK_SETTLE_NS:
                    raise
                settle_ns = LOCK_SETTLE_NS
        vdd = spice.corner_vdd()
        self.iq[(band, vctrl)] = tuple(clock_frequency_ghz(time, columns[:, k], vdd / 2, start) for k in (2, 3))
        self.bias = (values["vbpavg"], values["vbnavg"])
        self.vref = values["vrefavg"]
        ring_mw, bias_mw = values["iring"] * vdd * 1e3, values["ibias"] * vdd * 1e3
        (self.search if search else self.points).append((band, vctrl, ghz, ring_mw, bias_mw))
        return ghz, ring_mw, bias_mw


def clock_frequency_ghz(time, wave, level, start):
    """Mean frequency of a divided clock after start, NaN when it does not toggle."""
    try:
        return measure.frequency(time, wave, level, start, time[-1]) * 1e-9
    except ValueError:
        return float("nan")


def divider_errors(runner):
    """Points where i or q does not run at half the ring within IQ_TOLERANCE, as messages."""
    messages = []
    for band, vctrl, ghz, _, _ in runner.points:
        for label, clock in zip("iq", runner.iq[(band, vctrl)]):
            if not abs(clock - ghz / 2) <= IQ_TOLERANCE * ghz / 2:
                messages.append(f"band {band} vctrl {vctrl:.4f} V: {label} at {clock:.4f} GHz, ring at {ghz:.4f} GHz")
    return messages


def ring_frequency_ghz(time, differential, start):
    keep = time >= start
    crossings = measure.crossings(time[keep], differential[keep], 0.0)
    if len(crossings) < 6:
        raise RingFailure(f"ring not oscillating ({len(crossings)} rising crossings)", len(crossings))
    periods = np.diff(crossings)
    if np.ptp(periods) > 0.05 * np.mean(periods):
        raise RingFailure("ring period not steady over the measurement window", len(crossings))
    return (len(periods) / (crossings[-1] - crossings[0])) * 1e-9


def secant_lock(runner, band, target_ghz, start, kvco_ghz):
    """Control voltage for target_ghz from settled points, the first at start and the next one
    on the slope kvco_ghz (GHz/V) but at least SLOPE_STEP_V away, then by secant steps until
    the point nearest the target is within LOCK_TOLERANCE of it.

    At least two points are run, so the points returned always give a slope."""
    points = []
    estimate = start
    for _ in range(MAX_REFINEMENTS):
        ghz = runner.frequency(band, estimate)[0]
        points.append((estimate, ghz))
        nearest = min(points, key=lambda p: abs(p[1] - target_ghz))
        if len(points) >= 2 and abs(nearest[1] - target_ghz) <= LOCK_TOLERANCE * target_ghz:
            return nearest[0], points
        if len(points) == 1:
            step = (target_ghz - ghz) / kvco_ghz
            estimate += math.copysign(max(abs(step), SLOPE_STEP_V), step)
            continue
        (v_a, f_a), (v_b, f_b) = sorted(points, key=lambda p: abs(p[1] - target_ghz))[:2]
        if f_a == f_b:
            raise spice.SimulationError("secant refinement met a flat tuning curve")
        estimate = v_a + (target_ghz - f_a) * (v_b - v_a) / (f_b - f_a)
    raise spice.SimulationError("lock voltage refinement did not converge")


def find_band(runner, target_ghz, bands=8):
    """Band whose frequency at the window's middle is nearest target_ghz, by a search over the
    bands, which rise monotonically. The next band is the one that BAND_STEP a band predicts
    from the nearest band seen, inside the bracket of bands known to be slow and fast. Returns
    the band and the mid-window search points seen, which include those of earlier searches
    with the same runner."""
    seen = {b: ghz for b, v, ghz, _, _ in runner.search if abs(v - WINDOW_MID_V) < 1e-9}

    def mid(band):
        if band not in seen:
            seen[band] = runner.frequency(band, WINDOW_MID_V, search=True)[0]
        return seen[band]

    slow, fast = -1, bands
    while fast - slow > 1:
        if seen:
            nearest = min(seen, key=lambda b: abs(math.log(seen[b] / target_ghz)))
            predicted = round(nearest + math.log(target_ghz / seen[nearest]) / math.log(BAND_STEP))
            band = min(fast - 1, max(slow + 1, predicted))
        else:
            band = (slow + fast) // 2
        if mid(band) <= target_ghz:
            slow = band
        else:
            fast = band
    band = min((b for b in (slow, fast) if 0 <= b < bands), key=lambda b: abs(mid(b) - target_ghz))
    for lower, upper in zip(sorted(seen), sorted(seen)[1:]):
        if seen[upper] <= seen[lower]:
            raise spice.SimulationError(f"band {upper} is not faster than band {lower} at the window middle")
    return band, seen


def lock_point(runner, target_ghz, probe_v=0.04):
    """Band, lock voltage within LOCK_TOLERANCE of target_ghz, and the settled (vctrl, GHz) points
    run in that band.

    The band and a first slope come from search points. The points that fix the voltage settle
    for LOCK_SETTLE_NS, and the runner keeps that settle, so later points in the band match them."""
    band, seen = find_band(runner, target_ghz)
    mid_ghz = seen[band]
    probe = WINDOW_MID_V + (probe_v if mid_ghz < target_ghz else -probe_v)
    probe_ghz = runner.frequency(band, probe, search=True)[0]
    kvco = (probe_ghz - mid_ghz) / (probe - WINDOW_MID_V)
    if kvco <= 0:
        raise spice.SimulationError(f"band {band} does not tune up at the window middle")

    runner.settle_ns = LOCK_SETTLE_NS
    start = WINDOW_MID_V + (target_ghz - mid_ghz) / kvco
    vlock, points = secant_lock(runner, band, target_ghz, start, kvco)
    if not WINDOW_V[0] <= vlock <= WINDOW_V[1]:
        raise spice.SimulationError(f"lock voltage {vlock:.3f} V lies outside the pump's window")
    return band, vlock, points


def local_kvco(points, vlock):
    """Slope in GHz/V between the two measured points nearest the lock voltage."""
    nearest = sorted(points, key=lambda p: abs(p[0] - vlock))
    (v_a, f_a) = nearest[0]
    others = [p for p in nearest[1:] if abs(p[0] - v_a) > 1e-4]
    if not others:
        raise spice.SimulationError("one control voltage cannot give a tuning slope")
    v_b, f_b = others[0]
    return (f_b - f_a) / (v_b - v_a)


def fit_tuning(points, vlock):
    """Ring frequency against vctrl around the lock voltage: f0 at vlock, slope and curvature in Hz."""
    try:
        data = np.array(points, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("tuning points must be (vctrl, GHz) pairs") from error
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError("a tuning fit needs at least two finite (vctrl, GHz) pairs")
    if np.unique(data[:, 0]).size != data.shape[0]:
        raise ValueError("tuning points repeat a control voltage")
    volts = data[:, 0] - vlock
    hertz = data[:, 1] * 1e9
    order = 2 if len(points) >= 3 else 1
    coefficients = np.polyfit(volts, hertz, order)[::-1]
    f0, kvco = coefficients[0], coefficients[1]
    kvco2 = coefficients[2] if order == 2 else 0.0
    if kvco <= 0:
        raise spice.SimulationError("fitted tuning curve does not rise at the lock voltage")
    return f0, kvco, kvco2


def model_lock_voltage(f0, kvco, kvco2, v0, target):
    """Control voltage where the fitted curve meets target, the root nearest v0."""
    if kvco2 == 0:
        return v0 + (target - f0) / kvco
    roots = np.roots([kvco2, kvco, f0 - target])
    real = roots[np.abs(roots.imag) < 1e-12].real
    if real.size == 0:
        raise spice.SimulationError("fitted tuning curve never reaches the target")
    return v0 + real[np.argmin(np.abs(real))]


def report(runner):
    for label, points in (("search", runner.search), ("settled", runner.points)):
        for band, vctrl, ghz, ring_mw, bias_mw in points:
            print(f"{label} band {band} vctrl {vctrl:.4f} V: {ghz:.4f} GHz, ring {ring_mw:.2f} mW, "
                  f"bias {bias_mw:.2f} mW", file=sys.stderr)
