"""Whole transistor core settling from lock after a 250 ps reference step, 1 us (make loop-full)."""
import csv
import re
import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import core, loopmodel, measure, spice, tuning  # noqa: E402

HERE = Path(__file__).resolve().parent
RING_GHZ = 6.0
PERIOD = core.REF_PERIOD
EDGE = core.EDGE
STEP = 250e-12
# the bias nodes are held at their operating point for the first 0.3 ns, as in the cycles run
HOLD = 0.3e-9
WARMUP = 8e-9
RUN = 1e-6
# and the rebuilt ring stops ff runs on the reference node at 2 ps, so ff keeps 1.5 ps
MAX_STEP = spice.longest_step()
SWITCH_DELAY = 3e-9
# the waveform is written at each of these times after the step, so a stopped run keeps its record
CHECKPOINTS = (100e-9, 200e-9, 300e-9, 400e-9, 500e-9, 600e-9, 700e-9, 800e-9, 900e-9, RUN)
COMPARED = 400e-9
SIGNALS = ("ref", "fb", "i", "vctrl", "mid", "pwin", "idd")
SAVED = "v(ref) v(fb) v(xcore.i) v(vctrl) v(xcore.vc1) v(pwin) i(vdd)"
CHECKPOINT_LINE = re.compile(r"^checkpoint = (\d+)\s*$", re.M)


def checkpoint_lines():
    lines = []
    for k, after in enumerate(CHECKPOINTS):
        lines += ["delete all", f"let check{k} = grid_at + {after:.4e}", f"stop when time > $&check{k}", "resume",
                  f"wrdata loop_wave.txt {SAVED}", f"echo checkpoint = {after * 1e9:.0f}"]
    return "\n".join(lines)


def loop_deck(header, netlist, band, code, vdd, initial):
    stop = WARMUP + RUN + 3 * PERIOD
    fields = core.started_fields(header, netlist, band, code, vdd, initial, STEP, SWITCH_DELAY, WARMUP, HOLD,
                                 MAX_STEP, stop)
    fields["checkpoints"] = checkpoint_lines()
    return Template((HERE / "loop.cir").read_text()).substitute(fields)


def read_wave(folder):
    time, columns = spice.read_table(folder / "loop_wave.txt")
    return time, {key: columns[:, k] for k, key in enumerate(SIGNALS)}


def edge_errors(time, wave, grid_at, vdd):
    level = vdd / 2
    ref = measure.crossings(time, wave["ref"], level)
    fb = measure.crossings(time, wave["fb"], level)
    ref = ref[ref > grid_at]
    return measure.phase_errors(ref, fb[fb > ref[0] - PERIOD / 2])


def reached_ns(log):
    """The last checkpoint, in whole ns after the step, at which the run wrote its waveform; 0 before the first.

    The reach is read from the echoed checkpoints and not from the record's last time, because ngspice
    substitutes grid_at and the stop times with six digits, so a record that ends on a checkpoint can
    end up to a few ps short of it."""
    return max((int(value) for value in CHECKPOINT_LINE.findall(log)), default=0)


def model_errors(fit, folder, time, wave, grid_at, last_fb, ring_hz, ref_times):
    """Edge errors of the fitted loop started from the core's state 1 ns after its last warm-up fb edge."""
    zero = last_fb + 1e-9
    vctrl = float(np.interp(zero, time, wave["vctrl"]))
    vc1 = float(np.interp(zero, time, wave["mid"]))
    matched = tuning.model_lock_voltage(fit.f0, fit.kvco, fit.kvco2, fit.v0, ring_hz)
    edges = ref_times[ref_times < grid_at + COMPARED] - zero
    first_fb = last_fb + 12 / ring_hz * 2 - zero
    result = loopmodel.run(fit, folder, "loop_model", matched, vc1 + matched - vctrl, edges, first_fb,
                           edges[-1] + PERIOD / 2)
    return measure.phase_errors(result.reference_edges, result.feedback_edges)


def main(record=False):
    """record: read the waveform that a stopped or finished run left in its run folder instead of
    simulating, and fit the model in a folder of its own; the figures cover the record up to its
    last checkpoint."""
    started = spice.cpu_seconds()
    vdd = spice.corner_vdd()
    source = spice.workdir("loop")
    folder, header, netlist = spice.prepare("loop_record" if record else "loop", core.CELLS)
    merged = spice.merged_netlist(folder, netlist)

    runner = tuning.Runner("loop", folder, header, merged)
    band, vlock, _ = tuning.lock_point(runner, RING_GHZ)
    fit = loopmodel.measure(runner, folder, header, merged, band=band, vlock=vlock)
    code = fit.icp_code

    if record:
        log = (source / "closed.log").read_text(errors="replace")
    else:
        initial = core.bias_point(folder, header, merged, band, code, vlock, vdd)
        log = spice.run(folder, "closed", loop_deck(header, merged, band, code, vdd, initial))
    marks = spice.measures(log, ["last_fb", "grid_at"])
    time, wave = read_wave(source)
    ref_times, errors = edge_errors(time, wave, marks["grid_at"], vdd)

    i_edges = measure.crossings(time, wave["i"], vdd / 2)
    warm = i_edges[(i_edges > marks["last_fb"] - 1e-9) & (i_edges < marks["grid_at"])]
    ring_hz = 2 * (warm.size - 1) / (warm[-1] - warm[0])
    if reached_ns(log) < round(COMPARED * 1e9):
        raise ValueError(f"the record reaches the checkpoint {reached_ns(log)} ns after the step, "
                         f"the model comparison needs {COMPARED * 1e9:.0f} ns")
    model_times, modelled = model_errors(fit, folder, time, wave, marks["grid_at"], marks["last_fb"], ring_hz,
                                         ref_times)
    compared = errors[:modelled.size]
    difference = np.sqrt(np.mean(((modelled - modelled[0]) - (compared - compared[0])) ** 2))
    scale = np.sqrt(np.mean((compared - compared[0]) ** 2))

    with open(folder / "loop_phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_ref_s", "error_s", "model_error_s"])
        for k, (t_ref, error) in enumerate(zip(ref_times, errors)):
            writer.writerow([f"{t_ref:.6e}", f"{error:.6e}", f"{modelled[k]:.6e}" if k < modelled.size else ""])

    settled = measure.settled_time(ref_times, errors, limit=50e-12, hold_cycles=40, origin=ref_times[0])
    power = measure.average_power_mw(time, wave["idd"], vdd, time[-1] - 200e-9, time[-1])
    cpu = spice.cpu_seconds() - started

    print(f"record_ns_after_step = {(time[-1] - marks['grid_at']) * 1e9:.1f}")
    print(f"settled_ns = {settled * 1e9:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"band = {band}")
    print(f"icp_code = {code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"ring_ghz_at_step = {ring_hz * 1e-9:.4f}")
    print(f"first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {np.mean(errors[-20:]) * 1e12:.2f}")
    print(f"model_difference_rms_ps = {difference * 1e12:.2f}")
    print(f"model_agreement_pct = {100 * difference / scale:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main(record="--record" in sys.argv[1:])
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
