import csv
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice  # noqa: E402

BANDS = range(8)
SWEEP_V = (0.20, 0.30, 0.40, 0.50)
TARGET_GHZ = 6.0
WINDOW_MID_V = 0.35
SETTLE_NS = 1.5
MEASURE_NS = 4.0
MAX_STEP_PS = 2
KICKS_V = (0.2, 0.15, 0.25)
KVCO_STEP_V = 0.02
LOCK_TOLERANCE_V = 0.002
MAX_REFINEMENTS = 4

D2C = (spice.ROOT / "circuits" / "d2c.sp").exists()
CELLS = ["vi", "ring", "d2c"] if D2C else ["vi", "ring"]

if D2C:
    LOAD = """* converter with its own loads
Xd2c op on ck ckb vdd 0 d2c
Nckp ckl ck vdd vdd pmos_lvt l=21n nfin=4
Nckn ckl ck 0 0 nmos_lvt l=21n nfin=2
Nbkp ckbl ckb vdd vdd pmos_lvt l=21n nfin=4
Nbkn ckbl ckb 0 0 nmos_lvt l=21n nfin=2
Cckl ckl 0 1f
Cckbl ckbl 0 1f
"""
else:
    LOAD = """* stand-in for the converter inputs
Nlpp lp op vdd vdd pmos_lvt l=21n nfin=4
Nlpn lp op 0 0 nmos_lvt l=21n nfin=2
Nlnp ln on vdd vdd pmos_lvt l=21n nfin=4
Nlnn ln on 0 0 nmos_lvt l=21n nfin=2
Clp lp 0 1f
Cln ln 0 1f
"""


class Runner:
    def __init__(self):
        self.folder, self.header, self.netlist = spice.prepare("ring", CELLS)
        self.simulated_ns = 0.0
        self.count = 0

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
echo {spice.DONE}
.endc
.end
"""

    def frequency(self, band, vctrl):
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
        values = spice.measures(log, ["iring", "ibias", "vbnavg", "vbpavg"])
        time, columns = spice.read_table(self.folder / data)
        ghz = ring_frequency_ghz(time, columns[:, 0] - columns[:, 1], SETTLE_NS * 1e-9)
        vdd = spice.corner_vdd()
        self.bias = (values["vbpavg"], values["vbnavg"])
        return ghz, values["iring"] * vdd * 1e3, values["ibias"] * vdd * 1e3


def ring_frequency_ghz(time, differential, start):
    keep = time >= start
    time, differential = time[keep], differential[keep]
    below = differential[:-1] < 0
    rising = np.where(below & (differential[1:] >= 0))[0]
    if len(rising) < 6:
        raise spice.SimulationError(f"ring not oscillating ({len(rising)} rising crossings)")
    fraction = -differential[rising] / (differential[rising + 1] - differential[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])
    periods = np.diff(crossings)
    if np.ptp(periods) > 0.05 * np.mean(periods):
        raise spice.SimulationError("ring period not steady over the measurement window")
    return (len(periods) / (crossings[-1] - crossings[0])) * 1e-9


def lock_voltage(volts, ghz, target):
    """Voltage where a rising tuning curve crosses target, or None outside it."""
    if not ghz[0] <= target <= ghz[-1]:
        return None
    return float(np.interp(target, ghz, volts))


def characterize():
    """Tuning curves of every band, and the band and lock voltage for the 6 GHz ring."""
    runner = Runner()
    sweep = {}
    rows = []
    for band in BANDS:
        results = [runner.frequency(band, v) for v in SWEEP_V]
        sweep[band] = np.array([r[0] for r in results])
        for v, (ghz, ring_mw, bias_mw) in zip(SWEEP_V, results):
            rows.append((band, v, ghz, ring_mw, bias_mw))
            print(f"band {band} vctrl {v:.2f} V: {ghz:.3f} GHz, ring {ring_mw:.2f} mW, "
                  f"bias {bias_mw:.2f} mW", file=sys.stderr)
        if np.any(np.diff(sweep[band]) <= 0):
            raise spice.SimulationError(f"band {band} does not tune monotonically")

    overlaps = [(sweep[b][-1] - sweep[b + 1][0]) / sweep[b + 1][0] * 100 for b in list(BANDS)[:-1]]

    candidates = {}
    for band in BANDS:
        v = lock_voltage(np.array(SWEEP_V), sweep[band], TARGET_GHZ)
        if v is not None:
            candidates[band] = v
    if not candidates:
        raise spice.SimulationError(f"no band reaches {TARGET_GHZ} GHz inside the window")
    band6g = min(candidates, key=lambda b: abs(candidates[b] - WINDOW_MID_V))

    guess = candidates[band6g]
    low, high = guess - KVCO_STEP_V, guess + KVCO_STEP_V
    for v in (low, high):
        rows.append((band6g, v) + runner.frequency(band6g, v))
    f_low, f_high = rows[-2][2], rows[-1][2]
    kvco = (f_high - f_low) / (high - low)
    if kvco <= 0:
        raise spice.SimulationError(f"band {band6g} does not tune up around {TARGET_GHZ} GHz")
    points = [(low, f_low), (high, f_high)]
    for _ in range(MAX_REFINEMENTS):
        (v_a, f_a), (v_b, f_b) = sorted(points, key=lambda p: abs(p[1] - TARGET_GHZ))[:2]
        if f_a == f_b:
            raise spice.SimulationError("secant refinement met a flat tuning curve")
        estimate = v_a + (TARGET_GHZ - f_a) * (v_b - v_a) / (f_b - f_a)
        ghz, ring_mw, bias_mw = runner.frequency(band6g, estimate)
        points.append((estimate, ghz))
        rows.append((band6g, estimate, ghz, ring_mw, bias_mw))
        if abs(ghz - TARGET_GHZ) / kvco < LOCK_TOLERANCE_V:
            vlock = estimate
            break
    else:
        raise spice.SimulationError("lock voltage refinement did not converge")

    with open(runner.folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "ring_ghz", "ring_mw", "bias_mw"])
        for row in rows:
            writer.writerow([row[0], f"{row[1]:.4f}", f"{row[2]:.4f}", f"{row[3]:.3f}", f"{row[4]:.3f}"])

    return dict(runner=runner, sweep=sweep, overlaps=overlaps, band6g=band6g, vlock=vlock, kvco=kvco,
                ring_mw=ring_mw, bias_mw=bias_mw)


def main():
    result = characterize()
    sweep, runner = result["sweep"], result["runner"]
    print(f"iq_min_ghz = {sweep[0][0] / 2:.4f}")
    print(f"iq_max_ghz = {sweep[7][-1] / 2:.4f}")
    print(f"overlap_pct = {min(result['overlaps']):.2f}")
    print(f"kvco_ghz_per_v = {result['kvco']:.3f}")
    print(f"band6g = {result['band6g']}")
    print(f"vlock6g_v = {result['vlock']:.4f}")
    print(f"ring_power_mw = {result['ring_mw']:.3f}")
    print(f"bias_power_mw = {result['bias_mw']:.3f}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"{runner.count} runs, {runner.simulated_ns:.1f} ns simulated, cpu {cpu:.1f} s, "
          f"{cpu / runner.simulated_ns:.2f} s per ns", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
