"""The clock path and detector decks that the duty benches share, so a seed is the same die in each."""
import os
import re
from string import Template

from fellowphase import spice

DECKS = spice.ROOT / "benches"
CELLS = ["dutydet", "div2iq", "divn", "trim", "outbuf", "BUFx12f_ASAP7_75t_R"]
SEEDS = range(401, 421)
VTMM = 0.01
OUTPUTS = ("i", "q")
WAVES = ("i", "q", "clk_i", "clk_ib", "clk_q", "clk_qb")

# clock path at the mode 2 point
CK_PERIOD = 1 / 6.0e9
EDGE = 20e-12
MAX_STEP = "2p"
# after the supply ramp i rises on ck rise 1, 3, 5 and q on ckb rise 0, 2, 4, and the cycles that
# start on ck rise 3 and ckb rise 2 are the first whose duty has settled to 0.01 %
FIRST_EDGE = {"i": 3, "q": 2}
# a cycle closes up to 125 ps after its divider edge (ss)
CLOSING_MARGIN = 0.16e-9

# static decisions
DECISION_DELAY = 0.05e-9
DECISION_PROBE = 0.25e-9
DECISION_STEP = "1p"
DETECTOR_DRAWS = ["n.xdeti.nip", "n.xdeti.nim", "n.xdetq.nip", "n.xdetq.nim"]


def seeds():
    return [int(value) for value in os.environ.get("DUTY_SEEDS", "").split(",") if value] or list(SEEDS)


def divider_edge(output, count):
    """Mid-edge time of ck rise (i) or ckb rise (q) number count."""
    return CK_PERIOD / 4 + EDGE / 2 + count * CK_PERIOD + (CK_PERIOD / 2 if output == "q" else 0.0)


def clock_fields():
    return {"ck_delay": f"{CK_PERIOD / 4:.5e}", "edge": f"{EDGE:.3e}", "ck_high": f"{CK_PERIOD / 2 - EDGE:.5e}",
            "ck_period": f"{CK_PERIOD:.6e}"}


def edge_end(output, count):
    """End of ck rise (i) or ckb rise (q) number count, exactly as the deck's pulse sources place it."""
    fields = {name: float(value) for name, value in clock_fields().items()}
    end = fields["ck_delay"] + fields["edge"] + count * fields["ck_period"]
    return end + fields["ck_high"] + fields["edge"] if output == "q" else end


def seed_fields(seed):
    # the seed line sits above the header, since ngspice keeps the first seed it reads
    return {"seed": f".option seed={seed}", "vtmm": VTMM}


def show_lines(devices):
    return "\n".join(f"show {device} : delvtrand" for device in devices)


def drawn_offsets(log):
    return [float(value) for value in re.findall(r"^\s*delvtrand\s+(\S+)", log, re.M)]


class PhaseError(spice.SimulationError):
    pass


def path_run(folder, header, netlist, seed, codes, stop, draws, name, closing=None, rising=None):
    """Clock path deck with the given code sources, run to stop. Returns the time, the waves by name
    and the log.

    With closing, the end of the divider clock edge that starts the last cycle, the run ends at the
    first time point after it with clk_i and clk_q both high, just past the closing rise. stop still
    sets the first time step, so the waveform up to there is that of a run to stop. With rising, the
    end of the ck fall after the first measured i rise, a divider that is low there has powered up in
    the other phase, and the run ends with PhaseError.
    """
    vdd = spice.corner_vdd()
    level = f"{vdd / 2:g}"
    commands = ["run"]
    if closing is not None:
        # each gate sits on a breakpoint of the clock sources, since a gate of its own would add a
        # time point and move every step after it
        commands = [f"stop when time > {closing!r} when v(clk_i) > {level} when v(clk_q) > {level}", "run"]
    if rising is not None:
        commands = [f"stop when time > {rising!r}", "run", "let divider = v(i)",
                    "let divider_level = divider[length(divider) - 1]", f"if divider_level < {level}",
                    "echo divider_in_other_phase", "else", "delete all", *commands[:-1], "resume", "end"]
    fields = dict(seed_fields(seed), **clock_fields(), header=header, netlist=netlist, codes=codes,
                  average=f"{vdd / 2:.5f}", stop=f"{stop:.5e}", max_step=MAX_STEP, run="\n".join(commands),
                  draws=show_lines(draws), data=f"{name}.txt", done=spice.DONE)
    log = spice.run(folder, name, Template((DECKS / "duty.cir").read_text()).substitute(fields))
    if re.search(r"^divider_in_other_phase", log, re.M):
        raise PhaseError(f"{name}: i is low at {rising:.4e} s, so the divider powered up in the other phase")
    time, columns = spice.read_table(folder / f"{name}.txt")
    end = stop if closing is None else closing
    if time[-1] < 0.999 * end:
        raise spice.SimulationError(f"{name} ended at {time[-1]:.4e} s, before {end:.4e} s")
    return time, dict(zip(WAVES, columns.T)), log


def decisions(folder, header, netlist, seed, settings, name):
    """Clocked decisions of both detectors on settled averages, one run for each (chop, inputs) in
    settings, inputs[output] being the (p, n) levels. Returns for each run whether each detector's
    output is high, and the drawn detector offsets."""
    vdd = spice.corner_vdd()
    stop = DECISION_DELAY + DECISION_PROBE + 0.02e-9
    runs = []
    for index, (chop, inputs) in enumerate(settings):
        for output in OUTPUTS:
            p, n = inputs[output]
            runs += [f"alter vp{output} dc = {p:.7f}", f"alter vn{output} dc = {n:.7f}"]
        runs += [f"alter vchop dc = {chop * vdd:g}", f"tran 1p {stop:.4e} 0 {DECISION_STEP}"]
        runs += [f"meas tran decision_{output}{index} find v(dcmp_{output}) at={DECISION_DELAY + DECISION_PROBE:.4e}"
                 for output in OUTPUTS]
    fields = dict(seed_fields(seed), header=header, netlist=netlist, clock_delay=f"{DECISION_DELAY:.4e}",
                  edge=f"{EDGE:.3e}", clock_low="1.98e-09", clock_period="4e-09", runs="\n".join(runs),
                  draws=show_lines(DETECTOR_DRAWS), done=spice.DONE)
    log = spice.run(folder, name, Template((DECKS / "duty_decision.cir").read_text()).substitute(fields))
    values = spice.measures(log, [f"decision_{output}{index}" for output in OUTPUTS for index in range(len(settings))])

    results = [{} for _ in settings]
    for index, result in enumerate(results):
        for output in OUTPUTS:
            value = values[f"decision_{output}{index}"]
            if abs(value - vdd / 2) < 0.25 * vdd:
                raise spice.SimulationError(f"{name}: detector {output} undecided at {value:.3f} V "
                                            f"in chop phase {settings[index][0]}")
            result[output] = value > vdd / 2
    return results, drawn_offsets(log)
