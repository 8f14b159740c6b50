import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import clocks, measure, spice, tuning

HERE = Path(__file__).resolve().parent
CELLS = sorted(set(tuning.CELLS) | {"d2c", "div2iq", "divn", "trim", "outbuf",
                                    "BUFx12f_ASAP7_75t_R", "INVx1_ASAP7_75t_R"})
MODE2_FREQUENCY = 6.0e9
SETTLE_SECONDS = 1.0e-9
MEASURED_RING_CYCLES = 12
TOP_SETTLE_SECONDS = 0.5e-9
TOP_RING_CYCLES = 24
TOP_POINTS_PER_CYCLE = 50


def deck_text(header, netlist, frequency, levels, stop, max_step, name):
    low, high = levels
    fields = dict(
        ghz=f"{frequency / 1e9:.2f}", header=header, netlist=netlist,
        common=f"{(low + high) / 2:.5f}", amplitude=f"{(high - low) / 2:.5f}",
        frequency=f"{frequency:.6e}", source_ohms=clocks.SOURCE_OHMS,
        stop=f"{stop:.4e}", max_step=f"{max_step:.3e}", data=f"{name}.txt", done=spice.DONE)
    return Template((HERE / "div2iq.cir").read_text()).substitute(fields)


def simulate(folder, header, netlist, frequency, levels, settle, ring_cycles, max_step, name):
    """Waveforms of ck, i, q, clk_i, clk_q and clk_ib after the settling time."""
    stop = settle + ring_cycles / frequency
    spice.run(folder, name, deck_text(header, netlist, frequency, levels, stop, max_step, name))
    time_axis, columns = spice.read_table(folder / f"{name}.txt")
    if time_axis[-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name} ended at {time_axis[-1]:.4e} s, before {stop:.4e} s")
    keep = time_axis > settle
    return time_axis[keep], columns[keep]


def rises(time_axis, wave):
    return measure.crossings(time_axis, wave, spice.corner_vdd() / 2, "rise")


def spacing(time_axis, in_phase, quadrature):
    """I-to-Q spacing error in degrees at the measured I period."""
    i_edges = rises(time_axis, in_phase)
    q_edges = rises(time_axis, quadrature)
    if len(i_edges) < 4 or len(q_edges) < 4:
        raise spice.SimulationError("too few I and Q edges for a spacing measurement")
    period = float(np.mean(np.diff(i_edges)))
    return measure.spacing_error_deg(i_edges, q_edges, period)


def mode2_figures(time_axis, columns):
    ck, i, q, clk_i, clk_q, clk_ib = columns.T
    half = spice.corner_vdd() / 2
    start, stop = time_axis[0], time_axis[-1]
    errors = sum(clocks.edge_errors(rises(time_axis, ck), rises(time_axis, wave), 2)
                 for wave in (i, q, clk_i, clk_q))
    if errors:
        raise spice.SimulationError(f"{errors} ratio errors at {MODE2_FREQUENCY / 1e9:.1f} GHz")
    duty_i = measure.duty_pct(time_axis, clk_i, half, start, stop)
    duty_ib = measure.duty_pct(time_axis, clk_ib, half, start, stop)
    return {
        "frequency_i_ghz_6p0g": measure.frequency(time_axis, clk_i, half, start, stop) * 1e-9,
        "frequency_q_ghz_6p0g": measure.frequency(time_axis, clk_q, half, start, stop) * 1e-9,
        "duty_i_pct_6p0g": duty_i,
        "duty_q_pct_6p0g": measure.duty_pct(time_axis, clk_q, half, start, stop),
        "duty_i_complement_sum_pct_6p0g": duty_i + duty_ib,
        "latch_spacing_error_deg": spacing(time_axis, i, q),
        "output_spacing_error_deg": spacing(time_axis, clk_i, clk_q),
    }


def top_errors(time_axis, columns):
    """Ratio errors of i and q against ck."""
    ck, i, q = columns.T[:3]
    ck_edges = rises(time_axis, ck)
    return {
        "errors_i_at_top": clocks.edge_errors(ck_edges, rises(time_axis, i), 2),
        "errors_q_at_top": clocks.edge_errors(ck_edges, rises(time_axis, q), 2),
    }


def main():
    start = spice.cpu_seconds()
    folder, header, netlist = spice.prepare("div2iq", CELLS)
    merged = spice.merged_netlist(folder, netlist)
    figures = {}

    runner = tuning.Runner("div2iq", folder, header, merged)
    ring_top, low, high = clocks.ring_top("div2iq", folder, header, merged, runner)
    top = clocks.TOP_MARGIN * ring_top
    figures["ring_top_ghz"] = ring_top * 1e-9
    figures["test_top_ghz"] = top * 1e-9
    figures["ring_low_v"] = low
    figures["ring_high_v"] = high

    time_axis, columns = simulate(folder, header, merged, MODE2_FREQUENCY, (clocks.RING_LOW, clocks.RING_HIGH),
                                  SETTLE_SECONDS, MEASURED_RING_CYCLES, 1e-12, "clock_mode2")
    figures.update(mode2_figures(time_axis, columns))

    # only edges are counted here, so the step follows the frequency up to 1 ps (2 ps gave
    # timestep too small at ff with R and C at +20 %)
    top_step = min(1e-12, 1 / (TOP_POINTS_PER_CYCLE * top))
    # the ring's own levels at the top point, since a small swing makes ck and ckb overlap
    time_axis, columns = simulate(folder, header, merged, top, (low, high), TOP_SETTLE_SECONDS,
                                  TOP_RING_CYCLES, top_step, "clock_top")
    errors = top_errors(time_axis, columns)
    figures.update(errors)
    figures["errors_at_top"] = sum(errors.values())
    figures["ring_cycles_at_top"] = TOP_RING_CYCLES

    # the ring itself drives the converter here, at the top point and where the overlap showed first
    messages = clocks.ring_divide_errors(runner, clocks.RING_POINTS["div2iq"][spice.corner_name()])
    for message in messages:
        print(f"divide error: {message}", file=sys.stderr)
    figures["divide_errors"] = len(messages)
    figures["ring_points"] = len(runner.points)

    figures["cpu_s"] = spice.cpu_seconds() - start
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
