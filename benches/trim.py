"""Duty trim cell: duty at the output against the 6-bit code at one corner."""
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice  # noqa: E402

FREQUENCY = float(os.environ.get("TRIM_FREQUENCY", "3e9"))
CODES = list(range(64)) if os.environ.get("TRIM_ALL_CODES") else [0, 16, 31, 32, 33, 48, 63]
WARMUP_NS = 10.0
SETTLE_CYCLES = 3
MEASURE_CYCLES = 4
BITS = 6


def code_sources(schedule):
    lines = []
    for bit in range(BITS):
        points = ["0 {}".format("vdd" if (schedule[0][1] >> bit) & 1 else "0")]
        for start, code in schedule[1:]:
            previous = points[-1].split()[1]
            level = "vdd" if (code >> bit) & 1 else "0"
            points.append(f"{start - 20e-12:.6e} {previous}")
            points.append(f"{start:.6e} {level}")
        values = " ".join(p.replace("vdd", "{vdd}") for p in points)
        lines.append(f"vcode{bit} code{bit}_src 0 pwl({values})")
        lines.append(f"rcode{bit} code{bit}_src code{bit} 300")
    return "\n".join(lines)


def schedule_of(codes):
    period = 1.0 / FREQUENCY
    schedule, windows = [], []
    start = 0.0
    for index, code in enumerate(codes):
        first = WARMUP_NS * 1e-9 if index == 0 else SETTLE_CYCLES * period
        schedule.append((start, code))
        window_start = start + first
        windows.append((window_start, window_start + MEASURE_CYCLES * period))
        start = window_start + MEASURE_CYCLES * period
    return schedule, windows, start


def build_deck(header, netlist, codes):
    period = 1.0 / FREQUENCY
    schedule, windows, stop = schedule_of(codes)
    load = ("xbuf out clk clkb vdd 0 outbuf\n"
            "xload_clk 0 vdd clk clk_load BUFx12f_ASAP7_75t_R\n"
            "xload_clkb 0 vdd clkb clkb_load BUFx12f_ASAP7_75t_R\n"
            "cclk clk 0 5f\ncclkb clkb 0 5f\n")
    deck = f"""trim duty against code
.include {header}
.include {netlist}
.param vtmm=0
vdd vdd 0 {{vdd}}

* clock through a driving inverter
vclk src 0 pulse(0 {{vdd}} 0 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})
ndrvp inb src vdd vdd pmos_lvt l=21n nfin=8
ndrvn inb src 0 0 nmos_lvt l=21n nfin=8
nrep in inb vdd vdd pmos_lvt l=21n nfin=8
nren in inb 0 0 nmos_lvt l=21n nfin=8
cw_in in 0 {{cwire}}
cw_inb inb 0 {{cwire}}

* code inputs
{code_sources(schedule)}

vddtrim vddtrim 0 {{vdd}}
xtrim in code0 code1 code2 code3 code4 code5 out vddtrim 0 trim
cw_out out 0 {{cwire}}

* output buffer and its loads
{load}
.option method=trap
.tran 0.5p {stop:.6e} 0 1p
.control
run
wrdata trim_wave.txt v(in) v(out) i(vddtrim)
echo {spice.DONE}
.endc
.end
"""
    return deck, windows, stop


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def duty_percent(time, value, level, start, stop):
    """Mean high fraction of whole cycles that start with a rising edge inside the window."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    rises = rises[(rises >= start) & (rises <= stop)]
    duties = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if len(fall) != 1:
            raise spice.SimulationError("output glitch or missing edge in a measured cycle")
        duties.append((fall[0] - first) / (second - first))
    if len(duties) < MEASURE_CYCLES - 1:
        raise spice.SimulationError(f"only {len(duties)} whole cycles in a window")
    return 100.0 * float(np.mean(duties))


def summarize(duty_by_code):
    center = duty_by_code[32]
    range_pct = min(center - duty_by_code[0], duty_by_code[63] - center)
    ordered = sorted(duty_by_code)
    steps = []
    for low, high in zip(ordered[:-1], ordered[1:]):
        steps.append((duty_by_code[high] - duty_by_code[low]) / (high - low))
    monotonic = all(step > 0 for step in steps)
    return range_pct, max(steps), monotonic


def main():
    folder, header, netlist = spice.prepare("trim", ["trim", "outbuf", "BUFx12f_ASAP7_75t_R"])
    codes = list(CODES)
    deck, windows, stop = build_deck(header, netlist, codes)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(folder, "trim", deck)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    time, columns = spice.read_table(folder / "trim_wave.txt")
    level = spice.corner_vdd() / 2
    if time[-1] < stop * 0.999:
        raise spice.SimulationError("transient ended early")
    duty_by_code = {}
    for code, (start, end) in zip(codes, windows):
        duty_by_code[code] = duty_percent(time, columns[:, 1], level, start, end)
    duty_in = duty_percent(time, columns[:, 0], level, windows[0][0], windows[-1][1])

    start, end = windows[CODES.index(32)]
    inside = (time >= start) & (time <= end)
    supply_current = -np.trapezoid(columns[inside, 2], time[inside]) / (time[inside][-1] - time[inside][0])
    power_uw = 1e6 * supply_current * spice.corner_vdd()

    range_pct, step_max_pct, monotonic = summarize(duty_by_code)
    for code in CODES:
        print(f"duty_code{code}_pct = {duty_by_code[code]:.4f}")
    print(f"duty_in_pct = {duty_in:.4f}")
    print(f"center_offset_pct = {duty_by_code[32] - duty_in:.4f}")
    print(f"range_pct = {range_pct:.4f}")
    print(f"step_max_pct = {step_max_pct:.4f}")
    print(f"monotonic = {int(monotonic)}")
    print(f"power_uw = {power_uw:.1f}")
    print(f"cpu {cpu:.1f} s for {stop * 1e9:.1f} ns, {cpu / (stop * 1e9):.2f} s per ns", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
