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


def seed_fields(seed):
    # the seed line sits above the header, since ngspice keeps the first seed it reads
    return {"seed": f".option seed={seed}", "vtmm": VTMM}


def show_lines(devices):
    return "\n".join(f"show {device} : delvtrand" for device in devices)


def drawn_offsets(log):
    return [float(value) for value in re.findall(r"^\s*delvtrand\s+(\S+)", log, re.M)]


def path_run(folder, header, netlist, seed, codes, stop, draws, name):
    """Clock path deck with the given code sources, run to stop. Returns the time, the waves by name
    and the log."""
    vdd = spice.corner_vdd()
    fields = dict(seed_fields(seed), header=header, netlist=netlist,
                  ck_delay=f"{CK_PERIOD / 4:.5e}", edge=f"{EDGE:.3e}", ck_high=f"{CK_PERIOD / 2 - EDGE:.5e}",
                  ck_period=f"{CK_PERIOD:.6e}", codes=codes, average=f"{vdd / 2:.5f}", stop=f"{stop:.5e}",
                  max_step=MAX_STEP, draws=show_lines(draws), data=f"{name}.txt", done=spice.DONE)
    log = spice.run(folder, name, Template((DECKS / "duty.cir").read_text()).substitute(fields))
    time, columns = spice.read_table(folder / f"{name}.txt")
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name} ended at {time[-1]:.4e} s, before {stop:.4e} s")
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
