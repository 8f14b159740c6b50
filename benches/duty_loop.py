import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import dutybench, dutyloop, measure, spice  # noqa: E402
from fellowphase.dutybench import CLOSING_MARGIN, DETECTOR_DRAWS, FIRST_EDGE, OUTPUTS, divider_edge  # noqa: E402


class LateStart(spice.SimulationError):
    pass


def held_codes(codes):
    lines = []
    for output in OUTPUTS:
        for bit in range(6):
            level = "{vdd}" if (codes[output] >> bit) & 1 else "0"
            lines.append(f"vc{output}{bit} c{output}{bit}_src 0 {level}")
            lines.append(f"rc{output}{bit} c{output}{bit}_src c{output}{bit} 300")
    return "\n".join(lines)


def path_run(folder, header, netlist, seed, codes, name, late=0):
    """Duty and mean level of each clock and its complement for one cycle at held codes."""
    stop = max(divider_edge(output, FIRST_EDGE[output] + 2 + late) for output in OUTPUTS) + CLOSING_MARGIN
    time, waves, log = dutybench.path_run(folder, header, netlist, seed, held_codes(codes), stop, DETECTOR_DRAWS, name)

    level = spice.corner_vdd() / 2
    figures = {}
    for output in OUTPUTS:
        clock, complement = waves[f"clk_{output}"], waves[f"clk_{output}b"]
        rises = measure.crossings(time, clock, level, "rise")
        rises = rises[rises > divider_edge(output, FIRST_EDGE[output])]
        if rises.size < 2:
            raise LateStart(f"{name}: no whole clk_{output} cycle after the warm-up")
        start, stop_cycle = rises[0], rises[1]
        figures[output] = {
            "duty": measure.duty_pct(time, clock, level, start - 1e-13, stop_cycle + 1e-13),
            "p": dutyloop.window_mean(time, clock, start, stop_cycle),
            "n": dutyloop.window_mean(time, complement, start, stop_cycle),
        }
    return figures, dutybench.drawn_offsets(log)


class Die:
    """One seed's clock path and detectors, with the levels of every code run so far.

    The I and Q paths share only the divider, whose loads do not change with the codes, so a
    code's levels are kept whatever the other output's code was.
    """

    def __init__(self, folder, header, netlist, seed):
        self.folder, self.header, self.netlist, self.seed = folder, header, netlist, seed
        self.levels = {}
        self.path_runs = 0
        self.decisions = 0
        self.draws = None

    def check(self, draws):
        if self.draws is not None and draws != self.draws:
            raise spice.SimulationError(f"seed {self.seed}: a run drew other detector offsets than the first")
        self.draws = draws

    def at(self, codes):
        if any((output, codes[output]) not in self.levels for output in OUTPUTS):
            name = f"s{self.seed}_path_{codes['i']}_{codes['q']}"
            try:
                figures, draws = path_run(self.folder, self.header, self.netlist, self.seed, codes, name)
            except LateStart as error:
                # a divider that powers up in the other phase starts its clean cycles a ck period later
                print(f"seed {self.seed}: {error}; run again a ck period longer", file=sys.stderr)
                figures, draws = path_run(self.folder, self.header, self.netlist, self.seed, codes, name + "_late", 1)
            self.check(draws)
            for output in OUTPUTS:
                self.levels[output, codes[output]] = figures[output]
            self.path_runs += 1
        return {output: self.levels[output, codes[output]] for output in OUTPUTS}

    def decide(self, inputs, chop):
        """One clocked decision of each detector with its averages at the given (p, n) levels."""
        [result], draws = dutybench.decisions(self.folder, self.header, self.netlist, self.seed, [(chop, inputs)],
                                              f"s{self.seed}_decision{self.decisions}")
        self.check(draws)
        self.decisions += 1
        return result


def closed_loop(die):
    """Both duty loops in step, as the logic runs them on one cmp_clk and one chop."""
    rscale, cscale = spice.corner_param("rscale"), spice.corner_param("cscale")
    start = {output: dutyloop.START_CODE for output in OUTPUTS}
    settled = die.at(start)
    averages = {(output, side): dutyloop.Averages(settled[output][side], rscale, cscale)
                for output in OUTPUTS for side in "pn"}
    phases = {output: [] for output in OUTPUTS}
    wait = (dutyloop.DUTY_WAIT - 1) * dutyloop.REFERENCE_PERIOD

    for chop in (0, 1):
        running = [output for output in OUTPUTS if not any(phase.failed for phase in phases[output])]
        steppers = {output: dutyloop.stepper() for output in running}
        codes = dict(start)
        for output, steps in steppers.items():
            codes[output] = next(steps)
        for output in OUTPUTS:
            if output not in steppers:
                codes[output] = phases[output][-1].code

        # a finished loop holds its code until the other is through the phase too
        while steppers:
            levels = die.at(codes)
            inputs = {output: tuple(averages[output, side].advance(levels[output][side], wait) for side in "pn")
                      for output in OUTPUTS}
            result = die.decide(inputs, chop)
            for output in OUTPUTS:
                for side in "pn":
                    averages[output, side].advance(levels[output][side], dutyloop.REFERENCE_PERIOD)
            for output in list(steppers):
                try:
                    codes[output] = steppers[output].send(result[output])
                except StopIteration as end:
                    phases[output].append(end.value)
                    codes[output] = end.value.code
                    del steppers[output]

    return {output: dutyloop.final(phases[output]) for output in OUTPUTS}


def main():
    start = spice.cpu_seconds()
    folder, header, netlist = spice.prepare("duty_loop", dutybench.CELLS)
    seeds = dutybench.seeds()

    errors, failed, decisions, runs = [], 0, 0, 0
    for seed in seeds:
        seed_start = spice.cpu_seconds()
        die = Die(folder, header, netlist, seed)
        results = closed_loop(die)
        final = die.at({output: results[output].code for output in OUTPUTS})
        parts = [f"seed {seed}:"]
        for output in OUTPUTS:
            result = results[output]
            errors.append(final[output]["duty"] - 50)
            parts.append(f"{output} phase codes {[phase.code for phase in result.phases]} "
                         f"code {result.code}{' duty_fail' if result.failed else ''} "
                         f"duty {final[output]['duty']:.3f} %;")
        failed += any(results[output].failed for output in OUTPUTS)
        decisions += die.decisions
        runs += die.path_runs
        parts.append(f"{die.decisions} decisions, {die.path_runs} path runs, "
                     f"{spice.cpu_seconds() - seed_start:.1f} CPU s")
        print(" ".join(parts), file=sys.stderr, flush=True)

    cpu = spice.cpu_seconds() - start
    figures = {
        "error_pct": float(np.max(np.abs(errors))),
        "duty_worst_pct": 50 + measure.worst_abs(errors),
        "failed_seeds": failed,
        "decisions": decisions,
        "path_runs": runs,
        "seeds": len(seeds),
        "cpu_s": cpu,
        "cpu_per_seed_s": cpu / len(seeds),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"duty loop failed: {error}", file=sys.stderr)
        sys.exit(1)
