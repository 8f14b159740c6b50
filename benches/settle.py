"""Settling run: transistor PFD, pump and filter with the oscillator and dividers fitted at the corner."""
import csv
import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import loopmodel, measure, registers, spice, tuning  # noqa: E402
from fellowphase import progress  # noqa: E402

HERE = Path(__file__).resolve().parent
CELLS = ["pfd", "cp", "lpf", "vi", "ring", "d2c", "div2iq", "divn", "trim", "outbuf", "dutydet",
         "BUFx12f_ASAP7_75t_R"]
RING_GHZ = 6.0
REFERENCE_HZ = 250e6
DIVIDE = 12
STEP = 250e-12
STEP_TIME = 20e-9
RUN = 1e-6
LIMIT = 50e-12
HOLD_CYCLES = 40
# the static offset is the mean of the last 40 cycles of the run, and the 40 before them show its drift
STATIC_CYCLES = 40
PROGRESS_EVERY = 100e-9
EDGE = 20e-12
# the transistor PFD fails to converge on a latch flip at 5 ps and above at ff, and a 5 ps step stopped
# the 1 us run at tt in sign-off, so a guard holds the step at 3 ps (2 ps at ff) for a while after every
# reference and feedback edge and lets it grow in between
FINE_STEP = {"ff": 2e-12}.get(spice.corner_name(), 3e-12)
COARSE_STEP = 40e-12
GUARD_TAU = 80e-12
GUARD_THRESHOLD = 5e-3

# the divider rises on the fourth I edge, and the oscillator starts a quarter cycle before its first
FIRST_EDGE_COUNT = 4
PHASE_START = -0.25
BRIDGE_DELAY = 1e-12
LAG_CAPACITANCE = 1e-12

DIVIDER_CK_PERIOD = 1 / (RING_GHZ * 1e9)
DIVIDER_RUN = 10e-9
DIVIDER_RAMP = 0.3e-9
# the outputs can glitch while the supply ramps, so no edge before this time is counted
DIVIDER_QUIET = 0.5e-9
# a 3 ps step moves the fitted delay by about 0.4 ps, which shifts the reference and the fitted
# divider alike and so leaves every edge error as it was
DIVIDER_STEP = 3e-12


def last_before(edges, times):
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0):
        raise spice.SimulationError("an output edge has no clock edge before it")
    return edges[index]


def divider_fit(folder, header, netlist, vdd):
    """Delay from the I edge to the feedback edge of the transistor dividers, and their ratio errors."""
    fields = dict(header=header, netlist=netlist, ck_delay=f"{DIVIDER_CK_PERIOD / 4:.4e}", edge=f"{EDGE:.3e}",
                  ck_high=f"{DIVIDER_CK_PERIOD / 2 - EDGE:.4e}", ck_period=f"{DIVIDER_CK_PERIOD:.5e}",
                  stop=f"{DIVIDER_RUN:.3e}", max_step=f"{DIVIDER_STEP:.1e}", ramp=f"{DIVIDER_RAMP:.1e}",
                  done=spice.DONE)
    deck = Template((HERE / "settle_dividers.cir").read_text()).substitute(fields)
    spice.run(folder, "dividers", deck)
    time, columns = spice.read_table(folder / "dividers_wave.txt")
    level = vdd / 2
    ck, i_clock, fb = (measure.crossings(time, columns[:, k], level) for k in range(3))
    fb = fb[fb > 2e-9]
    if fb.size < 2:
        raise spice.SimulationError(f"{fb.size} feedback edges in the divider run, the fit needs 2")

    i_clock = i_clock[i_clock > ck[0]]
    errors = 0
    for first, second in zip(fb[:-1], fb[1:]):
        errors += int(np.sum((i_clock > first) & (i_clock <= second)) != DIVIDE)
    window_start = max(fb[0] - DIVIDE * 2 * DIVIDER_CK_PERIOD, DIVIDER_QUIET)
    i_in_window = i_clock[(i_clock > window_start) & (i_clock < fb[-1])]
    for first, second in zip(i_in_window[:-1], i_in_window[1:]):
        errors += int(np.sum((ck > first) & (ck <= second)) != 2)

    to_i = i_in_window - last_before(ck, i_in_window)
    to_fb = fb - last_before(i_clock, fb)
    if np.max(to_fb) > 0.8 * 2 * DIVIDER_CK_PERIOD or np.max(to_i) > 0.8 * DIVIDER_CK_PERIOD:
        raise spice.SimulationError("divider delay longer than most of a clock period, the edge pairing is ambiguous")
    return float(np.mean(to_i)), float(np.mean(to_fb)), errors


def fitted_loop(folder, header, netlist, vdd):
    """Band, lock voltage, tuning fit, bias-loop lags and divider delay of the transistor blocks at the corner."""
    runner = progress.Runner("settle", folder, header, netlist)
    started = spice.cpu_seconds()
    progress.say("settle", "lock search")
    band, vlock, _ = tuning.lock_point(runner, RING_GHZ)
    f0, kvco, kvco2, vstart = loopmodel.fit_oscillator(runner, band, vlock)
    ring_mw, bias_mw = min((p for p in runner.points if p[0] == band), key=lambda p: abs(p[1] - vlock))[3:]
    tuning.report(runner)
    search_cpu = spice.cpu_seconds() - started

    # the same two lags as the model, fitted from a vctrl step through vi, ring and d2c
    started = spice.cpu_seconds()
    progress.say("settle", f"bias lag fit in band {band} at {vlock:.4f} V")
    slow, fast, share, gain = loopmodel.bias_loop(folder, header, netlist, vdd, band, vlock)
    lag_cpu = spice.cpu_seconds() - started

    started = spice.cpu_seconds()
    progress.say("settle", "divider fit")
    div2_delay, divider_delay, ratio_errors = divider_fit(folder, header, netlist, vdd)
    if ratio_errors:
        raise spice.SimulationError(f"transistor dividers miscounted {ratio_errors} times at {RING_GHZ} GHz")
    divider_cpu = spice.cpu_seconds() - started
    return dict(band=band, vlock=vlock, vstart=vstart, f0=f0, kvco=kvco, kvco2=kvco2, vref=runner.vref,
                ring_mw=ring_mw, bias_mw=bias_mw, div2_delay=div2_delay, divider_delay=divider_delay,
                bias_slow=slow, bias_fast=fast, bias_share=share, bias_gain=gain / kvco, bias_hold=loopmodel.load_hold(),
                lag_cpu=lag_cpu, divider_cpu=divider_cpu,
                code=registers.pump_code(band), search_cpu=search_cpu)


def closed_run(folder, header, netlist, vdd, fit, step, stop):
    """Transistor PFD, pump and filter around the fitted oscillator and divider."""
    # reference placed on the feedback edges of the fitted loop, then advanced by the step
    i_hertz = RING_GHZ * 1e9 / 2
    first_fb = (FIRST_EDGE_COUNT - 1 - PHASE_START) / i_hertz + BRIDGE_DELAY + fit["divider_delay"] + EDGE / 2
    period = 1 / REFERENCE_HZ
    count = int((stop - first_fb) / period)
    edges = first_fb + period * np.arange(count)
    edges[edges >= STEP_TIME] -= step

    bits = {f"icp{k}": f"{((fit['code'] >> k) & 1) * vdd:.4f}" for k in range(4)}
    fields = dict(header=header, netlist=netlist, reference=loopmodel.clock_pwl(edges, vdd), vref=f"{fit['vref']:.5f}",
                  f0=f"{fit['f0']:.6e}", v0=f"{fit['vlock']:.6f}", kvco=f"{fit['kvco']:.6e}",
                  kvco2=f"{fit['kvco2']:.6e}", slow_r=f"{fit['bias_slow'] / LAG_CAPACITANCE:.5e}",
                  fast_r=f"{fit['bias_fast'] / LAG_CAPACITANCE:.5e}", lag_c=f"{LAG_CAPACITANCE:.1e}",
                  share=f"{fit['bias_share']:.5f}", rest=f"{1 - fit['bias_share']:.5f}", gain=f"{fit['bias_gain']:.5f}",
                  hold_r=f"{max(fit['bias_hold'], 1e-12) / LAG_CAPACITANCE:.5e}",
                  hold_share=f"{1 - fit['bias_gain']:.5f}",
                  divide=DIVIDE, high_cycles=DIVIDE // 2, first_count=DIVIDE + 1 - FIRST_EDGE_COUNT,
                  divider_delay=f"{fit['divider_delay']:.4e}", bridge_delay=f"{BRIDGE_DELAY:.1e}",
                  vdd_level=f"{vdd:.4f}", edge=f"{EDGE:.3e}", vstart=f"{fit['vstart']:.6f}",
                  phase_start=PHASE_START, print_step="10p",
                  fine=f"{FINE_STEP:.2e}", coarse=f"{COARSE_STEP:.2e}", tau=f"{GUARD_TAU:.2e}",
                  threshold=f"{GUARD_THRESHOLD:.2e}", stop=f"{stop:.6e}", done=spice.DONE, **bits)
    deck = Template((HERE / "settle.cir").read_text()).substitute(fields)
    libraries = "".join(f"pre_osdi {library}\n" for library in
                        (spice.oscillator_library(), spice.compiled(spice.ROOT / "fellowphase" / "step_guard.va")))
    with progress.transient("settle", folder / "settle.log", "closed run", PROGRESS_EVERY, stop):
        spice.run(folder, "settle", deck.replace(".control\n", ".control\n" + libraries, 1))

    time, columns = spice.read_table(folder / "settle_wave.txt")
    level = vdd / 2
    ref_edges = measure.crossings(time, columns[:, 0], level)
    fb_edges = measure.crossings(time, columns[:, 1], level)
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges)
    with open(folder / "settle_edges.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_ref_s", "error_s"])
        writer.writerows(zip(ref_times, errors))
    return time, columns, ref_times, errors


def print_fit(fit):
    print(f"band = {fit['band']}")
    print(f"icp_code = {fit['code']}")
    print(f"vlock_v = {fit['vlock']:.4f}")
    print(f"model_vlock_v = {fit['vstart']:.4f}")
    print(f"kvco_ghz_per_v = {fit['kvco'] / 1e9:.3f}")
    print(f"kvco2_ghz_per_v2 = {fit['kvco2'] / 1e9:.2f}")
    print(f"vref_v = {fit['vref']:.4f}")
    print(f"div2_delay_ps = {fit['div2_delay'] * 1e12:.2f}")
    print(f"divider_delay_ps = {fit['divider_delay'] * 1e12:.2f}")
    print(f"bias_slow_ns = {fit['bias_slow'] * 1e9:.3f}")
    print(f"bias_fast_ps = {fit['bias_fast'] * 1e12:.1f}")
    print(f"bias_slow_share = {fit['bias_share']:.3f}")
    print(f"bias_gain = {fit['bias_gain']:.3f}")
    print(f"lock_search_cpu_s = {fit['search_cpu']:.1f}")
    print(f"lag_fit_cpu_s = {fit['lag_cpu']:.1f}")
    print(f"divider_fit_cpu_s = {fit['divider_cpu']:.1f}")


def settle(folder, header, netlist, vdd, fit):
    stop = STEP_TIME + RUN
    started = spice.cpu_seconds()
    progress.say("settle", "closed run")
    time, columns, ref_times, errors = closed_run(folder, header, netlist, vdd, fit, STEP, stop)
    closed_cpu = spice.cpu_seconds() - started
    after = ref_times >= STEP_TIME
    if np.sum(after) < 2 * STATIC_CYCLES:
        raise spice.SimulationError(f"{np.sum(after)} edge errors after the step, the static offset needs "
                                    f"{2 * STATIC_CYCLES}")
    origin = ref_times[after][0]
    settled = measure.settled_time(ref_times[after], errors[after], LIMIT, HOLD_CYCLES, origin=origin)
    before = errors[~after]

    # lock window flag just before each reference edge after settling
    samples = np.interp(ref_times[after][1:] - 0.3e-9, time, columns[:, 4])
    settled_samples = ref_times[after][1:] >= origin + settled
    pwin_high = int(np.sum(samples[settled_samples] > vdd / 2))

    print(f"settled_ns = {settled * 1e9:.2f}")
    print_fit(fit)
    print(f"error_before_step_ps = {measure.worst_abs(before) * 1e12:.2f}")
    print(f"first_error_ps = {errors[after][0] * 1e12:.1f}")
    print(f"final_error_ps = {np.mean(errors[-20:]) * 1e12:.2f}")
    last = np.mean(errors[-STATIC_CYCLES:])
    earlier = np.mean(errors[-2 * STATIC_CYCLES:-STATIC_CYCLES])
    print(f"static_error_ps = {abs(last) * 1e12:.2f}")
    print(f"static_error_signed_ps = {last * 1e12:.2f}")
    print(f"static_error_earlier_ps = {earlier * 1e12:.2f}")
    print(f"static_drift_ps = {(last - earlier) * 1e12:.2f}")
    print(f"pwin_high_after_settle = {pwin_high}")
    print(f"ring_power_mw = {fit['ring_mw']:.3f}")
    print(f"bias_power_mw = {fit['bias_mw']:.3f}")
    print(f"closed_run_cpu_s = {closed_cpu:.1f}")


def main():
    started = spice.cpu_seconds()
    vdd = spice.corner_vdd()
    folder, header, netlist = spice.prepare("settle", CELLS)
    merged = spice.merged_netlist(folder, netlist)
    fit = fitted_loop(folder, header, merged, vdd)
    settle(folder, header, merged, vdd, fit)
    print(f"cpu_s = {spice.cpu_seconds() - started:.1f}")
    progress.say("settle", "done")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
