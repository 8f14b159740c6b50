"""Fitted behavioural loop at the corner: mode 2 bandwidth and peaking against the behavioural step, jitter
budget, reference spur and the cold start with the logic."""
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import logicloop, loopmodel, measure, noise, spice, tuning  # noqa: E402

CELLS = ["pfd", "cp", "lpf", "vi", "ring", "d2c", "div2iq", "divn", "trim", "outbuf", "dutydet",
         "BUFx12f_ASAP7_75t_R"]
STEP = 250e-12
STEP_TIME = 20e-9
AFTER_STEP = 400e-9
FIRST_FEEDBACK_EDGE = 2e-9
COMPARE_CYCLES = 75
LIMIT = 50e-12
HOLD_CYCLES = 40
TRANSFER_GRID = np.geomspace(1e4, 1e9, 2001)
BUDGET_GRID = np.geomspace(noise.BAND_LOW, noise.BAND_HIGH, 201)
# device groups of the bias noise, by the instance names of circuits/ring.sp and circuits/vi.sp;
# the first group whose test holds takes the device
BIAS_GROUPS = (
    ("decoder", lambda name: "xring" in name and ".ng" in name),
    ("ring_replica", lambda name: "xring" in name),
    ("current_amp", lambda name: ".nc" in name and ".nco" not in name and ".ncs" not in name),
    ("swing_amp", lambda name: any(f".{p}" in name for p in ("ns1", "ns2", "ns3", "ns4", "nss", "rzbn", "cbn"))),
    ("reference", lambda name: any(f".{p}" in name for p in ("nrp", "nrn", "rrb", "nrc", "nrt"))),
    ("fixed_and_filter", lambda name: any(f".{p}" in name for p in ("nfx", "rfx", "rlp", "clp", "nq", "nvi", "rvi"))),
    ("other", lambda name: True),
)


def step_response(fit, folder):
    """Behavioural run from lock with a reference advance of STEP, against the linear transfer."""
    period = 1 / fit.reference_hz
    count = int((STEP_TIME + AFTER_STEP - FIRST_FEEDBACK_EDGE) / period)
    edges = FIRST_FEEDBACK_EDGE + period * np.arange(count)
    edges[edges >= STEP_TIME] -= STEP
    result = loopmodel.run(fit, folder, "model_step", fit.model_vlock, fit.model_vlock, edges,
                           FIRST_FEEDBACK_EDGE, edges[-1] + 1e-9)
    times, errors = measure.phase_errors(result.reference_edges, result.feedback_edges)
    after = times >= STEP_TIME - STEP
    if np.sum(after) < COMPARE_CYCLES:
        raise spice.SimulationError("the behavioural run holds too few cycles after the step")
    before = errors[~after]
    times, errors = times[after], errors[after]
    linear = loopmodel.step_error(fit, times - times[0], STEP)
    window = slice(0, COMPARE_CYCLES)
    difference = errors[window] - linear[window]
    agreement = 100 * np.sqrt(np.mean(difference ** 2)) / np.sqrt(np.mean(linear[window] ** 2))
    settled = measure.settled_time(times, errors, LIMIT, HOLD_CYCLES, origin=times[0])
    with open(folder / "model_step.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_ref_s", "error_s", "linear_s"])
        writer.writerows(zip(times, errors, linear))
    return dict(agreement=agreement, settled=settled, before=measure.worst_abs(before),
                undershoot=float(np.min(errors)), cpu=result.cpu_seconds)


def budget(fit, ring, bias, pump, temperature):
    """Phase spectrum of every source at the I output on BUDGET_GRID, its integral, and the
    ring's open-loop phase spectra from its output nodes and from its bias."""
    ring_open = noise.node_phase_spectrum(BUDGET_GRID, ring.positions, ring.sensitivity, ring.bias_positions,
                                          ring.node_frequency, ring.node_density, ring.ring_hz)
    bias_hz = noise.interpolate(*bias, BUDGET_GRID)
    spectra = noise.output_spectra(fit, BUDGET_GRID, ring_open, bias_hz, noise.interpolate(*pump, BUDGET_GRID),
                                   temperature)
    variances = {name: noise.integrated_phase(BUDGET_GRID, spectra[name]) for name in noise.SOURCES}
    return ring_open, noise.frequency_phase_spectrum(BUDGET_GRID, bias_hz), spectra, variances


def write_spectra(path, ring_open, bias_open, spectra):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "ring_open_dbc_hz", "bias_open_dbc_hz"]
                        + [f"{name}_dbc_hz" for name in noise.SOURCES] + ["total_dbc_hz"])
        total = sum(spectra[name] for name in noise.SOURCES)
        columns = [BUDGET_GRID, noise.ssb_dbc(ring_open / 4), noise.ssb_dbc(bias_open / 4)]
        columns += [noise.ssb_dbc(spectra[name]) for name in noise.SOURCES]
        columns.append(noise.ssb_dbc(total))
        for row in zip(*columns):
            writer.writerow([f"{row[0]:.6e}"] + [f"{value:.3f}" for value in row[1:]])


def write_ring(folder, ring):
    with open(folder / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle_position", "rad_per_coulomb"])
        writer.writerows(zip(ring.positions, ring.sensitivity))
    with open(folder / "ring_node_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle_position"] + [f"a2_per_hz_at_{f:.4g}" for f in ring.node_frequency])
        for position, row in zip(ring.bias_positions, ring.node_density):
            writer.writerow([f"{position:.4f}"] + [f"{value:.5e}" for value in row])


def bias_groups(fit, devices):
    """Each group's share (%) of the bias noise at the I output over the budget band, by device name."""
    weight = np.abs(1 / (1 + loopmodel.open_loop(fit, BUDGET_GRID))) ** 2
    totals = {name: noise.integrated_phase(BUDGET_GRID, weight * noise.frequency_phase_spectrum(
        BUDGET_GRID, noise.interpolate(frequency, column, BUDGET_GRID))) for name, (frequency, column) in devices.items()}
    everything = sum(totals.values())
    groups = {group: 0.0 for group, _ in BIAS_GROUPS}
    for name, value in totals.items():
        group = next(group for group, test in BIAS_GROUPS if test(name.lower()))
        groups[group] += value
    ranked = sorted(totals.items(), key=lambda item: -item[1])[:10]
    return {group: 100 * value / everything for group, value in groups.items()}, \
        [(name, 100 * value / everything) for name, value in ranked]


def cold_start_figures(closed, cold, cpu):
    """The cold start's lines; coldstart_us is left out, and the reason given, when it never got ready."""
    for name, value in closed.table():
        print(f"closed loop {name} {value:.4g}", file=sys.stderr)
    if cold["ready"] is None:
        print(f"cold start: no ready within {logicloop.COLD_STOP * 1e6:.1f} us of reset release "
              f"(cal_fail {cold['cal_fail']})", file=sys.stderr)
    else:
        print(f"coldstart_us = {cold['ready'] * 1e6:.3f}")
    if cold["lock"] is not None:
        print(f"coldstart_lock_us = {cold['lock'] * 1e6:.3f}")
    print(f"coldstart_band = {cold['band']}")
    if cold["tap"] is not None:
        print(f"coldstart_tap = {cold['tap']}")
    print(f"coldstart_vctrl_end_v = {cold['vctrl']:.4f}")
    print(f"coldstart_vctrl_settled_v = {cold['settled']:.4f}")
    if cold["excursion"] is not None:
        print(f"coldstart_vctrl_excursion_mv = {cold['excursion'] * 1e3:.1f}")
        print(f"coldstart_vctrl_max_v = {cold['high']:.4f}")
        print(f"coldstart_vctrl_min_v = {cold['low']:.4f}")
    if cold["edge_error"] is not None:
        print(f"coldstart_edge_error_ps = {cold['edge_error'] * 1e12:.1f}")
    print(f"coldstart_bad_lock_claims = {cold['bad_claims']}")
    print(f"coldstart_cpu_s = {cpu:.1f}")


def main():
    started = spice.cpu_seconds()
    folder, header, netlist = spice.prepare("model", CELLS)
    merged = spice.merged_netlist(folder, netlist)

    # blocks at the corner
    runner = tuning.Runner("model", folder, header, merged)
    band, vlock, _ = tuning.lock_point(runner, loopmodel.RING_HZ / 1e9)
    print(f"cpu after tuning {spice.cpu_seconds() - started:.1f} s", file=sys.stderr)
    fit = loopmodel.measure(runner, folder, header, merged, band, vlock)
    print(f"cpu after the fit {spice.cpu_seconds() - started:.1f} s", file=sys.stderr)
    _, _, _, ring_mw, bias_mw = min((p for p in runner.points if p[0] == band), key=lambda p: abs(p[1] - vlock))

    # small-signal loop and the behavioural step
    bandwidth, peaking = loopmodel.bandwidth_and_peaking(TRANSFER_GRID, loopmodel.closed_loop(fit, TRANSFER_GRID))
    crossover, margin = loopmodel.phase_margin(fit)
    step = step_response(fit, folder)
    print(f"cpu after the step run {spice.cpu_seconds() - started:.1f} s", file=sys.stderr)

    # noise budget
    ring = noise.ring_noise(fit, folder, header, merged)
    write_ring(folder, ring)
    print(f"cpu after the ring noise {spice.cpu_seconds() - started:.1f} s", file=sys.stderr)
    sense_hz, vbp_hz_per_v, vbn_hz_per_v = noise.frequency_sensitivity(fit, folder, header, merged, ring.vbp,
                                                                       ring.vbn)
    bias_frequency, bias_hz, bias_devices = noise.bias_noise(fit, folder, header, merged, vbp_hz_per_v,
                                                             vbn_hz_per_v)
    groups, ranked = bias_groups(fit, {name: (bias_frequency, column) for name, column in bias_devices.items()})
    pump = noise.pump_noise(fit, folder, header, merged)
    ring_open, bias_open, spectra, variances = budget(fit, ring, (bias_frequency, bias_hz), pump,
                                                      spice.corner_param("temp"))
    write_spectra(folder / "phase_noise.csv", ring_open, bias_open, spectra)
    total = sum(variances.values())
    i_hz = 0.5 * fit.ring_hz
    jitter = np.sqrt(total) / (2 * np.pi * i_hz)
    oscillator = ring_open + bias_open
    ring_alone = noise.rms_jitter(BUDGET_GRID, oscillator / 4, i_hz)
    baseband, harmonics = noise.node_terms(BUDGET_GRID[:1], ring.positions, ring.sensitivity, ring.bias_positions,
                                           ring.node_frequency, ring.node_density, ring.ring_hz)
    spur, ripple = noise.spur_dbc(fit)
    print(f"cpu after the noise budget {spice.cpu_seconds() - started:.1f} s", file=sys.stderr)

    # cold start with the logic
    before = spice.cpu_seconds()
    closed = logicloop.measure_closed(runner, folder, header, merged, fit, vbn_hz_per_v, sense_hz)
    library = logicloop.build_logic(folder)
    cold, cold_run = logicloop.cold_start(closed, folder, library)
    logicloop.write_cold_start(cold_run, folder / "coldstart.csv")
    cold_cpu = spice.cpu_seconds() - before
    tuning.report(runner)
    cpu = spice.cpu_seconds() - started

    print(f"bw_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.1f}")
    print(f"step_agreement_pct = {step['agreement']:.1f}")
    print(f"model_settled_ns = {step['settled'] * 1e9:.1f}")
    print(f"model_undershoot_ps = {step['undershoot'] * 1e12:.1f}")
    print(f"model_error_before_step_ps = {step['before'] * 1e12:.2f}")
    print(f"rj_ps = {jitter * 1e12:.3f}")
    for name in noise.SOURCES:
        print(f"rj_share_{name}_pct = {100 * variances[name] / total:.1f}")
    for name in noise.SOURCES:
        print(f"rj_{name}_ps = {np.sqrt(variances[name]) / (2 * np.pi * i_hz) * 1e12:.3f}")
    for group, share in groups.items():
        print(f"bias_share_{group}_pct = {share:.1f}")
    print(f"ring_open_loop_rj_ps = {ring_alone * 1e12:.3f}")
    print(f"ring_pn_1mhz_dbc_hz = {noise.ssb_dbc(oscillator[0] / 4):.1f}")
    print(f"ring_nodes_pn_1mhz_dbc_hz = {noise.ssb_dbc(ring_open[0] / 4):.1f}")
    print(f"ring_bias_pn_1mhz_dbc_hz = {noise.ssb_dbc(bias_open[0] / 4):.1f}")
    figure_of_merit = (-noise.ssb_dbc(oscillator[0]) + 20 * np.log10(fit.ring_hz / BUDGET_GRID[0])
                       - 10 * np.log10(ring_mw))
    print(f"ring_fom_db = {figure_of_merit:.1f}")
    print(f"ring_power_mw = {ring_mw:.3f}")
    print(f"bias_power_mw = {bias_mw:.3f}")
    print(f"ring_baseband_share_1mhz_pct = {100 * baseband[0] / (baseband[0] + np.sum(harmonics)):.1f}")
    for n, term in enumerate(harmonics[:4], start=1):
        print(f"ring_harmonic{n}_share_pct = {100 * term / (baseband[0] + np.sum(harmonics)):.1f}")
    print(f"isf_mean_per_rms = {np.mean(ring.sensitivity) / np.sqrt(np.mean(ring.sensitivity ** 2)):.3f}")
    print(f"sense_ring_ghz = {sense_hz / 1e9:.4f}")
    print(f"kvbp_ghz_per_v = {vbp_hz_per_v / 1e9:.3f}")
    print(f"kvbn_ghz_per_v = {vbn_hz_per_v / 1e9:.3f}")
    for name, share in ranked:
        print(f"bias noise {share:5.1f} % {name}", file=sys.stderr)
    print(f"spur_dbc = {spur:.1f}")
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    for name, value, _ in fit.table():
        print(f"{name} = {value:.4g}")
    cold_start_figures(closed, cold, cold_cpu)
    print(f"cpu_s = {cpu:.1f}")
    print("rj_ps is an estimate: the output nodes' device noise (.noise at held bias points) through the "
          "impulse sensitivity at each harmonic, and the noise of vbp, vbn and the segment gates (.noise of the "
          "bias) through the ring's measured frequency sensitivity, shaped by the fitted loop, with an assumed "
          "reference of "
          f"{noise.REFERENCE_DBC_HZ:.0f} dBc/Hz; it is not the jitter of a noiseless transient", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
