import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice

import d2c as converter

CELLS = ["d2c", "div2iq", "outbuf", "BUFx12f_ASAP7_75t_R"]
TOP_FREQUENCY = {"tt": 8.3e9, "ss": 6.6e9, "ff": 8.3e9}
SETTLE_SECONDS = 1.5e-9
MEASURED_RING_CYCLES = 24
MISMATCH_FREQUENCY = 6.0e9
MISMATCH_SEEDS = range(1, 6)


def output_path(side):
    """Trim stand-in, divider input stand-in, output buffer and its loads for one clock.

    The trim cell is replaced by its input and output inverters at the same sizes, without
    mismatch: the real cell needs several nanoseconds to settle from a cold start, and its
    own delay spread belongs to its bench, so the spread here is that of d2c, div2iq and outbuf.
    """
    extra = "divider clock input" if side == "i" else "dummy of the divider clock input"
    return (f"* {side} trim stand-in\n"
            f"Ntrim_in_p_{side} trim_a_{side} {side} vdd vdd pmos_lvt l=21n nfin=8 delvtrand=0\n"
            f"Ntrim_in_n_{side} trim_a_{side} {side} 0 0 nmos_lvt l=21n nfin=6 delvtrand=0\n"
            f"ctrim_{side} trim_a_{side} 0 {{4f*cscale}}\n"
            f"Ntrim_out_p_{side} trim_{side} trim_a_{side} vdd vdd pmos_lvt l=21n nfin=4 delvtrand=0\n"
            f"Ntrim_out_n_{side} trim_{side} trim_a_{side} 0 0 nmos_lvt l=21n nfin=4 delvtrand=0\n"
            f"* {side} {extra}\n"
            f"Nfirst_p_{side} first_{side} {side} vdd vdd pmos_lvt l=21n nfin=5 delvtrand=0\n"
            f"Nfirst_n_{side} first_{side} {side} 0 0 nmos_lvt l=21n nfin=4 delvtrand=0\n"
            f"cfirst_{side} first_{side} 0 {{1f*cscale}}\n"
            f"* {side} output buffer, clock load and duty detector average\n"
            f"xbuf_{side} trim_{side} clk_{side} clkb_{side} vdd 0 outbuf\n"
            f"xload_{side} 0 vdd clk_{side} tree_{side} BUFx12f_ASAP7_75t_R\n"
            f"cload_{side} clk_{side} 0 {{5f*cscale}}\n"
            f"ctree_{side} tree_{side} 0 {{5f*cscale}}\n"
            f"raverage_{side} clkb_{side} average_{side} {{20k*rscale}}\n"
            f"caverage_{side} average_{side} 0 {{200f*cscale}}\n"
            f"cwi_{side} {side} 0 {{cwire}}\ncwa_{side} trim_a_{side} 0 {{cwire}}\n"
            f"cwt_{side} trim_{side} 0 {{cwire}}\ncwf_{side} first_{side} 0 {{cwire}}\n"
            f"cwc_{side} clk_{side} 0 {{cwire}}\ncwb_{side} clkb_{side} 0 {{cwire}}\n")


def stop_time(frequency):
    return SETTLE_SECONDS + MEASURED_RING_CYCLES / frequency


def deck_text(header, netlist, frequency, name, seed=None):
    stop = stop_time(frequency)
    mismatch = f".option seed={seed}\n" if seed is not None else ""
    return (f"clock path at {frequency / 1e9:.1f} GHz\n{mismatch}"
            f".include {header}\n.include {netlist}\n.param vtmm={0.01 if seed is not None else 0}\n"
            + converter.supply_ramp()
            + converter.ring_sources(frequency)
            + "xd2c ip in ck ckb vdd 0 d2c\n"
            "xdiv ck ckb i q vdd 0 div2iq\n"
            "cwck ck 0 {cwire}\ncwckb ckb 0 {cwire}\n"
            + output_path("i") + output_path("q")
            + f".option method=trap\n.tran 0.5p {stop:.4e} 0 1p uic\n"
            ".control\nrun\n"
            f"wrdata {name}.txt v(i) v(q) v(clk_i) v(clk_q) v(clkb_i)\n"
            f"echo {spice.DONE}\n.endc\n.end\n")


def spacing_degrees(time_axis, in_phase, quadrature, level):
    """Mean lag of each I rising edge after the Q rising edge before it, in degrees less 90."""
    i_rises = converter.crossings(time_axis, in_phase, level, True)
    q_rises = converter.crossings(time_axis, quadrature, level, True)
    period = np.mean(np.diff(i_rises))
    lags = []
    for edge in i_rises:
        earlier = q_rises[q_rises < edge]
        if len(earlier):
            lags.append(edge - earlier[-1])
    if len(lags) < 4:
        raise spice.SimulationError("too few I and Q edges for a spacing measurement")
    return 360 * np.mean(lags) / period - 90


def measure(folder, header, netlist, frequency, seed=None):
    tag = f"{frequency / 1e9:.1f}".replace(".", "p") + "g"
    name = f"clock_{tag}" if seed is None else f"clock_{tag}_seed{seed}"
    converter.simulate(folder, name, deck_text(header, netlist, frequency, name, seed),
                        stop_time(frequency) * 1e9)
    time_axis, columns = spice.read_table(folder / f"{name}.txt")
    keep = time_axis > SETTLE_SECONDS
    time_axis, columns = time_axis[keep], columns[keep]
    i, q, clk_i, clk_q, clkb_i = columns.T
    half = spice.corner_vdd() / 2

    expected = 2 / frequency
    toggles = True
    for wave in (i, q, clk_i, clk_q):
        rises = converter.crossings(time_axis, wave, half, True)
        if len(rises) < 4 or abs(np.mean(np.diff(rises)) - expected) > 0.005 * expected:
            toggles = False
    if not toggles:
        return {f"toggles_{tag}": 0}, False

    duty_i, period_i = converter.duty_cycle(time_axis, clk_i, half)
    duty_q, period_q = converter.duty_cycle(time_axis, clk_q, half)
    duty_complement, _ = converter.duty_cycle(time_axis, clkb_i, half)
    return {
        f"toggles_{tag}": 1,
        f"frequency_i_ghz_{tag}": 1e-9 / period_i,
        f"frequency_q_ghz_{tag}": 1e-9 / period_q,
        f"duty_i_pct_{tag}": 100 * duty_i,
        f"duty_q_pct_{tag}": 100 * duty_q,
        f"duty_i_complement_sum_pct_{tag}": 100 * (duty_i + duty_complement),
        f"spacing_error_deg_{tag}": spacing_degrees(time_axis, clk_i, clk_q, half),
        f"latch_spacing_error_deg_{tag}": spacing_degrees(time_axis, i, q, half),
    }, True


def main():
    folder, header, netlist = spice.prepare("div2iq", CELLS)
    figures = {}
    passed = True
    for frequency in (2.9e9, 4.0e9, 6.0e9, TOP_FREQUENCY[spice.corner_name()]):
        values, toggles = measure(folder, header, netlist, frequency)
        figures.update(values)
        passed = passed and toggles

    output_spread, latch_spread = [], []
    for seed in MISMATCH_SEEDS:
        values, toggles = measure(folder, header, netlist, MISMATCH_FREQUENCY, seed)
        passed = passed and toggles
        if toggles:
            output_spread.append(values["spacing_error_deg_6p0g"])
            latch_spread.append(values["latch_spacing_error_deg_6p0g"])
    for label, spread in (("latch", latch_spread), ("output", output_spread)):
        if spread:
            figures[f"{label}_spacing_error_rms_deg_mismatch"] = float(np.sqrt(np.mean(np.square(spread))))
            figures[f"{label}_spacing_error_worst_deg_mismatch"] = float(np.max(np.abs(spread)))
    figures["cpu_seconds_per_ns"] = converter.cpu_seconds / converter.simulated_ns

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if not passed:
        sys.exit(1)


if __name__ == "__main__":
    main()
