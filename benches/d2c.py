import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import clocks, spice, tuning

CELLS = sorted(set(tuning.CELLS) | {"d2c", "div2iq", "INVx1_ASAP7_75t_R"})
CYCLES = 24
TOP_CYCLES = 40
SETTLE_CYCLES = 6
MODE2_FREQUENCY = 6.0e9
SEEDS = range(1, 11)
TOP_POINTS_PER_CYCLE = 50


def crossings(time_axis, wave, level, rising):
    """Interpolated times where a waveform crosses a level in one direction."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def duty_cycle(time_axis, wave, level):
    """Mean high fraction over whole periods, rising edge to rising edge."""
    rises = crossings(time_axis, wave, level, True)
    falls = crossings(time_axis, wave, level, False)
    if len(rises) < 3:
        raise spice.SimulationError("too few edges for a duty measurement")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if len(fall) != 1:
            raise spice.SimulationError("waveform is not a clean clock")
        highs.append((fall[0] - start) / (stop - start))
    return float(np.mean(highs)), float(np.mean(np.diff(rises)))


def latch_loads():
    return ("xdiv ck ckb i q vdd 0 div2iq\n"
            "xiload1 0 vdd i iload1 INVx1_ASAP7_75t_R\n"
            "xiload2 0 vdd i iload2 INVx1_ASAP7_75t_R\n"
            "xqload1 0 vdd q qload1 INVx1_ASAP7_75t_R\n"
            "xqload2 0 vdd q qload2 INVx1_ASAP7_75t_R\n"
            "cwck ck 0 {cwire}\ncwckb ckb 0 {cwire}\ncwi i 0 {cwire}\ncwq q 0 {cwire}\n")


def static_loads():
    """Clock loads for DC sweeps, where the dynamic latches have no operating point."""
    return ("xckload 0 vdd ck ckload INVx1_ASAP7_75t_R\n"
            "xckbload 0 vdd ckb ckbload INVx1_ASAP7_75t_R\n")


def transient(folder, header, netlist, frequency, levels, cycles, name, max_step=1e-12):
    """Waveforms of ip, in, ck and ckb after the settling cycles."""
    period = 1 / frequency
    stop = cycles * period
    deck = (f"d2c transient at {frequency / 1e9:.2f} GHz\n"
            f".include {header}\n.include {netlist}\n.param vtmm=0\n"
            + clocks.supply_ramp()
            + clocks.ring_sources(frequency, *levels)
            + "xd2c ip in ck ckb vdd 0 d2c\n"
            + latch_loads()
            + f".option method=trap\n.tran 0.5p {stop:.4e} 0 {max_step:.3e} uic\n"
            ".control\nrun\n"
            f"wrdata {name}.txt v(ip) v(in) v(ck) v(ckb)\n"
            f"echo {spice.DONE}\n.endc\n.end\n")
    spice.run(folder, name, deck)
    time_axis, columns = spice.read_table(folder / f"{name}.txt")
    if time_axis[-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name} ended at {time_axis[-1]:.4e} s, before {stop:.4e} s")
    keep = time_axis > SETTLE_CYCLES * period
    return time_axis[keep], columns[keep]


def edge_figures(time_axis, columns, frequency, tag):
    period = 1 / frequency
    ip, inn, ck, ckb = columns.T
    half = spice.corner_vdd() / 2
    duty_ck, period_ck = duty_cycle(time_axis, ck, half)
    duty_ckb, _ = duty_cycle(time_axis, ckb, half)
    if abs(period_ck - period) > 0.01 * period:
        raise spice.SimulationError(f"ck period {period_ck} does not follow the input")

    ck_rises = crossings(time_axis, ck, half, True)
    ck_falls = crossings(time_axis, ck, half, False)
    ckb_rises = crossings(time_axis, ckb, half, True)
    ckb_falls = crossings(time_axis, ckb, half, False)
    skew_at_rise = np.mean([_nearest(ckb_falls, edge) - edge for edge in ck_rises])
    skew_at_fall = np.mean([_nearest(ckb_rises, edge) - edge for edge in ck_falls])
    rise_spacing = np.mean([_next_after(ckb_rises, edge) - edge for edge in ck_rises[:-1]])
    input_cross = crossings(time_axis, ip - inn, 0.0, True)
    delay = np.mean([_next_after(ck_rises, edge) - edge for edge in input_cross[:-1]])
    return {
        f"duty_ck_pct_{tag}": 100 * duty_ck,
        f"duty_ckb_pct_{tag}": 100 * duty_ckb,
        f"skew_ck_rise_ps_{tag}": skew_at_rise * 1e12,
        f"skew_ck_fall_ps_{tag}": skew_at_fall * 1e12,
        f"rise_spacing_error_ps_{tag}": (rise_spacing - period / 2) * 1e12,
        f"delay_ps_{tag}": delay * 1e12,
    }


def top_errors(time_axis, columns):
    """Missed and extra edges of ck and ckb against the input's zero crossings."""
    ip, inn, ck, ckb = columns.T
    half = spice.corner_vdd() / 2
    input_rises = crossings(time_axis, ip - inn, 0.0, True)
    input_falls = crossings(time_axis, ip - inn, 0.0, False)
    return (clocks.edge_errors(input_rises, crossings(time_axis, ck, half, True))
            + clocks.edge_errors(input_falls, crossings(time_axis, ckb, half, True)))


def _nearest(edges, moment):
    return edges[np.argmin(np.abs(edges - moment))]


def _next_after(edges, moment):
    later = edges[edges > moment]
    if len(later) == 0:
        raise spice.SimulationError("missing edge")
    return later[0]


def trip_points(folder, header, netlist, seed, mismatch):
    """Differential input at which ck and ckb cross mid-supply, from one DC sweep."""
    common = (clocks.RING_LOW + clocks.RING_HIGH) / 2
    name = f"offset_seed{seed}" if mismatch else "offset_nominal"
    deck = (f"d2c offset {name}\n.option seed={seed}\n"
            f".include {header}\n.include {netlist}\n.param vtmm={0.01 if mismatch else 0}\n"
            "vdd vdd 0 {vdd}\n"
            f"vip ip 0 {common}\nvin in 0 {common}\n"
            + "xd2c ip in ck ckb vdd 0 d2c\n"
            + static_loads()
            + f".dc vip {common - 0.04} {common + 0.04} 0.0002\n"
            ".control\nrun\n"
            f"wrdata {name}.txt v(ck) v(ckb)\n"
            f"echo {spice.DONE}\n.endc\n.end\n")
    spice.run(folder, name, deck)
    sweep, columns = spice.read_table(folder / f"{name}.txt")
    half = spice.corner_vdd() / 2
    ck_trip = crossings(sweep, columns[:, 0], half, True)
    ckb_trip = crossings(sweep, columns[:, 1], half, False)
    if len(ck_trip) != 1 or len(ckb_trip) != 1:
        raise spice.SimulationError(f"{name}: no single trip point within 40 mV")
    return np.array([ck_trip[0] - common, ckb_trip[0] - common])


def offsets(folder, header, netlist):
    """Random input offset of the two converters over fixed seeds, about the nominal trip."""
    nominal = trip_points(folder, header, netlist, 1, False)
    draws = np.array([trip_points(folder, header, netlist, seed, True) - nominal for seed in SEEDS])
    if np.ptp(draws) == 0:
        raise spice.SimulationError("mismatch draws are identical over seeds")
    return {
        "offset_systematic_mv": 1e3 * float(np.max(np.abs(nominal))),
        "offset_sigma_mv": 1e3 * float(np.sqrt(np.mean(draws ** 2))),
        "offset_worst_mv": 1e3 * float(np.max(np.abs(draws))),
        "offset_difference_sigma_mv": 1e3 * float(np.sqrt(np.mean((draws[:, 0] - draws[:, 1]) ** 2))),
    }


def input_capacitance(folder, header, netlist):
    """Small-signal capacitance of ip at the balanced point, where the Miller share peaks."""
    common = (clocks.RING_LOW + clocks.RING_HIGH) / 2
    name = "input_capacitance"
    deck = (f"d2c input capacitance\n.include {header}\n.include {netlist}\n.param vtmm=0\n"
            "vdd vdd 0 {vdd}\n"
            f"vip ip 0 dc {common} ac 1\nvin in 0 {common}\n"
            + "xd2c ip in ck ckb vdd 0 d2c\n"
            + static_loads()
            + ".ac lin 1 1e9 1e9\n"
            ".control\nrun\n"
            "let capacitance = -imag(i(vip)) / (2 * pi * 1e9)\n"
            "print capacitance\n"
            f"echo {spice.DONE}\n.endc\n.end\n")
    log = spice.run(folder, name, deck)
    return {"input_capacitance_ff": 1e15 * spice.measures(log, ["capacitance"])["capacitance"]}


def main():
    start = spice.cpu_seconds()
    folder, header, netlist = spice.prepare("d2c", CELLS)
    merged = spice.merged_netlist(folder, netlist)
    figures = {}

    runner = tuning.Runner("d2c", folder, header, merged)
    ring_top, low, high = clocks.ring_top("d2c", folder, header, merged, runner)
    top = clocks.TOP_MARGIN * ring_top
    figures["ring_top_ghz"] = ring_top * 1e-9
    figures["test_top_ghz"] = top * 1e-9
    figures["ring_low_v"] = low
    figures["ring_high_v"] = high

    time_axis, columns = transient(folder, header, merged, MODE2_FREQUENCY, (clocks.RING_LOW, clocks.RING_HIGH),
                                   CYCLES, "tran_mode2")
    figures.update(edge_figures(time_axis, columns, MODE2_FREQUENCY, "6p0g"))

    # the ring's own levels at the top point, since a small swing makes ck and ckb overlap
    # only edges are counted here, so the step follows the frequency up to 1 ps (2 ps gave
    # timestep too small at ff with R and C at +20 %)
    top_step = min(1e-12, 1 / (TOP_POINTS_PER_CYCLE * top))
    time_axis, columns = transient(folder, header, merged, top, (low, high), TOP_CYCLES, "tran_top", top_step)
    figures["errors_at_top"] = top_errors(time_axis, columns)
    figures["cycles_at_top"] = TOP_CYCLES - SETTLE_CYCLES

    figures.update(input_capacitance(folder, header, merged))
    figures.update(offsets(folder, header, netlist))

    # the ring itself drives the converter here, at the top point and where the overlap showed first
    messages = clocks.ring_divide_errors(runner, clocks.RING_POINTS["d2c"][spice.corner_name()])
    for message in messages:
        print(f"divide error: {message}", file=sys.stderr)
    figures["divide_errors"] = len(messages)
    figures["ring_points"] = len(runner.points)
    figures["cpu_s"] = spice.cpu_seconds() - start
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
