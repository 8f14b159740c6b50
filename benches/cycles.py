"""Ten reference cycles of the whole transistor core in lock after a 250 ps reference step."""
import csv
import re
import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import core, loopmodel, measure, progress, spice, tuning  # noqa: E402

HERE = Path(__file__).resolve().parent
RING_GHZ = 6.0
DIVIDE = 12
PERIOD = core.REF_PERIOD
STEP = 250e-12
CYCLES = 10
EDGE = core.EDGE
# the analog nodes are held at their operating point for the first 0.3 ns, because a uic start
# leaves the kit devices' internal nodes at 0 V and the kick of their first step threw the bias
# loops far enough off that the ring was still 1 % slow 10 ns later at ss
HOLD = 0.3e-9
# the ring is within 0.05 % of its settled frequency 1.5 ns after the release at ss. The run stops
# at the first time past the warm-up with fb high, so two copied edges come before the step as long
# as the dividers raise fb within 4.5 ns of the start (0.65 ns at ss).
WARMUP = 6.5e-9
KICK = 0.2
# steps of 3.3 ps, with 2 ps held near the reference and feedback edges, stopped on "timestep too
# small" at the reference node while the dividers woke up, so the whole run keeps 2 ps
# and the rebuilt ring stops ff runs on the reference node at 2 ps, so ff keeps 1.5 ps
MAX_STEP = spice.longest_step()
# fb is high for half a reference period, so the copy is cut 3 ns after its edge while both are low
SWITCH_DELAY = 3e-9
# each cycle runs from 3 ns before its reference edge to 1 ns after it, which holds its pump pulse
BEFORE_EDGE = 3e-9
AFTER_EDGE = PERIOD - BEFORE_EDGE
# a cycle whose net charge is smaller than this has no sign to judge; a quiet cycle leaves under
# 0.01 fC of pump mismatch, and the tenth cycle at ff carries 0.6 fC for 26 ps of error
CHARGE_FLOOR = 0.1e-15
# the model starts after the last quiet pump pulse before the step
MODEL_START = 1e-9
PROGRESS_EVERY = 5e-9
# the blocks' own supplies must add up to the core's supply current within this share
BLOCK_SUM_TOLERANCE = 0.01
CORE_SUBCKT = "fellowphase_core"
_INSTANCE = re.compile(r"x(\w+)((?:[ \t]+\w+)+)[ \t]*", re.I)
WAVE = ["ref", "fb", "i", "vctrl", "mid", "idd"]


def metered_core(text):
    """The core netlist with the supply port of every block on a net of its own (vdd_pfd for xpfd),
    fed from vdd by a 0 V source of the same name, and the metered blocks in netlist order.

    The supply is the port just before vss. An instance line that does not fit that form raises
    ValueError, because a supply left on vdd would go missing from the block sum.
    """
    lines, blocks = [], []
    inside = found = after_instance = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        first = words[0].lower() if words else ""
        if inside and first.startswith("+") and after_instance:
            raise ValueError(f"line {number}: continued instance line, cannot place its supply port")
        after_instance = False
        if first == ".subckt" and len(words) > 1 and words[1].lower() == CORE_SUBCKT:
            inside = found = True
        elif first.startswith(".ends"):
            inside = False
        if not (inside and first.startswith("x")):
            lines.append(line)
            continue

        after_instance = True
        match = _INSTANCE.fullmatch(line)
        if not match:
            raise ValueError(f"line {number}: cannot parse instance line {line.strip()!r}")
        *ports, cell = match.group(2).split()
        name = match.group(1).lower()
        supplies = [k for k, port in enumerate(ports) if port.lower() == "vdd"]
        if len(ports) < 2 or ports[-1].lower() != "vss":
            raise ValueError(f"line {number}: instance x{name} does not end its ports with vss")
        if supplies and supplies != [len(ports) - 2]:
            raise ValueError(f"line {number}: instance x{name} has vdd other than just before vss")
        if not supplies:
            lines.append(line)
            continue

        net = f"vdd_{name}"
        if name in blocks:
            raise ValueError(f"line {number}: instance x{name} appears twice")
        if re.search(rf"(?<![\w.]){net}(?![\w.])", text, re.I):
            raise ValueError(f"line {number}: net {net} already exists in the core")
        supply = list(re.finditer(r"\S+", line))[-3]
        lines.append(line[:supply.start()] + net + line[supply.end():])
        lines.append(f"{net} {net} vdd 0")
        blocks.append(name)

    if not found or inside:
        raise ValueError(f"no complete .subckt {CORE_SUBCKT} in the core netlist")
    if not blocks:
        raise ValueError("no block of the core has a vdd port")
    return "\n".join(lines) + "\n", blocks


def block_sum(total, blocks):
    """Sum of the blocks' average powers, which must match the core's own within BLOCK_SUM_TOLERANCE."""
    if not blocks:
        raise spice.SimulationError("no block powers to add up")
    added = float(sum(blocks.values()))
    if not np.isfinite(total) or not np.isfinite(added) or total <= 0:
        raise spice.SimulationError(f"core power {total} mW and block sum {added} mW cannot be compared")
    if abs(added - total) > BLOCK_SUM_TOLERANCE * total:
        raise spice.SimulationError(f"the blocks draw {added:.4f} mW and the core {total:.4f} mW, "
                                    "a supply path is missing from the block sum")
    return added


def cycles_deck(folder, header, netlist, band, code, vdd, initial):
    """The core from its bias point at the lock voltage, the reference a copy of fb until the step,
    and the metered blocks."""
    # the run stops itself once the tenth cycle is complete, so stop is only a bound
    stop = WARMUP + (CYCLES + 2) * PERIOD
    fields = core.started_fields(header, netlist, band, code, vdd, initial, STEP, SWITCH_DELAY, WARMUP, HOLD,
                                 MAX_STEP, stop)
    fields["end"] = f"{EDGE / 2 + (CYCLES - 1) * PERIOD + AFTER_EDGE + 20e-12:.5e}"

    # block supplies
    text, blocks = metered_core(Path(fields["core_netlist"]).read_text())
    metered = folder / "fellowphase_core_metered.sp"
    metered.write_text(text)
    fields["core_netlist"] = metered
    fields["block_currents"] = " ".join(f"i(v.xcore.vdd_{name})" for name in blocks)
    # uic would start the new supply nets at 0 V with every node that has no value, and the
    # devices' capacitances to them would then start wrongly charged
    fields["initial"] += "\n" + core.initial_conditions({f"xcore.vdd_{name}": vdd for name in blocks})
    return Template((HERE / "cycles.cir").read_text()).substitute(fields), blocks


def core_run(folder, deck, blocks):
    with progress.transient("cycles", folder / "cycles.log", "core run", PROGRESS_EVERY):
        log = spice.run(folder, "cycles", deck)
    marks = spice.measures(log, ["last_fb", "switch_at", "grid_at"])
    time, columns = spice.read_table(folder / "cycles_wave.txt")
    keys = WAVE + [f"idd_{name}" for name in blocks]
    if columns.shape[1] != len(keys):
        raise spice.SimulationError(f"cycles_wave.txt has {columns.shape[1]} vectors, expected {len(keys)}")
    wave = {key: columns[:, k] for k, key in enumerate(keys)}
    return time, wave, marks


def count_between(edges, starts, stops):
    return np.array([np.sum((edges > start) & (edges <= stop)) for start, stop in zip(starts, stops)])


def wrong_signs(charge, errors):
    """True for each cycle whose net pump charge does not push the edge error towards zero.

    Feedback lagging (positive error) needs charge onto the filter, which raises vctrl and the ring
    frequency. A charge within CHARGE_FLOOR of zero counts as wrong.
    """
    charge = measure._series("charge", charge)
    errors = measure._series("errors", errors)
    if charge.size != errors.size:
        raise ValueError(f"{charge.size} charges against {errors.size} edge errors")
    return (np.abs(charge) <= CHARGE_FLOOR) | (np.sign(charge) != np.sign(errors))


def cycle_figures(time, wave, marks, vdd, c1, c3, blocks):
    """Edge errors, I counts, pump charge and power over the ten cycles after the step."""
    level = vdd / 2
    ref = measure.crossings(time, wave["ref"], level)
    fb = measure.crossings(time, wave["fb"], level)
    i_edges = measure.crossings(time, wave["i"], level)
    first = marks["grid_at"] + EDGE / 2

    before = ref[ref < marks["switch_at"]]
    after = ref[ref > first - PERIOD / 4]
    if before.size < 2 or after.size < CYCLES:
        raise spice.SimulationError(f"{before.size} reference edges before the step and {after.size} after it, "
                                    f"the bench needs 2 and {CYCLES}")
    if abs(after[0] - first) > 1e-12:
        raise spice.SimulationError(f"first grid edge at {after[0]:.4e} s, expected {first:.4e} s")
    after = after[:CYCLES]

    recent = before[before > marks["last_fb"] - 1.5 * PERIOD]
    warm_errors = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in recent])
    ref_times, errors = measure.phase_errors(after, fb[(fb > after[0] - PERIOD / 2) & (fb < after[-1] + PERIOD / 2)])
    if ref_times.size != CYCLES:
        raise spice.SimulationError(f"{ref_times.size} of {CYCLES} cycles after the step paired with a feedback edge")
    fb_after = ref_times + errors
    fb_previous = fb[np.searchsorted(fb, fb_after[0]) - 1]
    counts = count_between(i_edges, np.concatenate(([fb_previous], fb_after[:-1])), fb_after)

    bounds = np.concatenate((ref_times - BEFORE_EDGE, [ref_times[-1] + AFTER_EDGE]))
    if bounds[-1] > time[-1]:
        raise spice.SimulationError("the run ends before the tenth cycle is complete")
    vctrl = np.interp(bounds, time, wave["vctrl"])
    mid = np.interp(bounds, time, wave["mid"])
    charge = c1 * np.diff(mid) + c3 * np.diff(vctrl)
    right = ~wrong_signs(charge, errors)

    power = measure.average_power_mw(time, wave["idd"], vdd, bounds[0], bounds[-1])
    block_power = {name: measure.average_power_mw(time, wave[f"idd_{name}"], vdd, bounds[0], bounds[-1])
                   for name in blocks}
    blocks_total = block_sum(power, block_power)
    # ring frequency at the step, from the I edges before the first grid edge moves the pump
    settled = i_edges[(i_edges > marks["last_fb"] - 1e-9) & (i_edges < first)]
    if settled.size < 8:
        raise spice.SimulationError(f"{settled.size} I edges around the last warm-up fb edge, the bench needs 8")
    i_period = (settled[-1] - settled[0]) / (settled.size - 1)
    return dict(ref=ref_times, fb=fb_after, errors=errors, counts=counts, charge=charge, right=right,
                power=power, block_power=block_power, blocks_total=blocks_total, warm_errors=warm_errors,
                ring_hz=2 / i_period, i_period=i_period)


def model_errors(fit, folder, time, wave, marks, figures):
    """Edge errors of the fitted loop started from the core's state 1 ns after its last warm-up fb edge.

    The model's control voltage is offset so that its oscillator starts at the ring frequency the
    core ran at. The offset is a fraction of a millivolt, but 1 MHz left between the two moves the
    tenth edge by about 7 ps.
    """
    zero = marks["last_fb"] + MODEL_START
    vctrl = float(np.interp(zero, time, wave["vctrl"]))
    vc1 = float(np.interp(zero, time, wave["mid"]))
    matched = tuning.model_lock_voltage(fit.f0, fit.kvco, fit.kvco2, fit.v0, figures["ring_hz"])
    offset = matched - vctrl
    first_fb = marks["last_fb"] + DIVIDE * figures["i_period"] - zero
    edges = figures["ref"] - zero
    result = loopmodel.run(fit, folder, "cycles_model", matched, vc1 + offset, edges, first_fb,
                           edges[-1] + AFTER_EDGE)
    ref_times, errors = measure.phase_errors(result.reference_edges, result.feedback_edges)
    if ref_times.size != CYCLES or np.max(np.abs(ref_times - edges)) > 1e-12:
        raise spice.SimulationError(f"the model paired {ref_times.size} of the {CYCLES} reference edges")
    return errors, offset, result.cpu_seconds


def agreement_pct(transistor, model):
    """RMS difference of the two changes of edge error since the first cycle after the step, as a
    share of the RMS of the transistors' change."""
    transistor = measure._series("transistor", transistor, minimum=2)
    model = measure._series("model", model, minimum=2)
    if transistor.size != model.size:
        raise ValueError(f"{transistor.size} transistor cycles against {model.size} model cycles")
    change = transistor - transistor[0]
    scale = np.sqrt(np.mean(change ** 2))
    if scale == 0:
        raise ValueError("the transistors' edge error did not change, the agreement has no scale")
    difference = (model - model[0]) - change
    return float(100 * np.sqrt(np.mean(difference ** 2)) / scale)


def write_edges(path, figures, model_errors=None):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "t_ref_s", "t_fb_s", "error_s", "i_cycles", "charge_c", "sign_right",
                         "model_error_s"])
        for k in range(CYCLES):
            model = "" if model_errors is None else f"{model_errors[k]:.6e}"
            writer.writerow([k + 1, f"{figures['ref'][k]:.6e}", f"{figures['fb'][k]:.6e}",
                             f"{figures['errors'][k]:.6e}", int(figures["counts"][k]),
                             f"{figures['charge'][k]:.6e}", int(figures["right"][k]), model])


def main():
    started = spice.cpu_seconds()
    vdd = spice.corner_vdd()
    folder, header, netlist = spice.prepare("cycles", core.CELLS)
    merged = spice.merged_netlist(folder, netlist)

    # band and lock voltage as the settling run finds them, and the loop model at this corner
    runner = progress.Runner("cycles", folder, header, merged)
    progress.say("cycles", "lock search")
    band, vlock, _ = tuning.lock_point(runner, RING_GHZ)
    progress.say("cycles", f"loop model fit in band {band} at {vlock:.4f} V")
    fit = loopmodel.measure(runner, folder, header, merged, band=band, vlock=vlock)
    code = fit.icp_code
    tuning.report(runner)

    # whole core on transistors
    progress.say("cycles", "operating point of the core")
    initial = core.bias_point(folder, header, merged, band, code, vlock, vdd, KICK)
    progress.say("cycles", "core run")
    deck, blocks = cycles_deck(folder, header, merged, band, code, vdd, initial)
    time, wave, marks = core_run(folder, deck, blocks)
    figures = cycle_figures(time, wave, marks, vdd, fit.c1, fit.c3, blocks)

    # fitted model from the same state
    progress.say("cycles", "model run")
    model, offset, model_cpu = model_errors(fit, folder, time, wave, marks, figures)
    write_edges(folder / "cycles_edges.csv", figures, model)
    agreement = agreement_pct(figures["errors"], model)

    count_errors = int(np.sum(figures["counts"] != DIVIDE))
    sign_errors = int(np.sum(~figures["right"]))
    cpu = spice.cpu_seconds() - started

    print(f"count_errors = {count_errors}")
    print(f"sign_errors = {sign_errors}")
    print(f"power_mw = {figures['power']:.3f}")
    for name, power in figures["block_power"].items():
        print(f"power_{name}_mw = {power:.4g}")
    print(f"power_blocks_mw = {figures['blocks_total']:.3f}")
    print(f"agreement_pct = {agreement:.2f}")
    print(f"band = {band}")
    print(f"icp_code = {code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_ghz_per_v = {fit.kvco / 1e9:.3f}")
    print(f"ring_ghz_at_step = {figures['ring_hz'] * 1e-9:.4f}")
    print(f"model_vctrl_offset_mv = {offset * 1e3:.2f}")
    print(f"error_before_step_ps = {measure.worst_abs(figures['warm_errors']) * 1e12:.2f}")
    print(f"first_error_ps = {figures['errors'][0] * 1e12:.1f}")
    for k, (error, modelled) in enumerate(zip(figures["errors"], model), 1):
        print(f"error_ps_cycle{k} = {error * 1e12:.1f}")
        print(f"model_error_ps_cycle{k} = {modelled * 1e12:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    progress.say("cycles", "done")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
