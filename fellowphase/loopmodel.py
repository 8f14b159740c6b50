"""The behavioural loop fitted at the corner, and its linear phase-domain transfer."""
import dataclasses
import math
import os
import resource
from pathlib import Path
from string import Template

import numpy as np

from fellowphase import measure as measurement
from fellowphase import registers, spice, tuning

MODEL = spice.ROOT / "model"
RING_HZ = 6.0e9
REFERENCE_HZ = 250e6
DIVIDE = 12
# ring frequency and feedback divider of each mode
MODES = {0: (4.0e9, 8), 1: (5.0e9, 10), 2: (RING_HZ, DIVIDE)}
EDGE = 20e-12

# the fitted curve wants three points of the band within this reach of the lock voltage
FIT_SPAN = 0.02
FIT_REACH = 0.05

BRIDGE_DELAY = 1e-12
LATCH_DELAY = 2e-12
PUMP_EDGE = 1e-12
START_PHASE = -0.25

PUMP_CYCLES = 2
PUMP_FIRST_EDGE = 1e-9
GUARD = dict(fine="2e-12", coarse="20e-12", tau="80e-12")

BIAS_STEP_V = 0.01
# band 0 at ss still grows from its kick for about 5 ns, and its frequency moves with the amplitude
BIAS_STEP_TIME = 6.0e-9
# the swing loop leaves a tail of several ns after a vctrl step, which the fit must see
BIAS_STOP = 30.0e-9
BIAS_GRID = 0.25e-12
# the ring frequency first overshoots a vctrl step, because the swing target follows the tail current at
# once and the swing loop follows it slowly, so the slow share is negative
BIAS_SHARE_RANGE = (-1.5, 3.0)
# rbl and cbl in circuits/vi.sp
LOAD_HOLD = 320e3 * 50e-12
CBL = 50e-12
# the bypass gate's design value, under 100 ohm
BYPASS_R = 100.0
# release transients of vi, ring and d2c at each corner, nominal die (design note "Load-bias hold at
# release and on band changes"): bypass delay after bias_fast falls, vbn boosted less plain, vbl less vbn
# once the bypass opens
RELEASE = {"tt": (315e-9, -1.54e-3, -0.062e-3), "ss": (458e-9, -5.35e-3, -0.042e-3),
           "ff": (205e-9, 0.02e-3, -0.106e-3)}

# ladder fractions of vdd at the three taps, circuits/cp.sp
PRESET_FRACTIONS = (2 / 7, 1 / 2, 5 / 7)
PRESET_PROBE_V = 0.02

TRIM_MID = 32
TRIM_WARMUP = 3
TRIM_SETTLE = 2
TRIM_CYCLES = 4
# 5 fF and the switching charge of a BUFx12f_ASAP7_75t_R input
TRIM_LOAD = "7.3f"

DIVIDER_RUN = 10.5e-9
# a 3 ps step moves the fitted delay by 0.13 ps at ss and saves a third of the run
DIVIDER_STEP = 3e-12


@dataclasses.dataclass
class LoopFit:
    """Every parameter of the behavioural loop at one corner, in SI units.

    The oscillator is the ring's own tuning curve, f = f0 + kvco (v - v0) + kvco2 (v - v0)^2
    in hertz of the ring, seen from vtune, which follows vctrl through the bias loop.
    """
    corner: str
    vdd: float
    band: int
    vlock: float              # lock voltage from the ring runs (V)
    model_vlock: float        # where the fitted curve gives ring_hz (V)
    f0: float                 # ring frequency at v0 (Hz)
    v0: float
    kvco: float               # ring gain at v0 (Hz/V)
    kvco2: float              # curvature (Hz/V^2)
    vref: float               # the vi block's vref at the lock point (V)
    icp_code: int
    icp_up: float             # UP current into vctrl at vlock (A)
    icp_dn: float             # DN current out of vctrl at vlock (A)
    reset_width: float        # UP and DN pulse width with coincident edges (s)
    pump_ripple: float        # first harmonic of the pump current at the reference rate, coincident edges (A)
    r2: float
    c1: float
    c3: float
    bias_slow: float          # slow time constant of vbp after a vctrl step (s)
    bias_fast: float          # fast time constant (s)
    bias_share: float         # share of the slow one in the settled change
    divider_delay: float      # I edge to feedback edge of the transistor divider (s)
    bias_gain: float = 1.0    # frequency change within the bias step run against the static Kvco
    bias_hold: float = 0.0    # time constant of the ring's load-bias hold (s), which takes the rest
    reference_hz: float = REFERENCE_HZ
    divide: int = DIVIDE
    ring_hz: float = RING_HZ

    @property
    def icp(self):
        return 0.5 * (self.icp_up + self.icp_dn)

    @property
    def ratio(self):
        """Ring cycles per reference cycle."""
        return 2 * self.divide

    def kvco_at(self, vctrl):
        return self.kvco + 2 * self.kvco2 * (vctrl - self.v0)

    def ring_frequency(self, vctrl):
        offset = vctrl - self.v0
        return self.f0 + self.kvco * offset + self.kvco2 * offset * offset

    def table(self):
        """Name, value and unit of every fitted figure, for printing."""
        return [
            ("band", self.band, ""), ("vlock_v", self.vlock, "V"), ("model_vlock_v", self.model_vlock, "V"),
            ("kvco_ghz_per_v", self.kvco_at(self.model_vlock) / 1e9, "GHz/V"),
            ("kvco2_ghz_per_v2", self.kvco2 / 1e9, "GHz/V2"), ("icp_code", self.icp_code, ""),
            ("icp_up_ua", self.icp_up * 1e6, "uA"), ("icp_dn_ua", self.icp_dn * 1e6, "uA"),
            ("reset_ps", self.reset_width * 1e12, "ps"), ("r2_kohm", self.r2 / 1e3, "kohm"),
            ("c1_pf", self.c1 * 1e12, "pF"), ("c3_pf", self.c3 * 1e12, "pF"),
            ("bias_slow_ns", self.bias_slow * 1e9, "ns"), ("bias_fast_ps", self.bias_fast * 1e12, "ps"),
            ("bias_slow_share", self.bias_share, ""), ("bias_gain", self.bias_gain, ""),
            ("bias_hold_us", self.bias_hold * 1e6, "us"),
            ("divider_delay_ps", self.divider_delay * 1e12, "ps"),
        ]


@dataclasses.dataclass
class LoopRun:
    """Edge times and control voltages of one behavioural run, on the caller's time axis."""
    reference_edges: np.ndarray
    feedback_edges: np.ndarray
    time: np.ndarray
    vctrl: np.ndarray
    vc1: np.ndarray
    vtune: np.ndarray
    cpu_seconds: float


def _deck(template, **fields):
    return Template((MODEL / template).read_text()).substitute(fields)


def _bits(code, vdd, count):
    return [((code >> k) & 1) * vdd for k in range(count)]


def clock_pwl(edges, vdd):
    """A 250 MHz clock with 20 ps edges rising at the given times, as PWL text."""
    half = 0.5 / REFERENCE_HZ
    ramp = EDGE / 2
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - ramp, 0.0), (edge + ramp, vdd), (edge + half - ramp, vdd), (edge + half + ramp, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


# block measurements

def fit_oscillator(runner, band, vlock, ring_hz=RING_HZ):
    """Quadratic tuning fit of the band from the runner's points, adding one run if needed."""
    def in_band():
        return [(v, ghz) for b, v, ghz, _, _ in runner.points if b == band and abs(v - vlock) <= FIT_REACH]

    points = in_band()
    if len({round(v, 5) for v, _ in points}) < 3:
        above = [v for v, _ in points if v > vlock + FIT_SPAN / 2]
        runner.frequency(band, vlock + (-FIT_SPAN if above else FIT_SPAN))
        points = in_band()
    unique = {}
    for v, ghz in points:
        unique.setdefault(round(v, 5), (v, ghz))
    f0, kvco, kvco2 = tuning.fit_tuning(list(unique.values()), vlock)
    model_vlock = tuning.model_lock_voltage(f0, kvco, kvco2, vlock, ring_hz)
    if abs(model_vlock - vlock) > tuning.LOCK_TOLERANCE_V:
        raise spice.SimulationError(f"fitted lock voltage {model_vlock:.4f} V is more than 2 mV from the ring's {vlock:.4f} V")
    return f0, kvco, kvco2, model_vlock


def lock_from_runner(runner, target_ghz=RING_HZ / 1e9):
    """Band and control voltage of the runner's point nearest the target frequency."""
    if not runner.points:
        raise spice.SimulationError("the tuning runner holds no ring runs")
    band, vlock, ghz, _, _ = min(runner.points, key=lambda p: abs(p[2] - target_ghz))
    if abs(ghz - target_ghz) > 0.01 * target_ghz:
        raise spice.SimulationError(f"no ring run within 1 % of {target_ghz} GHz")
    return band, vlock


def pump_currents(folder, header, netlist, vdd, code, vctrl, vref):
    """UP and DN currents at the code and control voltage, from one operating point."""
    lines = [f"pump currents at code {code}", f".include {header}", f".include {netlist}", ".param vtmm=0",
             "vdd vdd 0 {vdd}", f"vvref s_vref 0 {vref:.5f}", "rvref s_vref vref 10k"]
    for k, level in enumerate(_bits(code, vdd, 4)):
        lines += [f"vicp{k} s_icp{k} 0 {level:.4f}", f"ricp{k} s_icp{k} icp{k} 1k"]
    for name, level in (("pump_en", vdd), ("pre", 0), ("pre_sel0", 0), ("pre_sel1", 0), ("on", vdd), ("off", 0)):
        lines += [f"v{name} s_{name} 0 {level:.4f}", f"r{name} s_{name} {name} 1k"]
    # C1's node sits at vctrl, so the off preset gate on it carries nothing
    lines += ["xup on off off on hold_up hold_up icp0 icp1 icp2 icp3 pump_en pre pre_sel0 pre_sel1 vref vdd 0 cp",
              "xdn off on on off hold_dn hold_dn icp0 icp1 icp2 icp3 pump_en pre pre_sel0 pre_sel1 vref vdd 0 cp",
              f"vup hold_up 0 {vctrl:.5f}", f"vdn hold_dn 0 {vctrl:.5f}",
              ".control", "op", "print i(vup) i(vdn)", f"echo {spice.DONE}", ".endc", ".end"]
    log = spice.run(folder, "loopmodel_pump_dc", "\n".join(lines) + "\n")
    values = spice.measures(log, [r"i\(vup\)", r"i\(vdn\)"])
    up, dn = values[r"i\(vup\)"], -values[r"i\(vdn\)"]
    if up <= 0 or dn <= 0:
        raise spice.SimulationError(f"pump currents have the wrong sign (up {up:.3e} A, dn {dn:.3e} A)")
    return up, dn


def filter_values(folder, header, netlist):
    """R2, C1 and C3 of the lpf cell as the corner scales them."""
    deck = "\n".join([
        "loop filter values", f".include {header}", f".include {netlist}", ".param vtmm=0",
        "xlpf vctrl vc1 0 lpf", "vhold vctrl 0 0.35", ".control", "op",
        "print @r.xlpf.r2[resistance] @c.xlpf.c1[capacitance] @c.xlpf.c3[capacitance]",
        f"echo {spice.DONE}", ".endc", ".end"]) + "\n"
    log = spice.run(folder, "loopmodel_filter", deck)
    names = [r"@r\.xlpf\.r2\[resistance\]", r"@c\.xlpf\.c1\[capacitance\]", r"@c\.xlpf\.c3\[capacitance\]"]
    values = spice.measures(log, names)
    r2, c1, c3 = (values[name] for name in names)
    if min(r2, c1, c3) <= 0:
        raise spice.SimulationError("loop filter values must be positive")
    return r2, c1, c3


def first_harmonic(time, values, start, period):
    """Amplitude of the component at 1/period over one period from start, by the trapezoid rule."""
    time, values = measurement._waveform(time, values)
    stop = start + period
    if start < time[0] or stop > time[-1]:
        raise ValueError("the harmonic window lies outside the record")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(points, time, values) * np.exp(-2j * np.pi * (points - start) / period)
    integral = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(2 * abs(integral) / period)


def pulse_widths(time, values, level):
    """Width of every complete high pulse."""
    rises = measurement.crossings(time, values, level, "rise")
    falls = measurement.crossings(time, values, level, "fall")
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    return np.array(widths)


def pump_in_lock(folder, header, netlist, vdd, code, vctrl, vref):
    """Reset pulse width and the pump current's first harmonic with coincident edges.

    PFD, pump and filter on transistors for a few reference cycles with the reference and
    feedback driven by the same edges. The last full cycle is read.
    """
    period = 1 / REFERENCE_HZ
    edges = PUMP_FIRST_EDGE + period * np.arange(PUMP_CYCLES)
    stop = edges[-1] + 0.8 * period
    bits = {f"icp{k}": f"{level:.4f}" for k, level in enumerate(_bits(code, vdd, 4))}
    deck = _deck("pump.cir", header=header, netlist=netlist, clock=clock_pwl(edges, vdd), vref=f"{vref:.5f}",
                 vdd_level=f"{vdd:.4f}", vstart=f"{vctrl:.5f}", stop=f"{stop:.4e}",
                 guard=spice.compiled(spice.ROOT / "fellowphase" / "step_guard.va"), done=spice.DONE, **GUARD, **bits)
    spice.run(folder, "loopmodel_pump", deck)
    time, columns = spice.read_table(folder / "pump_wave.txt")
    level = vdd / 2
    late = time > edges[0] + 0.5 * period
    up = pulse_widths(time[late], columns[late, 0], level)
    dn = pulse_widths(time[late], columns[late, 1], level)
    if up.size != PUMP_CYCLES - 1 or dn.size != PUMP_CYCLES - 1:
        raise spice.SimulationError(f"{up.size} UP and {dn.size} DN pulses in the pump run, expected {PUMP_CYCLES - 1} each")
    reset = float(np.mean(np.concatenate([up, dn])))
    ripple = first_harmonic(time, columns[:, 2], edges[-1] - 0.25 * period, period)
    return reset, ripple


def _moving_average(values, width):
    total = np.concatenate(([0.0], np.cumsum(values)))
    return (total[width:] - total[:-width]) / width


def fit_two_poles(time, values, step_time, width):
    """Step response fitted as a sum of two first-order lags, H = share / (1 + s slow) +
    (1 - share) / (1 + s fast), by least squares over a grid of the two time constants.

    values may carry ripple, so the record and every basis function are averaged over
    width before they are compared. Returns slow and fast (s), share, and the settled change
    of values.
    """
    time, values = measurement._waveform(time, values)
    window = max(1, int(round(width / BIAS_GRID)))
    grid = np.arange(max(time[0], step_time - 0.5e-9 - width), time[-1], BIAS_GRID)
    record = _moving_average(np.interp(grid, time, values), window)[::4]
    offsets = grid - step_time
    after = (offsets >= 0).astype(float)
    flat = np.ones_like(record)
    stepped = _moving_average(after, window)[::4]

    def rise(constant):
        return stepped - _moving_average(after * np.exp(-np.maximum(offsets, 0) / constant), window)[::4]

    fast_grid = np.geomspace(2e-12, 2e-9, 40)
    fast_basis = [rise(constant) for constant in fast_grid]
    best = None
    for slow in np.geomspace(0.1e-9, 30e-9, 48):
        slow_basis = rise(slow)
        for fast, fast_column in zip(fast_grid, fast_basis):
            if fast >= slow:
                continue
            basis = np.column_stack([flat, slow_basis, fast_column])
            coefficients, *_ = np.linalg.lstsq(basis, record, rcond=None)
            residual = float(np.sum((basis @ coefficients - record) ** 2))
            if best is None or residual < best[0]:
                best = (residual, slow, fast, coefficients)
    _, slow, fast, (_, slow_part, fast_part) = best
    gain = slow_part + fast_part
    if abs(gain) < 1e-5:
        raise spice.SimulationError("the bias step response is too small to fit")
    share = slow_part / gain
    if not BIAS_SHARE_RANGE[0] <= share <= BIAS_SHARE_RANGE[1]:
        raise spice.SimulationError(f"the bias step is not two first-order lags (slow share {share:.2f})")
    return float(slow), float(fast), float(share), float(gain)


def load_hold():
    """Time constant of the ring's load-bias hold in vi (rbl with cbl) at the corner."""
    return LOAD_HOLD * spice.corner_param("rscale") * spice.corner_param("cscale")


def load_release():
    """Bypass delay after bias_fast falls (s), vbn with the boost against without it (V), and vbl
    against vbn once the bypass opens (V), at the corner.

    The delay is Rtd with Ctd in vi, so it scales with rscale and cscale from the corner the
    release transients were run at."""
    delay, boost, opening = RELEASE[spice.corner_name()]
    nominal = spice.CORNERS[spice.corner_name()]
    scale = spice.corner_param("rscale") * spice.corner_param("cscale") / (nominal["rscale"] * nominal["cscale"])
    return delay * scale, boost, opening


def bypass_lag():
    """Time constant of cbl through the closed bypass gate (s)."""
    return BYPASS_R * CBL * spice.corner_param("cscale")


def point_level(runner, band, vctrl, name, search=False):
    """A measured average (vbnavg, vbpavg, vrefavg) from the log of one of the runner's ring points."""
    prefix = f"s{runner.seed}_" if runner.seed is not None else ""
    stem = f"{prefix}b{band}_v{round(vctrl * 1e4):04d}" + ("_search" if search else "")
    log = Path(runner.folder) / f"{stem}.log"
    if not log.exists():
        raise spice.SimulationError(f"no ring run {stem} in {runner.folder}")
    return spice.measures(log.read_text(errors="replace"), [name])[name]


def band_table(runner):
    """Ring frequency (Hz) and vbn (V) of every band at the window middle.

    Search points are cheap, and those the lock search already ran are reused. vbn is the
    average over the point's own measurement window, where vbl equals it."""
    frequency, vbn = [], []
    for band in range(registers.BANDS):
        seen = [p for p in runner.search if p[0] == band and abs(p[1] - tuning.WINDOW_MID_V) < 1e-9]
        ghz = seen[-1][2] if seen else runner.frequency(band, tuning.WINDOW_MID_V, search=True)[0]
        frequency.append(ghz * 1e9)
        vbn.append(point_level(runner, band, tuning.WINDOW_MID_V, "vbnavg", search=True))
    frequency = np.array(frequency)
    if np.any(np.diff(frequency) <= 0):
        raise spice.SimulationError("the bands do not rise in frequency at the window middle")
    return frequency, np.array(vbn)


def preset_taps(folder, header, netlist, vdd, vref):
    """Each preset tap as vctrl and C1's node see it while pre is high: the voltage (V) where both draw
    nothing, and the conductances (S) from vctrl and vc1 into the pump, as a 2 x 2 matrix a tap, from
    one operating point of cp with both nodes held at the tap and PRESET_PROBE_V from it in turn."""
    lines = ["preset taps", f".include {header}", f".include {netlist}", ".param vtmm=0", "vdd vdd 0 {vdd}",
             f"vvref s_vref 0 {vref:.5f}", "rvref s_vref vref 10k"]
    for name, level in (("on", vdd), ("off", 0)):
        lines += [f"v{name} s_{name} 0 {level:.4f}", f"r{name} s_{name} {name} 1k"]
    probes = {}
    for tap, fraction in enumerate(PRESET_FRACTIONS):
        sel0, sel1 = ("on" if tap & 1 else "off"), ("on" if tap & 2 else "off")
        nominal = fraction * vdd
        for side, (moved_v, moved_c) in enumerate(((0, 0), (1, 0), (0, 1))):
            name = f"t{tap}p{side}"
            levels = (nominal + moved_v * PRESET_PROBE_V, nominal + moved_c * PRESET_PROBE_V)
            lines += [f"x{name} off on off on {name}v {name}c off off off off off on {sel0} {sel1} vref vdd 0 cp",
                      f"v{name}v {name}v 0 {levels[0]:.5f}", f"v{name}c {name}c 0 {levels[1]:.5f}"]
            probes[tap, side] = name
    lines += [".control", "op", "print " + " ".join(f"i(v{name}v) i(v{name}c)" for name in probes.values()),
              f"echo {spice.DONE}", ".endc", ".end"]
    log = spice.run(folder, "loopmodel_preset", "\n".join(lines) + "\n")
    names = [rf"i\(v{name}{node}\)" for name in probes.values() for node in "vc"]
    currents = spice.measures(log, names)
    voltages, conductances = [], []
    for tap, fraction in enumerate(PRESET_FRACTIONS):
        # current drawn out of each node into the pump, against the source's own sign
        drawn = [np.array([-currents[rf"i\(v{probes[tap, side]}{node}\)"] for node in "vc"]) for side in range(3)]
        matrix = np.column_stack([(drawn[1] - drawn[0]) / PRESET_PROBE_V, (drawn[2] - drawn[0]) / PRESET_PROBE_V])
        if not (matrix.sum() > 1e-5 and np.all(np.diag(matrix) > -1e-9) and np.all(np.diag(matrix) < 1.0)):
            raise spice.SimulationError(f"preset tap {tap} has conductances {np.diag(matrix)} S")
        voltages.append(fraction * vdd - drawn[0].sum() / matrix.sum())
        conductances.append(matrix)
    return np.array(voltages), np.array(conductances)


def trim_response(folder, header, netlist, vdd):
    """Duty step per code (fraction) and duty at code 32 against the input (fraction) of the trim
    cell at 3 GHz with the output buffer as load, from codes 0, 32 and 63 in one short run."""
    period = 1 / (0.5 * RING_HZ)
    codes = (TRIM_MID, 0, 63)
    starts, windows, start = [], [], 0.0
    for index, code in enumerate(codes):
        wait = (TRIM_WARMUP if index == 0 else TRIM_SETTLE) * period
        starts.append(start)
        windows.append((start + wait, start + wait + TRIM_CYCLES * period))
        start = windows[-1][1]
    start += 0.25 * period
    lines = ["trim response", f".include {header}", f".include {netlist}", ".param vtmm=0", "vdd vdd 0 {vdd}",
             f"vclk src 0 pulse(0 {{vdd}} 0 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
             "ndrvp inb src vdd vdd pmos_lvt l=21n nfin=8", "ndrvn inb src 0 0 nmos_lvt l=21n nfin=8",
             "nrep in inb vdd vdd pmos_lvt l=21n nfin=8", "nren in inb 0 0 nmos_lvt l=21n nfin=8",
             "cw_in in 0 {cwire}", "cw_inb inb 0 {cwire}"]
    for bit in range(6):
        points = [f"0 {((codes[0] >> bit) & 1) * vdd:.4f}"]
        for moment, code in zip(starts[1:], codes[1:]):
            points += [f"{moment - 20e-12:.6e} {points[-1].split()[1]}", f"{moment:.6e} {((code >> bit) & 1) * vdd:.4f}"]
        lines += [f"vcode{bit} code{bit}_src 0 pwl({' '.join(points)})", f"rcode{bit} code{bit}_src code{bit} 300"]
    lines += ["xtrim in code0 code1 code2 code3 code4 code5 out vdd 0 trim", "cw_out out 0 {cwire}",
              "xbuf out clk clkb vdd 0 outbuf", f"cclk clk 0 {TRIM_LOAD}", f"cclkb clkb 0 {TRIM_LOAD}",
              ".option method=trap", f".tran 0.5p {start:.6e} 0 1p", ".control", "run",
              "wrdata loopmodel_trim.txt v(in) v(out)", f"echo {spice.DONE}", ".endc", ".end"]
    spice.run(folder, "loopmodel_trim", "\n".join(lines) + "\n")
    time, columns = spice.read_table(Path(folder) / "loopmodel_trim.txt")
    if time[-1] < 0.999 * start:
        raise spice.SimulationError("the trim run ended early")
    duty = {code: measurement.duty_pct(time, columns[:, 1], vdd / 2, *window) / 100
            for code, window in zip(codes, windows)}
    duty_in = measurement.duty_pct(time, columns[:, 0], vdd / 2, windows[0][0], windows[-1][1]) / 100
    step = (duty[63] - duty[0]) / 63
    if step <= 0:
        raise spice.SimulationError("the trim cell's duty does not rise with its code")
    return step, duty[TRIM_MID] - duty_in


def bias_loop(folder, header, netlist, vdd, band, vctrl):
    """Two lags from vctrl to the ring frequency, from the ring's period by period after a small
    vctrl step, as the vi_step bench applies it.

    vbp alone moves about half way within 60 ps and the current loop follows within a few ns,
    so the lags are read from the frequency. The ring's load bias is held far longer than the
    run, so the run's settled change, returned in Hz/V, is the gain above the hold's corner."""
    bits = _bits(band, vdd, 3)
    deck = _deck("bias_step.cir", header=header, netlist=netlist,
                 band0=f"{bits[0]:.4f}", band1=f"{bits[1]:.4f}", band2=f"{bits[2]:.4f}",
                 vctrl=f"{vctrl:.5f}", vctrl_after=f"{vctrl + BIAS_STEP_V:.5f}",
                 step_time=f"{BIAS_STEP_TIME:.4e}", step_end=f"{BIAS_STEP_TIME + EDGE:.4e}",
                 stop=f"{BIAS_STOP:.4e}", max_step="2p", done=spice.DONE)
    spice.run(folder, "loopmodel_bias", deck)
    time, columns = spice.read_table(folder / "bias_step_wave.txt")
    crossings = measurement.crossings(time, columns[:, 1] - columns[:, 2], 0.0)
    if crossings.size < 20 or crossings[0] > BIAS_STEP_TIME - 0.5e-9:
        raise spice.SimulationError("the ring does not run before the bias step")
    centres = 0.5 * (crossings[1:] + crossings[:-1])
    ghz = 1e-9 / np.diff(crossings)
    period = np.mean(np.diff(crossings)[centres < BIAS_STEP_TIME])
    slow, fast, share, gain = fit_two_poles(centres, ghz, BIAS_STEP_TIME, period)
    return slow, fast, share, gain * 1e9 / BIAS_STEP_V


def divider_delay_of(folder, header, netlist, vdd):
    """I-to-feedback delay of the transistor divider by 12, clocked at 3 GHz through 200 ohm."""
    period = 2 / RING_HZ
    fields = dict(header=header, netlist=netlist, clock_delay=f"{period / 4:.4e}", edge=f"{EDGE:.3e}",
                  clock_high=f"{period / 2 - EDGE:.4e}", clock_period=f"{period:.5e}",
                  stop=f"{DIVIDER_RUN:.3e}", max_step=f"{DIVIDER_STEP:.0e}", ramp="0.3n", done=spice.DONE)
    spice.run(folder, "loopmodel_divider", _deck("divider.cir", **fields))
    time, columns = spice.read_table(folder / "divider_wave.txt")
    i_clock, fb = (measurement.crossings(time, columns[:, k], vdd / 2) for k in range(2))
    fb = fb[fb > 2e-9]
    if fb.size < 2:
        raise spice.SimulationError(f"{fb.size} feedback edges in the divider run, the fit needs 2")
    for first, second in zip(fb[:-1], fb[1:]):
        count = int(np.sum((i_clock > first) & (i_clock <= second)))
        if count != DIVIDE:
            raise spice.SimulationError(f"the feedback divider counted {count} I cycles, not {DIVIDE}")
    index = np.searchsorted(i_clock, fb) - 1
    if np.any(index < 0):
        raise spice.SimulationError("a feedback edge has no I edge before it")
    delays = fb - i_clock[index]
    if np.max(delays) > 0.8 * period:
        raise spice.SimulationError("divider delay longer than most of an I period, the edge pairing is ambiguous")
    return float(np.mean(delays))


def measure(runner, folder, header, netlist, band=None, vlock=None, divider_delay=None):
    """Fit the behavioural loop at the corner from short transistor runs.

    runner is a fellowphase.tuning.Runner that has already found the 6 GHz lock point
    (tuning.lock_point), so its ring runs are reused. band and vlock default to its run
    nearest 6 GHz. header and netlist are the corner header and the cell netlist (merged
    or not) that include pfd, cp, lpf, vi, ring, d2c, div2iq, divn and trim. divider_delay
    (s) skips the divider run when the caller has measured it. Runs go into folder.
    Raises spice.SimulationError when a run fails or a figure cannot be read.
    """
    folder = Path(folder)
    vdd = spice.corner_vdd()
    if band is None or vlock is None:
        band, vlock = lock_from_runner(runner)
    f0, kvco, kvco2, model_vlock = fit_oscillator(runner, band, vlock)
    code = registers.pump_code(band)
    vref = runner.vref

    icp_up, icp_dn = pump_currents(folder, header, netlist, vdd, code, vlock, vref)
    r2, c1, c3 = filter_values(folder, header, netlist)
    reset, ripple = pump_in_lock(folder, header, netlist, vdd, code, vlock, vref)
    slow, fast, share, gain = bias_loop(folder, header, netlist, vdd, band, vlock)
    if divider_delay is None:
        divider_delay = divider_delay_of(folder, header, netlist, vdd)
    return LoopFit(corner=spice.corner_name(), vdd=vdd, band=band, vlock=vlock, model_vlock=model_vlock,
                   f0=f0, v0=vlock, kvco=kvco, kvco2=kvco2, vref=vref, icp_code=code,
                   icp_up=icp_up, icp_dn=icp_dn, reset_width=reset, pump_ripple=ripple,
                   r2=r2, c1=c1, c3=c3, bias_slow=slow, bias_fast=fast, bias_share=share,
                   divider_delay=divider_delay, bias_gain=gain / kvco, bias_hold=load_hold())


def measure_transfer(runner, folder, header, netlist, mode, lpf):
    """The loop of one mode at the corner for its linear transfer alone, with its runs in folder/mode<N>.

    The band and lock voltage come from a lock search at the mode's ring frequency, which reuses
    the runner's earlier search points, and the oscillator, the pump currents at the band's code
    and the bias lags are measured there. lpf is (r2, c1, c3) from filter_values. The PFD reset,
    the pump ripple and the divider delay are NaN, so the fit cannot drive a behavioural run.
    """
    ring_hz, divide = MODES[mode]
    folder = Path(folder) / f"mode{mode}"
    folder.mkdir(parents=True, exist_ok=True)
    startup = folder.parent / ".spiceinit"
    if startup.exists():
        (folder / ".spiceinit").write_text(startup.read_text())
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vdd = spice.corner_vdd()

    band, vlock, _ = tuning.lock_point(runner, ring_hz / 1e9)
    f0, kvco, kvco2, model_vlock = fit_oscillator(runner, band, vlock, ring_hz)
    code = registers.pump_code(band)
    vref = runner.vref
    icp_up, icp_dn = pump_currents(folder, header, netlist, vdd, code, vlock, vref)
    slow, fast, share, gain = bias_loop(folder, header, netlist, vdd, band, vlock)
    r2, c1, c3 = lpf
    return LoopFit(corner=spice.corner_name(), vdd=vdd, band=band, vlock=vlock, model_vlock=model_vlock,
                   f0=f0, v0=vlock, kvco=kvco, kvco2=kvco2, vref=vref, icp_code=code,
                   icp_up=icp_up, icp_dn=icp_dn, reset_width=float("nan"), pump_ripple=float("nan"),
                   r2=r2, c1=c1, c3=c3, bias_slow=slow, bias_fast=fast, bias_share=share,
                   divider_delay=float("nan"), bias_gain=gain / kvco, bias_hold=load_hold(),
                   divide=divide, ring_hz=ring_hz)


# behavioural run

def digital_edges(path, node):
    """Rising-edge times of one node in an ngspice eprint listing."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    if "Time or Step" not in lines:
        raise spice.SimulationError(f"{path} has no event listing")
    start = lines.index("Time or Step") + 1
    names = []
    while start < len(lines) and lines[start]:
        names.append(lines[start])
        start += 1
    if node not in names:
        raise spice.SimulationError(f"{node} missing from {path}")
    column = names.index(node) + 1

    edges, previous = [], None
    for line in lines[start:]:
        fields = line.split()
        if len(fields) != len(names) + 1:
            continue
        state = fields[column][0]
        if previous == "0" and state == "1":
            edges.append(float(fields[0]))
        previous = state
    if not edges:
        raise spice.SimulationError(f"{node} has no rising edge in {path}")
    return np.array(edges)


def start_state(fit, vctrl_start, first_feedback_edge):
    """Time shift, divider count and oscillator phase that put the first feedback edge in place.

    The model starts its oscillator a quarter I cycle before an upward crossing, so its
    own time zero comes `shift` seconds before the caller's.
    """
    i_hz = 0.5 * fit.ring_frequency(vctrl_start)
    if i_hz <= 0:
        raise ValueError("the fitted oscillator does not run at vctrl_start")
    last_i_edge = first_feedback_edge - fit.divider_delay
    edges_before = max(1, math.ceil(last_i_edge * i_hz + START_PHASE + 1 - 1e-9))
    if edges_before > fit.divide:
        raise ValueError(f"first_feedback_edge {first_feedback_edge:.3e} s lies more than one feedback "
                         f"period after time zero")
    shift = (edges_before - 1 - START_PHASE) / i_hz - last_i_edge
    count = (fit.divide - (edges_before - 1)) % fit.divide
    return shift, count


def run(fit, folder, name, vctrl_start, vc1_start, reference_edges, first_feedback_edge, stop, max_step=10e-12):
    """Run the fitted behavioural loop from a given state.

    Every time is in seconds on the caller's axis, whose zero is the moment the state
    describes.
      fit                  LoopFit from measure() (or built by hand)
      folder, name         run folder and the file stem of the deck, log and outputs
      vctrl_start          vctrl at time zero (V), also taken as the bias loop's settled input
      vc1_start            voltage of C1's node (vc1) at time zero (V)
      reference_edges      rising edges of the reference at the PFD input, increasing, all after
                           time zero and before stop
      first_feedback_edge  the first rising feedback edge after time zero, at the PFD input; it
                           must come within one feedback period of time zero
      stop                 end of the run
      max_step             largest time step; the oscillator places a point on every I edge and
                           the reference edges are exact, so it bounds only the pump's charge
    The PFD starts with both flip-flops reset. Returns a LoopRun with the reference and
    feedback edges as the model's PFD saw them, and vctrl, C1 and vtune against time.
    Raises spice.SimulationError when the run fails and ValueError on inputs it cannot use.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    edges = measurement._edges("reference_edges", reference_edges, minimum=1)
    first_feedback_edge = measurement._scalar("first_feedback_edge", first_feedback_edge)
    stop = measurement._scalar("stop", stop)
    if edges[0] <= 0 or edges[-1] >= stop or first_feedback_edge <= 0:
        raise ValueError("reference and feedback edges must lie between time zero and stop")
    if not fit.divider_delay > BRIDGE_DELAY or not fit.reset_width > 2 * LATCH_DELAY:
        raise ValueError("divider delay or reset width missing or too short for the model's gate delays")

    shift, count = start_state(fit, vctrl_start, first_feedback_edge)
    half = 0.5 / fit.reference_hz
    source = folder / f"{name}_reference.txt"
    with open(source, "w") as handle:
        handle.write("0 0s\n")
        for edge in edges + shift:
            handle.write(f"{edge:.12e} 1s\n{edge + half:.12e} 0s\n")

    pole_c = 1e-12
    fields = dict(
        reference_file=source.name, f0=f"{fit.f0:.6e}", v0=f"{fit.v0:.6f}", kvco=f"{fit.kvco:.6e}",
        kvco2=f"{fit.kvco2:.6e}", bridge_delay=f"{BRIDGE_DELAY:.1e}", divide=fit.divide,
        high_cycles=fit.divide // 2, first_count=count, divider_delay=f"{fit.divider_delay - BRIDGE_DELAY:.4e}",
        latch_delay=f"{LATCH_DELAY:.1e}", and_delay=f"{fit.reset_width - LATCH_DELAY:.4e}",
        pump_edge=f"{PUMP_EDGE:.1e}", icp_up=f"{fit.icp_up:.5e}", icp_dn=f"{fit.icp_dn:.5e}",
        r2=f"{fit.r2:.5e}", c1=f"{fit.c1:.5e}", c3=f"{fit.c3:.5e}",
        slow_r=f"{fit.bias_slow / pole_c:.5e}", fast_r=f"{fit.bias_fast / pole_c:.5e}", pole_c=f"{pole_c:.1e}",
        share=f"{fit.bias_share:.5f}", rest=f"{1 - fit.bias_share:.5f}", gain=f"{fit.bias_gain:.5f}",
        hold_r=f"{max(fit.bias_hold, 1e-12) / pole_c:.5e}", hold_share=f"{1 - fit.bias_gain:.5f}",
        vctrl_start=f"{vctrl_start:.6f}", vc1_start=f"{vc1_start:.6f}",
        phase_start=START_PHASE, oscillator=spice.oscillator_library(), output_step="1e-10",
        stop=f"{stop + shift:.6e}", max_step=f"{max_step:.2e}", edges_file=f"{name}_edges.txt",
        wave_file=f"{name}_wave.txt", done=spice.DONE)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(folder, name, _deck("loop.cir", **fields))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    reference = digital_edges(folder / f"{name}_edges.txt", "ref_d") - shift
    feedback = digital_edges(folder / f"{name}_edges.txt", "fb_d") - shift
    if reference.size != edges.size or np.max(np.abs(reference - edges)) > 1e-14:
        raise spice.SimulationError("the model's reference edges differ from the ones given")
    time, columns = spice.read_table(folder / f"{name}_wave.txt")
    return LoopRun(reference, feedback, time - shift, columns[:, 0], columns[:, 1], columns[:, 2], cpu)


# linear phase-domain transfer

def filter_impedance(fit, s):
    """vctrl over pump current for the R2, C1, C3 filter."""
    branch = fit.r2 + 1 / (s * fit.c1)
    return branch / (1 + s * fit.c3 * branch)


def bias_transfer(fit, s):
    lags = fit.bias_share / (1 + s * fit.bias_slow) + (1 - fit.bias_share) / (1 + s * fit.bias_fast)
    return fit.bias_gain * lags + (1 - fit.bias_gain) / (1 + s * fit.bias_hold)


def open_loop(fit, frequency, sampling=True):
    """Loop gain at the PFD: pump, filter, bias loop, oscillator, divide by the total ratio,
    and half a reference period of sampling delay."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    gain = fit.icp / (2 * math.pi) * filter_impedance(fit, s) * bias_transfer(fit, s)
    gain = gain * 2 * math.pi * fit.kvco_at(fit.model_vlock) / s / fit.ratio
    if sampling:
        gain = gain * np.exp(-s * 0.5 / fit.reference_hz)
    return gain


def closed_loop(fit, frequency):
    """Reference phase to feedback phase, unity at low frequency; times divide gives the I output."""
    loop = open_loop(fit, frequency)
    return loop / (1 + loop)


def bandwidth_and_peaking(frequency, transfer):
    """Half-power (-3 dB) frequency and peaking in dB of a low-pass transfer sampled on a
    rising grid.

    Both are taken against the first sample, which must be in the flat part, and the
    half-power point is interpolated in log frequency on the first downward crossing after
    the peak.
    """
    frequency = measurement._increasing("frequency", measurement._series("frequency", frequency, minimum=3))
    try:
        magnitude = np.abs(np.asarray(transfer, dtype=complex))
    except (TypeError, ValueError) as error:
        raise ValueError("transfer is not a numeric series") from error
    if magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)):
        raise ValueError("transfer must be finite and match the frequency grid")
    if frequency[0] <= 0 or magnitude[0] <= 0:
        raise ValueError("the grid must start at a positive frequency with a non-zero transfer")
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    if abs(decibels[1] - decibels[0]) > 0.01:
        raise ValueError("the transfer is not flat at the start of the grid")
    peak = int(np.argmax(decibels))
    half_power = -10 * math.log10(2)
    below = np.flatnonzero(decibels[peak:] < half_power)
    if below.size == 0:
        raise ValueError("the transfer never falls 3 dB below its low-frequency value")
    index = peak + below[0]
    x0, x1 = np.log(frequency[index - 1]), np.log(frequency[index])
    y0, y1 = decibels[index - 1], decibels[index]
    bandwidth = math.exp(x0 + (half_power - y0) * (x1 - x0) / (y1 - y0))
    return bandwidth, float(max(0.0, decibels[peak]))


def phase_margin(fit):
    """Crossover frequency (Hz) and phase margin (deg) of the open loop with every lag."""
    grid = np.geomspace(1e5, 1e9, 4001)
    loop = open_loop(fit, grid)
    above = np.flatnonzero(np.abs(loop) < 1)
    if above.size == 0 or above[0] == 0:
        raise ValueError("the loop gain does not cross unity inside 0.1 MHz to 1 GHz")
    index = above[0]
    crossover = grid[index]
    return float(crossover), float(180 + np.degrees(np.angle(loop[index])))


def step_error(fit, times, step):
    """Linear prediction of the edge error (feedback minus reference) after a reference advance
    of step seconds at time zero: step times the step response of 1 / (1 + L)."""
    times = measurement._series("times", times)
    duration = max(8e-6, 2 * float(np.max(times)))
    count = 1 << 17
    dt = duration / count
    frequency = np.fft.rfftfreq(count, dt)
    frequency[0] = frequency[1] * 1e-3
    transfer = closed_loop(fit, frequency)
    transfer[0] = 1.0
    impulse = np.fft.irfft(transfer, count) / dt
    response = np.cumsum(impulse) * dt
    grid = np.arange(count) * dt
    return step * (1 - np.interp(times, grid, response))
