"""Duty detector: duty of p at which dcmp flips, in each chop phase, at one corner."""
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice  # noqa: E402

FREQUENCY = float(os.environ.get("DUTYDET_FREQUENCY", "3e9"))
VTMM = float(os.environ.get("DUTYDET_VTMM", "0"))
SEED = int(os.environ.get("DUTYDET_SEED", "1"))
COMPARE_FREQUENCY = 250e6
RAMP_PCT_PER_NS = float(os.environ.get("DUTYDET_RAMP_PCT_PER_NS", "0.005"))
SETTLE_DELAYS = 2.0
WINDOW_NS = float(os.environ.get("DUTYDET_WINDOW_NS", "40"))
EDGE = 20e-12

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def averaging_network(netlist):
    """Nominal R1, C1, R2, C2 of the p-side average, read from the detector's own netlist."""
    text = Path(netlist).read_text().lower()
    start = text.index(".subckt dutydet ")
    body = text[start:text.index(".ends", start)]
    values = []
    for name in ("r1p", "c1p", "r2p", "c2p"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)(meg|[fpnumk]?)\*", body, re.M)
        if not match:
            raise spice.SimulationError(f"{name} not found in the dutydet netlist")
        values.append(float(match.group(1)) * SUFFIX.get(match.group(2), 1.0))
    return values


NETWORK = []


def elmore_delay():
    first_r, first_c, second_r, second_c = NETWORK
    scale = spice.corner_param("rscale") * spice.corner_param("cscale")
    return (first_r * (first_c + second_c) + second_r * second_c) * scale


def first_delay():
    first_r, first_c, _, second_c = NETWORK
    return first_r * (first_c + second_c) * spice.corner_param("rscale") * spice.corner_param("cscale")


def timing():
    """Ramp center, end of the initial settling and stop time (ns) at this corner.

    The averages see 50 % one Elmore delay after the ramp centre. That instant is placed
    WINDOW_NS after the settling time and WINDOW_NS before the stop, so a trip point within
    about 0.2 % of 50 % is found at every corner.
    """
    delay_ns = elmore_delay() * 1e9
    settled = SETTLE_DELAYS * delay_ns
    center = settled + WINDOW_NS - delay_ns
    return center, settled, settled + 2 * WINDOW_NS


def duty_at(time_ns):
    return 50.0 + RAMP_PCT_PER_NS * (time_ns - timing()[0])


def clock_pwl(stop, invert):
    """Clock whose duty follows the ramp, one cycle at a time."""
    period = 1.0 / FREQUENCY
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = [f"0 {low}"]
    start = period / 4
    while start + period < stop:
        width = duty_at(start * 1e9) / 100.0 * period
        points.append(f"{start:.7e} {low}")
        points.append(f"{start + EDGE:.7e} {high}")
        points.append(f"{start + width:.7e} {high}")
        points.append(f"{start + width + EDGE:.7e} {low}")
        start += period
    return " ".join(points)


def chop_pwl(stop):
    """Chop phase that changes after every decision, in the reset half of cmp_clk."""
    period = 1.0 / COMPARE_FREQUENCY
    points, level, instant = ["0 0"], 0, 1e-9 + 0.6 * period
    while instant < stop:
        points.append(f"{instant:.7e} {{vdd}}" if level else f"{instant:.7e} 0")
        level = 1 - level
        points.append(f"{instant + EDGE:.7e} {{vdd}}" if level else f"{instant + EDGE:.7e} 0")
        instant += period
    return " ".join(points)


def build_deck(header, netlist, vdd):
    stop = timing()[2] * 1e-9
    first = first_delay()
    both = elmore_delay()
    start_p1 = vdd * duty_at(-first * 1e9) / 100
    start_p2 = vdd * duty_at(-both * 1e9) / 100
    compare_period = 1.0 / COMPARE_FREQUENCY
    return f"""duty detector trip points
.include {header}
.include {netlist}
.param vtmm={VTMM}
.option seed={SEED}
vdd vdd 0 {{vdd}}

* complementary clocks through equal inverters
vpsrc psrc 0 pwl({clock_pwl(stop, True)})
vnsrc nsrc 0 pwl({clock_pwl(stop, False)})
ndpp p psrc vdd vdd pmos_lvt l=21n nfin=4
ndpn p psrc 0 0 nmos_lvt l=21n nfin=4
ndnp n nsrc vdd vdd pmos_lvt l=21n nfin=4
ndnn n nsrc 0 0 nmos_lvt l=21n nfin=4
cw_p p 0 {{cwire}}
cw_n n 0 {{cwire}}

* comparator clock and chop phase from the logic
vclk clksrc 0 pulse({{vdd}} 0 1n 20p 20p {compare_period / 2 - EDGE:.6e} {compare_period:.6e})
nckp cmp_clk clksrc vdd vdd pmos_lvt l=21n nfin=2
nckn cmp_clk clksrc 0 0 nmos_lvt l=21n nfin=2
vchop chopsrc 0 pwl({chop_pwl(stop)})
rchop chopsrc chop 300
cw_cmp_clk cmp_clk 0 {{cwire}}

xdet p n cmp_clk chop dcmp vdd 0 dutydet
cw_dcmp dcmp 0 {{cwire}}
nlp dcmpb dcmp vdd vdd pmos_lvt l=21n nfin=2
nln dcmpb dcmp 0 0 nmos_lvt l=21n nfin=2

.ic v(xdet.a1p)={start_p1:.5f} v(xdet.a1n)={vdd - start_p1:.5f} v(xdet.a2p)={start_p2:.5f} v(xdet.a2n)={vdd - start_p2:.5f}
.option method=trap
.tran 1p {stop:.6e} 0 1p
.control
run
wrdata dutydet_wave.txt v(p) v(dcmp) v(cmp_clk) v(chop) v(n)
echo {spice.DONE}
.endc
.end
"""


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measured_duty_line(time, wave, level):
    """Straight-line fit of the cycle duty of one clock against time (percent, seconds)."""
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    centers, duties = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if len(fall) != 1:
            raise spice.SimulationError("missing or extra clock edge")
        centers.append((first + second) / 2)
        duties.append(100.0 * (fall[0] - first) / (second - first))
    if len(duties) < 100:
        raise spice.SimulationError("too few clock cycles")
    slope, intercept = np.polyfit(centers, duties, 1)
    residual = np.max(np.abs(np.polyval([slope, intercept], centers) - duties))
    if residual > 0.05:
        raise spice.SimulationError(f"clock duty is not a clean ramp (residual {residual:.3f} %)")
    return slope, intercept


def trip_points(time, columns, vdd):
    """Duty seen through the averages at the first decision of each chop phase that reads high.

    The duty is that of p taken against its own complement, 50 + (duty of p - duty of n) / 2,
    so the skew of the two bench drivers does not count as a detector error.
    """
    level = vdd / 2
    line_p = measured_duty_line(time, columns[:, 0], level)
    line_n = measured_duty_line(time, columns[:, 4], level)
    decisions = crossings(time, columns[:, 2], level, True)
    delay = elmore_delay()
    settled = timing()[1] * 1e-9
    trips = {}
    for chop in (0, 1):
        samples = []
        for instant in decisions:
            probe = instant + 1.5e-9
            if instant < settled or probe > time[-1]:
                continue
            if (np.interp(instant, time, columns[:, 3]) > level) != bool(chop):
                continue
            samples.append((instant, np.interp(probe, time, columns[:, 1]) > level))
        states = [state for _, state in samples]
        if not states or states[0] or not states[-1]:
            raise spice.SimulationError(f"dcmp did not go from low to high in chop phase {chop}")
        flip = states.index(True)
        if not all(states[flip:]):
            raise spice.SimulationError(f"dcmp chattered after its first flip in chop phase {chop}")
        seen = []
        for k in (flip - 1, flip):
            instant = samples[k][0] - delay
            seen.append(50.0 + (np.polyval(line_p, instant) - np.polyval(line_n, instant)) / 2)
        trips[chop] = (seen[0] + seen[1]) / 2
    return trips


def main():
    folder, header, netlist = spice.prepare("dutydet", ["dutydet"])
    NETWORK[:] = averaging_network(netlist)
    vdd = spice.corner_vdd()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(folder, "dutydet", build_deck(header, netlist, vdd))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    time, columns = spice.read_table(folder / "dutydet_wave.txt")
    stop_ns = timing()[2]
    if time[-1] < stop_ns * 1e-9 * 0.999:
        raise spice.SimulationError("transient ended early")
    trips = trip_points(time, columns, vdd)

    print(f"trip_pct_chop0 = {trips[0]:.4f}")
    print(f"trip_pct_chop1 = {trips[1]:.4f}")
    print(f"trip_pct_mean = {(trips[0] + trips[1]) / 2:.4f}")
    print(f"cpu {cpu:.1f} s for {stop_ns:.0f} ns, {cpu / stop_ns:.2f} s per ns", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"dutydet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
