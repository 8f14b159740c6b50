import os
import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import clocks, dutyloop, measure, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
CELLS = ["dutydet", "div2iq", "divn", "trim", "outbuf", "BUFx12f_ASAP7_75t_R"]
# the duty bench's seeds and decks, so each seed here is the same die as there
SEEDS = range(401, 421)
VTMM = 0.01
OUTPUTS = ("i", "q")

CK_PERIOD = 1 / 6.0e9
EDGE = 20e-12
MAX_STEP = "2p"
# i first rises cleanly after ck rise 3 and q after ckb rise 2, and the cycle is closed
# within 0.16 ns of the next divider edge
FIRST_EDGE = {"i": 3, "q": 2}
CLOSING_MARGIN = 0.16e-9

DECISION_DELAY = 0.05e-9
DECISION_PROBE = 0.25e-9
DECISION_STEP = "1p"
DETECTOR_DRAWS = ["n.xdeti.nip", "n.xdeti.nim", "n.xdetq.nip", "n.xdetq.nim"]


class LateStart(spice.SimulationError):
    pass


def divider_edge(output, count):
    return CK_PERIOD / 4 + EDGE / 2 + count * CK_PERIOD + (CK_PERIOD / 2 if output == "q" else 0.0)


def held_codes(codes):
    lines = []
    for output in OUTPUTS:
        for bit in range(6):
            level = "{vdd}" if (codes[output] >> bit) & 1 else "0"
            lines.append(f"vc{output}{bit} c{output}{bit}_src 0 {level}")
            lines.append(f"rc{output}{bit} c{output}{bit}_src c{output}{bit} 300")
    return "\n".join(lines)


def seed_fields(seed):
    # the seed line sits above the header, since ngspice keeps the first seed it reads
    return {"seed": f".option seed={seed}", "vtmm": VTMM}


def shows(devices):
    return "\n".join(f"show {device} : delvtrand" for device in devices)


def drawn(log):
    return [float(line.split()[1]) for line in log.splitlines() if line.split()[:1] == ["delvtrand"]]


def path_run(folder, header, netlist, seed, codes, name, late=0):
    """Duty and mean level of each clock and its complement for one cycle at held codes."""
    vdd = spice.corner_vdd()
    stop = max(divider_edge(output, FIRST_EDGE[output] + 2 + late) for output in OUTPUTS) + CLOSING_MARGIN
    fields = dict(seed_fields(seed), header=header, netlist=netlist,
                  ck_delay=f"{CK_PERIOD / 4:.5e}", edge=f"{EDGE:.3e}", ck_high=f"{CK_PERIOD / 2 - EDGE:.5e}",
                  ck_period=f"{CK_PERIOD:.6e}", codes=held_codes(codes), average=f"{vdd / 2:.5f}",
                  stop=f"{stop:.5e}", max_step=MAX_STEP, draws=shows(DETECTOR_DRAWS), data=f"{name}.txt",
                  done=spice.DONE)
    log = spice.run(folder, name, Template((HERE / "duty.cir").read_text()).substitute(fields))
    time, columns = spice.read_table(folder / f"{name}.txt")
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name} ended at {time[-1]:.4e} s, before {stop:.4e} s")

    waves = dict(zip(["i", "q", "clk_i", "clk_ib", "clk_q", "clk_qb"], columns.T))
    level = vdd / 2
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
    return figures, drawn(log)


def decide(folder, header, netlist, seed, inputs, chop, name):
    """One clocked decision of each detector with its averages at the given (p, n) levels."""
    vdd = spice.corner_vdd()
    stop = DECISION_DELAY + DECISION_PROBE + 0.02e-9
    runs = []
    for output in OUTPUTS:
        p, n = inputs[output]
        runs += [f"alter vp{output} dc = {p:.7f}", f"alter vn{output} dc = {n:.7f}"]
    runs += [f"alter vchop dc = {chop * vdd:g}", f"tran 1p {stop:.4e} 0 {DECISION_STEP}"]
    runs += [f"meas tran decision_{output} find v(dcmp_{output}) at={DECISION_DELAY + DECISION_PROBE:.4e}"
             for output in OUTPUTS]
    fields = dict(seed_fields(seed), header=header, netlist=netlist, clock_delay=f"{DECISION_DELAY:.4e}",
                  edge=f"{EDGE:.3e}", clock_low="1.98e-09", clock_period="4e-09", runs="\n".join(runs),
                  draws=shows(DETECTOR_DRAWS), done=spice.DONE)
    log = spice.run(folder, name, Template((HERE / "duty_decision.cir").read_text()).substitute(fields))
    values = spice.measures(log, [f"decision_{output}" for output in OUTPUTS])
    result = {}
    for output in OUTPUTS:
        value = values[f"decision_{output}"]
        if abs(value - vdd / 2) < 0.25 * vdd:
            raise spice.SimulationError(f"{name}: detector {output} undecided at {value:.3f} V")
        result[output] = value > vdd / 2
    return result, drawn(log)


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
        result, draws = decide(self.folder, self.header, self.netlist, self.seed, inputs, chop,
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
    start = clocks.cpu_seconds()
    folder, header, netlist = spice.prepare("duty_loop", CELLS)
    seeds = [int(value) for value in os.environ.get("DUTY_SEEDS", "").split(",") if value] or list(SEEDS)

    errors, failed, decisions, runs = [], 0, 0, 0
    for seed in seeds:
        seed_start = clocks.cpu_seconds()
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
                     f"{clocks.cpu_seconds() - seed_start:.1f} CPU s")
        print(" ".join(parts), file=sys.stderr, flush=True)

    cpu = clocks.cpu_seconds() - start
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
