import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import dutybench, dutyloop, measure, spice  # noqa: E402
from fellowphase.dutybench import (CK_PERIOD, CLOSING_MARGIN, DETECTOR_DRAWS, EDGE, FIRST_EDGE, OUTPUTS,  # noqa: E402
                                   PhaseError, divider_edge)

# the codes rise, so a bank bit switches off only once (bit 4 at code 32), because a unit switched
# off floats and its first cycle read up to 0.08 % high at ss when the code fell from 32 to 0
SWEEP_CODES = (0, 16, 32, 48, 63)
PATH_DRAWS = ["n.xdiv2.nn1_s1", "n.xtrimi.nds", "n.xtrimq.nds", "n.xbufi.nbn1"]

# trip point search
SEARCH_SPAN_V = 0.048
SEARCH_STEPS = 7


def code_sources(output, codes, starts):
    lines = []
    for bit in range(6):
        levels = ["{vdd}" if (code >> bit) & 1 else "0" for code in codes]
        points = [f"0 {levels[0]}"]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            points += [f"{start:.6e} {before}", f"{start + EDGE:.6e} {after}"]
        lines.append(f"vc{output}{bit} c{output}{bit}_src 0 pwl({' '.join(points)})")
        lines.append(f"rc{output}{bit} c{output}{bit}_src c{output}{bit} 300")
    return "\n".join(lines)


def first_after(edges, instant, what):
    later = edges[edges > instant]
    if later.size == 0:
        raise spice.SimulationError(f"no {what} after {instant:.4e} s")
    return later[0]


def path_run(folder, header, netlist, seed, codes, name, phase=0):
    """Duty and detector input of I and Q at each code of a rising sequence, one cycle a code.

    Each code is set on the divider clock edge that starts its cycle, which falls after the
    trimmed edge of the cycle before and just ahead of the refill of the bank.
    """
    count = len(codes["i"])
    starts = {output: [divider_edge(output, FIRST_EDGE[output] + phase + 2 * index) for index in range(count)]
              for output in OUTPUTS}
    stop = max(divider_edge(output, FIRST_EDGE[output] + phase + 2 * count) for output in OUTPUTS) + CLOSING_MARGIN
    closing = max(dutybench.edge_end(output, FIRST_EDGE[output] + phase + 2 * count) for output in OUTPUTS)
    rising = dutybench.edge_end("q", FIRST_EDGE["i"] + phase)
    sources = "\n".join(code_sources(output, codes[output], starts[output]) for output in OUTPUTS)
    draws = DETECTOR_DRAWS + PATH_DRAWS
    time, waves, log = dutybench.path_run(folder, header, netlist, seed, sources, stop, draws, name, closing, rising)

    level = spice.corner_vdd() / 2
    figures = {}
    for output in OUTPUTS:
        divider = measure.crossings(time, waves[output], level, "rise")
        clock, complement = waves[f"clk_{output}"], waves[f"clk_{output}b"]
        rises = measure.crossings(time, clock, level, "rise")
        falls = measure.crossings(time, clock, level, "fall")
        duty, difference, common = [], [], []
        for index, start in enumerate(starts[output]):
            # the divider must rise within half a ck period of the code change, else it powered up
            # in the other phase and every cycle would straddle a code change
            inside = divider[(divider > start) & (divider < start + CK_PERIOD / 2)]
            if inside.size != 1:
                raise PhaseError(f"{name}: {output} does not rise after code {codes[output][index]} is set")
            what = f"{name}: clk_{output} edge of code {codes[output][index]}"
            rise = first_after(rises, inside[0], what)
            fall = first_after(falls, rise, what)
            closing = first_after(rises, fall, what)
            if index + 1 < count and fall >= starts[output][index + 1]:
                raise spice.SimulationError(f"{name}: clk_{output} falls after the next code change")
            duty.append(100 * (fall - rise) / (closing - rise))
            difference.append(dutyloop.window_mean(time, clock - complement, rise, closing))
            common.append(dutyloop.window_mean(time, (clock + complement) / 2, rise, closing))
        figures[output] = {"duty": np.array(duty), "difference": np.array(difference), "common": np.array(common)}
    return figures, dutybench.drawn_offsets(log)


def path_figures(folder, header, netlist, seed, codes, name, phase=0):
    """The path run in the divider's power-up phase, found by trying the given one first."""
    try:
        return path_run(folder, header, netlist, seed, codes, name, phase) + (phase,)
    except PhaseError as error:
        print(f"seed {seed}: {error}; run again in the other phase", file=sys.stderr)
        return path_run(folder, header, netlist, seed, codes, name + "_other", 1 - phase) + (1 - phase,)


def decisions(folder, header, netlist, seed, levels, name):
    """Decisions of both detectors in chop 0 and 1, levels[output][chop] = (p, n)."""
    settings = [(chop, {output: levels[output][chop] for output in OUTPUTS}) for chop in (0, 1)]
    results, drawn = dutybench.decisions(folder, header, netlist, seed, settings, name)
    return {f"{output}{chop}": results[chop][output] for output in OUTPUTS for chop in (0, 1)}, drawn


def trip_points(folder, header, netlist, seed, common):
    """Differential input at which each detector flips in each chop phase, by bisection."""
    low = {(output, chop): -SEARCH_SPAN_V for output in OUTPUTS for chop in (0, 1)}
    high = {key: SEARCH_SPAN_V for key in low}
    drawn = None
    for step in range(SEARCH_STEPS):
        middle = {key: (low[key] + high[key]) / 2 for key in low}
        levels = {output: {chop: (common[output] + middle[output, chop] / 2, common[output] - middle[output, chop] / 2)
                           for chop in (0, 1)} for output in OUTPUTS}
        result, offsets = decisions(folder, header, netlist, seed, levels, f"s{seed}_decide{step}")
        if drawn is not None and offsets != drawn:
            raise spice.SimulationError(f"seed {seed}: detector offsets changed between decision runs")
        drawn = offsets
        for output, chop in low:
            if result[f"{output}{chop}"]:
                high[output, chop] = middle[output, chop]
            else:
                low[output, chop] = middle[output, chop]
    resolution = 2 * SEARCH_SPAN_V / 2 ** SEARCH_STEPS
    trips = {key: (low[key] + high[key]) / 2 for key in low}
    for key, trip in trips.items():
        if abs(trip) > SEARCH_SPAN_V - resolution:
            raise spice.SimulationError(f"seed {seed}: detector {key[0]} trips outside ±{SEARCH_SPAN_V * 1e3:.0f} mV "
                                        f"in chop phase {key[1]}")
    return trips, drawn


def curve_figures(duty):
    by_code = dict(zip(SWEEP_CODES, duty))
    center = by_code[32]
    steps = np.diff(duty) / np.diff(SWEEP_CODES)
    return min(center - by_code[0], by_code[63] - center), float(steps.max()), bool(np.all(steps > 0))


def run_seed(folder, header, netlist, seed):
    start = spice.cpu_seconds()
    codes = {output: list(SWEEP_CODES) for output in OUTPUTS}
    sweep, path_draws, divider_phase = path_figures(folder, header, netlist, seed, codes, f"s{seed}_sweep")
    for output in OUTPUTS:
        if np.any(np.diff(sweep[output]["difference"]) <= 0):
            raise spice.SimulationError(f"seed {seed}: detector input of {output} does not rise with the code")

    common = {output: float(np.mean(sweep[output]["common"])) for output in OUTPUTS}
    trips, detector_draws = trip_points(folder, header, netlist, seed, common)
    if detector_draws != path_draws[:len(DETECTOR_DRAWS)]:
        raise spice.SimulationError(f"seed {seed}: the decision runs drew other detector offsets than the path run")

    results, row = {}, {}
    for output in OUTPUTS:
        difference, duty = sweep[output]["difference"], sweep[output]["duty"]

        def level_at(code, difference=difference):
            return float(np.interp(code, SWEEP_CODES, difference))

        output_trips = (trips[output, 0], trips[output, 1])
        results[output] = dutyloop.trim(lambda code, chop: level_at(code) > output_trips[chop])

        # the same loop when each decision sees the averages as the logic times it, not settled
        lagged = dutyloop.trim(dutyloop.lagged(level_at, output_trips, rscale=spice.corner_param("rscale"),
                                               cscale=spice.corner_param("cscale")))
        row[f"lagged_code_{output}"] = lagged.code
        row[f"lagged_failed_{output}"] = lagged.failed
        row[f"lagged_shift_{output}"] = float(np.interp(lagged.code, SWEEP_CODES, duty)
                                              - np.interp(results[output].code, SWEEP_CODES, duty))
        for chop in (0, 1):
            row[f"trip_{output}{chop}"] = float(np.interp(trips[output, chop], difference, duty))
        row[f"range_{output}"], row[f"step_{output}"], row[f"monotonic_{output}"] = curve_figures(duty)
        row[f"untrimmed_{output}"] = float(duty[SWEEP_CODES.index(dutyloop.START_CODE)])

    final = {output: [results[output].code] for output in OUTPUTS}
    confirmed, confirm_draws, _ = path_figures(folder, header, netlist, seed, final, f"s{seed}_confirm",
                                                 divider_phase)
    if confirm_draws != path_draws:
        raise spice.SimulationError(f"seed {seed}: the confirming run drew other offsets than the sweep")
    for output in OUTPUTS:
        row[f"code_{output}"] = results[output].code
        row[f"failed_{output}"] = results[output].failed
        row[f"duty_{output}"] = float(confirmed[output]["duty"][0])
        # the lagged code's duty is the confirmed one moved along the swept curve
        row[f"lagged_duty_{output}"] = row[f"duty_{output}"] + row.pop(f"lagged_shift_{output}")
        row[f"phases_{output}"] = [phase.code for phase in results[output].phases]
        row[f"sweep_{output}"] = sweep[output]["duty"]
    row["draws"] = path_draws
    row["cpu"] = spice.cpu_seconds() - start
    return row


def report(seed, row):
    parts = [f"seed {seed}:"]
    for output in OUTPUTS:
        sweep = " ".join(f"{value:.3f}" for value in row[f"sweep_{output}"])
        parts.append(f"{output} sweep [{sweep}] trips {row[f'trip_{output}0']:.3f} / {row[f'trip_{output}1']:.3f} "
                     f"phase codes {row[f'phases_{output}']} code {row[f'code_{output}']}"
                     f"{' duty_fail' if row[f'failed_{output}'] else ''} duty {row[f'duty_{output}']:.3f} %, "
                     f"lagged code {row[f'lagged_code_{output}']}"
                     f"{' duty_fail' if row[f'lagged_failed_{output}'] else ''};")
    parts.append(f"{row['cpu']:.1f} CPU s")
    print(" ".join(parts), file=sys.stderr, flush=True)


def main():
    start = spice.cpu_seconds()
    folder, header, netlist = spice.prepare("duty", dutybench.CELLS)

    rows = {}
    for seed in dutybench.seeds():
        rows[seed] = run_seed(folder, header, netlist, seed)
        report(seed, rows[seed])

    # every instance draws its own offset, and each seed its own set
    for row in rows.values():
        draws = row["draws"]
        if draws[0] == draws[2] or draws[5] == draws[6]:
            raise spice.SimulationError("two instances drew the same offset")
    if len(rows) > 1 and len({tuple(row["draws"]) for row in rows.values()}) != len(rows):
        raise spice.SimulationError("two seeds drew the same offsets")

    errors = [row[f"duty_{output}"] - 50 for row in rows.values() for output in OUTPUTS]
    means = [(row[f"trip_{output}0"] + row[f"trip_{output}1"]) / 2 - 50 for row in rows.values() for output in OUTPUTS]
    chops = [row[f"trip_{output}{chop}"] - 50 for row in rows.values() for output in OUTPUTS for chop in (0, 1)]
    figures = {
        "error_pct": float(np.max(np.abs(errors))),
        "duty_worst_pct": 50 + measure.worst_abs(errors),
        "error_rms_pct": float(np.sqrt(np.mean(np.square(errors)))),
        "untrimmed_error_pct": float(np.max([abs(row[f"untrimmed_{output}"] - 50) for row in rows.values()
                                             for output in OUTPUTS])),
        "trip_offset_pct_worst": measure.worst_abs(chops),
        "trip_mean_offset_pct_worst": measure.worst_abs(means),
        "range_pct": float(np.min([row[f"range_{output}"] for row in rows.values() for output in OUTPUTS])),
        "step_max_pct": float(np.max([row[f"step_{output}"] for row in rows.values() for output in OUTPUTS])),
        "monotonic": int(all(row[f"monotonic_{output}"] for row in rows.values() for output in OUTPUTS)),
        "failed_seeds": sum(any(row[f"failed_{output}"] for output in OUTPUTS) for row in rows.values()),
        "lagged_error_pct": float(np.max([abs(row[f"lagged_duty_{output}"] - 50) for row in rows.values()
                                          for output in OUTPUTS])),
        "lagged_failed_seeds": sum(any(row[f"lagged_failed_{output}"] for output in OUTPUTS) for row in rows.values()),
        "lagged_code_moves": sum(row[f"lagged_code_{output}"] != row[f"code_{output}"] for row in rows.values()
                                 for output in OUTPUTS),
        "codes_run": len(SWEEP_CODES),
        "seeds": len(rows),
        "cpu_s": spice.cpu_seconds() - start,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
