import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice  # noqa: E402

PERIOD = 4e-9
SHORT_PERIOD = 2e-9
EDGE = 20e-12
WARMUP_CYCLES = 2
WINDOW_ERRORS_PS = [0, 100, 250, 1000, -100, -250, -1000]
DEADZONE_ERRORS_PS = [-20, -10, -5, -2, 0, 2, 5, 10, 20]
LOCK_WINDOW_OUTSIDE_PS = 250
FINE_STEP = 1e-12
MIDDLE_STEP = 2e-12
COARSE_STEP = 20e-12
HOLD_SECONDS = 1e-9
GUARD = Path(__file__).resolve().parent.parent / "fellowphase" / "step_guard.va"


def clock_pwl(edges, periods, vdd):
    points = [(0.0, 0.0)]
    for rise, period in zip(edges, periods):
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


def crossings(time_axis, values, level, rising):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[~above[index]]
    else:
        index = index[above[index]]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def pulse_width(time_axis, values, level, start, stop):
    rises = crossings(time_axis, values, level, True)
    falls = crossings(time_axis, values, level, False)
    rises = rises[(rises > start) & (rises < stop)]
    if len(rises) != 1:
        raise spice.SimulationError(f"expected one pulse between {start:.3e} and {stop:.3e}, got {len(rises)}")
    after = falls[falls > rises[0]]
    if len(after) == 0:
        raise spice.SimulationError(f"pulse at {rises[0]:.3e} never ends")
    return after[0] - rises[0]


def main():
    started = spice.cpu_seconds()
    vdd = spice.corner_vdd()
    folder, header, netlist = spice.prepare("pfd", ["pfd", "cp", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"])
    merged = spice.merged_netlist(folder, netlist)

    errors_ps = [0] * WARMUP_CYCLES + WINDOW_ERRORS_PS + DEADZONE_ERRORS_PS
    periods = [PERIOD] * (WARMUP_CYCLES + len(WINDOW_ERRORS_PS)) + [SHORT_PERIOD] * len(DEADZONE_ERRORS_PS)
    ref_edges = list(PERIOD + np.cumsum([0.0] + periods[:-1]))
    fb_edges = [edge + error * 1e-12 for edge, error in zip(ref_edges, errors_ps)]
    stop = ref_edges[-1] + periods[-1]

    deck = f"""pfd reset width, lock window and dead zone
.include {header}
.include {merged}
.param vtmm=0
.option method=trap

* at -40 C the off currents leave latch and stack nodes floating, and the operating
* point is lost without a shunt on every node (10 Gohm, under 0.1 nA; 1 Tohm served
* at ff but not at ss)
.option rshunt=1e10
vdd vdd 0 {{vdd}}

* clock sources through two inverters
vref_clock ref_src 0 pwl({clock_pwl(ref_edges, periods, vdd)})
vfb_clock fb_src 0 pwl({clock_pwl(fb_edges, periods, vdd)})
Xref1 0 vdd ref_src ref_mid INVx1_ASAP7_75t_R
Xref2 0 vdd ref_mid ref INVx2_ASAP7_75t_R
Xfb1 0 vdd fb_src fb_mid INVx1_ASAP7_75t_R
Xfb2 0 vdd fb_mid fb INVx2_ASAP7_75t_R
Cw_ref ref 0 {{cwire}}
Cw_fb fb 0 {{cwire}}

Xpfd ref fb up upb dn dnb pwin vdd 0 pfd

* charge pump as load, vctrl held
vctrl vctrl 0 0.35
vref_src vref_src 0 0.25
Rvref vref_src vref 10k
vhigh high 0 {{vdd}}
Rhigh high logic_high 300
Rlow 0 logic_low 300
Xcp up upb dn dnb vctrl vctrl logic_high logic_low logic_high logic_low logic_high logic_low logic_low logic_low vref vdd 0 cp
Cw_up up 0 {{cwire}}
Cw_upb upb 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_dnb dnb 0 {{cwire}}
Cw_vref vref 0 {{cwire}}

* lock logic input
Xlogic 0 vdd pwin pwin_load INVx1_ASAP7_75t_R
Cw_pwin pwin 0 {{cwire}}
Cw_load pwin_load 0 {{cwire}}

* the PFD latches fail Newton on steps above about 2 ps, so the step is held at 1 ps
* for about 150 ps after every edge of ref or fb (the pulse widths), at 2 ps up to
* about 400 ps (the pwin samplers) and coarse in between. the flip-flops leave the
* operating point a few mV off their rails and settle within about 200 ps, which
* stopped the run at ss on a coarse step, so the first nanosecond is held at 2 ps too
Nguard ref fb step_guard
.model step_guard step_guard fine={FINE_STEP:.1e} middle={MIDDLE_STEP:.1e} coarse={COARSE_STEP:.1e}
+ hold={HOLD_SECONDS:.1e}

.tran 1p {stop:.4e} 0 {COARSE_STEP:.1e}
.control
pre_osdi {spice.compiled(GUARD)}
run
wrdata pfd_wave.txt v(ref) v(fb) v(up) v(dn) v(upb) v(dnb) v(pwin) i(vctrl)
echo {spice.DONE}
.endc
.end
"""
    spice.run(folder, "pfd", deck)
    time_axis, columns = spice.read_table(folder / "pfd_wave.txt")
    ref, fb, up, dn, upb, dnb, pwin, pump_current = columns.T
    half = vdd / 2

    def widths(cycle):
        edge = ref_edges[cycle]
        reach = 0.4 * periods[cycle]
        start, stop_window = edge - reach, edge + reach
        return (pulse_width(time_axis, up, half, start, stop_window),
                pulse_width(time_axis, dn, half, start, stop_window))

    zero_cycles = [index for index, error in enumerate(errors_ps) if error == 0 and index >= 1]
    reset_widths = np.array([widths(index) for index in zero_cycles]) * 1e12

    pwin_fails = 0
    for cycle, error in enumerate(errors_ps):
        if cycle < WARMUP_CYCLES or cycle >= WARMUP_CYCLES + len(WINDOW_ERRORS_PS):
            continue
        read_at = ref_edges[cycle] + periods[cycle] - 50e-12
        flag = np.interp(read_at, time_axis, pwin) > half
        expected = abs(error) >= LOCK_WINDOW_OUTSIDE_PS
        if flag != expected:
            pwin_fails += 1
        print(f"pwin_err{'m' if error < 0 else 'p'}{abs(error)} = {int(flag)}")

    first = WARMUP_CYCLES + len(WINDOW_ERRORS_PS)
    net_ps = []
    for index in range(len(DEADZONE_ERRORS_PS)):
        up_width, dn_width = widths(first + index)
        net_ps.append((up_width - dn_width) * 1e12)
    net_ps = np.array(net_ps)
    error_axis = np.array(DEADZONE_ERRORS_PS, dtype=float)
    slope, offset = np.polyfit(error_axis, net_ps, 1)
    near = np.abs(error_axis) <= 5
    slope_near, _ = np.polyfit(error_axis[near], net_ps[near], 1)
    for error, net in zip(DEADZONE_ERRORS_PS, net_ps):
        print(f"updn_ps_err{'m' if error < 0 else 'p'}{abs(error)} = {net:.2f}")

    charge_fc = []
    for index in range(len(DEADZONE_ERRORS_PS)):
        edge = ref_edges[first + index]
        reach = 0.4 * periods[first + index]
        inside = (time_axis > edge - reach) & (time_axis < edge + reach)
        charge_fc.append(np.trapezoid(pump_current[inside], time_axis[inside]) * 1e15)
    charge_fc = np.array(charge_fc)
    charge_slope, charge_offset = np.polyfit(error_axis, charge_fc, 1)
    charge_slope_near, _ = np.polyfit(error_axis[near], charge_fc[near], 1)

    ref_rises = crossings(time_axis, ref, half, True)
    pwin_edges = np.sort(np.concatenate([crossings(time_axis, pwin, half, rising) for rising in (True, False)]))
    pwin_delays = []
    for edge in pwin_edges:
        before = ref_rises[ref_rises < edge]
        if len(before):
            pwin_delays.append((edge - before[-1]) * 1e12)
    if not pwin_delays:
        raise spice.SimulationError("pwin never changes")

    upb_skew = edge_skew(time_axis, up, upb, half)
    dnb_skew = edge_skew(time_axis, dn, dnb, half)

    print(f"reset_ps = {reset_widths.mean():.2f}")
    print(f"reset_ps_min = {reset_widths.min():.2f}")
    print(f"reset_ps_max = {reset_widths.max():.2f}")
    print(f"pwin_fails = {pwin_fails}")
    print(f"pwin_change_after_ref_ps_min = {min(pwin_delays):.1f}")
    print(f"pwin_change_after_ref_ps_max = {max(pwin_delays):.1f}")
    print(f"updn_slope = {slope:.3f}")
    print(f"updn_slope_near_zero = {slope_near:.3f}")
    print(f"updn_offset_ps = {offset:.2f}")
    print(f"pump_ua_from_charge = {charge_slope * 1e3:.2f}")
    print(f"charge_slope_ratio_near_zero = {charge_slope_near / charge_slope:.3f}")
    print(f"charge_offset_ps = {charge_offset / charge_slope:.2f}")
    print(f"upb_skew_ps = {upb_skew:.2f}")
    print(f"dnb_skew_ps = {dnb_skew:.2f}")
    cpu_seconds = spice.cpu_seconds() - started
    print(f"cpu_s_per_ns = {cpu_seconds / (stop * 1e9):.3f}")
    print(f"cpu_s = {cpu_seconds:.1f}")


def edge_skew(time_axis, true_signal, complement, level):
    """Worst time between an edge of a signal and the opposite edge of its complement."""
    worst = 0.0
    for rising in (True, False):
        edges = crossings(time_axis, true_signal, level, rising)
        partner = crossings(time_axis, complement, level, not rising)
        if len(edges) == 0 or len(partner) == 0:
            raise spice.SimulationError("no edges for skew")
        for edge in edges:
            worst = max(worst, np.min(np.abs(partner - edge)))
    return worst * 1e12


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
