"""Ring tuning at the corner: vi, ring and converter runs, the band that holds a target
frequency and the lock voltage in it."""
import sys

import numpy as np

from fellowphase import measure, spice

CELLS = ["vi", "ring", "d2c"]
SETTLE_NS = 1.5
MEASURE_NS = 4.0
MAX_STEP_PS = 2
KICKS_V = (0.2, 0.15, 0.25)
WINDOW_MID_V = 0.35
WINDOW_V = (0.20, 0.50)
LOCK_TOLERANCE_V = 0.002
MAX_REFINEMENTS = 4
NOMINAL_KVCO = 5.5e9

LOAD = """* converter with its own loads
Xd2c op on ck ckb vdd 0 d2c
Nckp ckl ck vdd vdd pmos_lvt l=21n nfin=4
Nckn ckl ck 0 0 nmos_lvt l=21n nfin=2
Nbkp ckbl ckb vdd vdd pmos_lvt l=21n nfin=4
Nbkn ckbl ckb 0 0 nmos_lvt l=21n nfin=2
Cckl ckl 0 1f
Cckbl ckbl 0 1f
"""


class Runner:
    """One short transient of vi, ring and converter per band and control voltage."""

    def __init__(self, bench, folder=None, header=None, netlist=None):
        if folder is None:
            folder, header, netlist = spice.prepare(bench, CELLS)
        self.folder, self.header, self.netlist = folder, header, netlist
        self.simulated_ns = 0.0
        self.count = 0
        self.points = []

    def deck(self, band, vctrl, data, kick):
        bits = [(band >> k) & 1 for k in range(3)]
        stop = SETTLE_NS + MEASURE_NS
        levels = "\n".join(f"vband{k} bandsrc{k} 0 {{{bit}*vdd}}\nrband{k} bandsrc{k} band{k} 300"
                           for k, bit in enumerate(bits))
        return f"""ring band {band} vctrl {vctrl:.4f}
.include {self.header}
.include {self.netlist}
.param vtmm=0
vdd vdd 0 {{vdd}}
vring vdd vdd_ring 0
vbias vdd vdd_bias 0

* static inputs
{levels}
ven ensrc 0 {{vdd}}
ren ensrc en 300
vfast fastsrc 0 0
rfast fastsrc bias_fast 300
vctl ctlsrc 0 {vctrl:.5f}
rctl ctlsrc vctrl 1k

* device under test
Xvi vctrl en bias_fast vrep vtd vbp vbn vref vdd_bias 0 vi
Xring vbp vbn band0 band1 band2 op on vrep vtd vdd_ring 0 ring
Cw_op op 0 {{cwire}}
Cw_on on 0 {{cwire}}
Cw_vrep vrep 0 {{cwire}}
Cw_vtd vtd 0 {{cwire}}
Cw_vbp vbp 0 {{cwire}}
Cw_vbn vbn 0 {{cwire}}
Cw_vref vref 0 {{cwire}}
{LOAD}
.ic v(op)={kick}
.option method=trap rshunt=1e10
.tran 1p {stop}n 0 {MAX_STEP_PS}p
.control
run
wrdata {data} v(op) v(on)
meas tran iring avg i(vring) from={SETTLE_NS}n to={stop}n
meas tran ibias avg i(vbias) from={SETTLE_NS}n to={stop}n
meas tran vbnavg avg v(vbn) from={SETTLE_NS}n to={stop}n
meas tran vbpavg avg v(vbp) from={SETTLE_NS}n to={stop}n
meas tran vrefavg avg v(vref) from={SETTLE_NS}n to={stop}n
echo {spice.DONE}
.endc
.end
"""

    def frequency(self, band, vctrl):
        """Ring frequency in GHz, ring and bias power in mW."""
        name = f"b{band}_v{round(vctrl * 1e4):04d}"
        data = f"{name}.txt"
        for attempt, kick in enumerate(KICKS_V):
            try:
                log = spice.run(self.folder, name, self.deck(band, vctrl, data, kick))
                break
            except spice.SimulationError:
                # the balanced operating point sometimes fails to converge; another start level gets past it
                if attempt == len(KICKS_V) - 1:
                    raise
        self.simulated_ns += SETTLE_NS + MEASURE_NS
        self.count += 1
        values = spice.measures(log, ["iring", "ibias", "vbnavg", "vbpavg", "vrefavg"])
        time, columns = spice.read_table(self.folder / data)
        ghz = ring_frequency_ghz(time, columns[:, 0] - columns[:, 1], SETTLE_NS * 1e-9)
        vdd = spice.corner_vdd()
        self.bias = (values["vbpavg"], values["vbnavg"])
        self.vref = values["vrefavg"]
        ring_mw, bias_mw = values["iring"] * vdd * 1e3, values["ibias"] * vdd * 1e3
        self.points.append((band, vctrl, ghz, ring_mw, bias_mw))
        return ghz, ring_mw, bias_mw


def ring_frequency_ghz(time, differential, start):
    keep = time >= start
    crossings = measure.crossings(time[keep], differential[keep], 0.0)
    if len(crossings) < 6:
        raise spice.SimulationError(f"ring not oscillating ({len(crossings)} rising crossings)")
    periods = np.diff(crossings)
    if np.ptp(periods) > 0.05 * np.mean(periods):
        raise spice.SimulationError("ring period not steady over the measurement window")
    return (len(periods) / (crossings[-1] - crossings[0])) * 1e-9


def secant_lock(runner, band, target_ghz, points, kvco_ghz):
    """Refine the control voltage for target_ghz by secant steps from the measured points
    [(vctrl, ghz), ...] until the ring is within LOCK_TOLERANCE_V of it."""
    points = list(points)
    for _ in range(MAX_REFINEMENTS):
        (v_a, f_a), (v_b, f_b) = sorted(points, key=lambda p: abs(p[1] - target_ghz))[:2]
        if f_a == f_b:
            raise spice.SimulationError("secant refinement met a flat tuning curve")
        estimate = v_a + (target_ghz - f_a) * (v_b - v_a) / (f_b - f_a)
        ghz, _, _ = runner.frequency(band, estimate)
        points.append((estimate, ghz))
        if abs(ghz - target_ghz) / kvco_ghz < LOCK_TOLERANCE_V:
            return estimate, points
    raise spice.SimulationError("lock voltage refinement did not converge")


def find_band(runner, target_ghz, bands=8):
    """Band whose frequency at the window's middle is nearest target_ghz, by bisection over
    the bands, which rise monotonically. Returns the band and the mid-window points seen."""
    seen = {}

    def mid(band):
        if band not in seen:
            seen[band] = runner.frequency(band, WINDOW_MID_V)[0]
        return seen[band]

    low, high = 0, bands - 1
    while high - low > 1:
        middle = (low + high) // 2
        if mid(middle) <= target_ghz:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(mid(b) - target_ghz))
    for lower, upper in zip(sorted(seen), sorted(seen)[1:]):
        if seen[upper] <= seen[lower]:
            raise spice.SimulationError(f"band {upper} is not faster than band {lower} at the window middle")
    return band, seen


def lock_point(runner, target_ghz, probe_v=0.04):
    """Band, lock voltage within LOCK_TOLERANCE_V, and every point measured in that band."""
    band, seen = find_band(runner, target_ghz)
    mid_ghz = seen[band]
    probe = WINDOW_MID_V + (probe_v if mid_ghz < target_ghz else -probe_v)
    probe_ghz = runner.frequency(band, probe)[0]
    kvco = (probe_ghz - mid_ghz) / (probe - WINDOW_MID_V)
    if kvco <= 0:
        raise spice.SimulationError(f"band {band} does not tune up at the window middle")
    vlock, points = secant_lock(runner, band, target_ghz, [(WINDOW_MID_V, mid_ghz), (probe, probe_ghz)], kvco)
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


def pump_code(kvco):
    """Pump code that holds Icp times Kvco (Hz/V) at its nominal value; code 5 is 7 units at 5.5 GHz/V."""
    units = 7 * NOMINAL_KVCO / kvco
    return int(min(15, max(0, round(units) - 2)))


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
    for band, vctrl, ghz, ring_mw, bias_mw in runner.points:
        print(f"band {band} vctrl {vctrl:.4f} V: {ghz:.4f} GHz, ring {ring_mw:.2f} mW, "
              f"bias {bias_mw:.2f} mW", file=sys.stderr)
