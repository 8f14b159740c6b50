"""Duty trim cell: duty against the 6-bit code, and the spread of its rising delay under mismatch."""
import os
import sys
from pathlib import Path
from string import Template

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
from fellowphase import measure, spice  # noqa: E402

CELLS = ["trim", "outbuf"]
FREQUENCY = float(os.environ.get("TRIM_FREQUENCY", "3e9"))
CODES = list(range(64)) if os.environ.get("TRIM_ALL_CODES") else [0, 16, 31, 32, 33, 48, 63]
MID_CODE = 32
BITS = 6
WARMUP_CYCLES = 3
SETTLE_CYCLES = 2
MEASURE_CYCLES = 4
DELAY_FIRST_EDGE = 100e-12
DELAY_STOP = 220e-12
# 5 fF plus the switching charge of a BUFx12f_ASAP7_75t_R input over vdd (2.3 fF at tt)
BUFFER_LOAD = "7.3f"
SEEDS = range(1, 11)
MISMATCH_SIGMA = 0.01


def code_sources(schedule):
    """One PWL source per bit through 300 ohm, stepping 20 ps before each new code."""
    lines = []
    for bit in range(BITS):
        points = ["0 {}".format("{vdd}" if (schedule[0][1] >> bit) & 1 else "0")]
        for start, code in schedule[1:]:
            previous = points[-1].split()[1]
            level = "{vdd}" if (code >> bit) & 1 else "0"
            points.append(f"{start - 20e-12:.6e} {previous}")
            points.append(f"{start:.6e} {level}")
        lines.append(f"vcode{bit} code{bit}_src 0 pwl({' '.join(points)})")
        lines.append(f"rcode{bit} code{bit}_src code{bit} 300")
    return "\n".join(lines)


def schedule_of(codes):
    """Code change times and measurement windows, codes in the order given."""
    period = 1.0 / FREQUENCY
    schedule, windows = [], []
    start = 0.0
    for index, code in enumerate(codes):
        wait = (WARMUP_CYCLES if index == 0 else SETTLE_CYCLES) * period
        schedule.append((start, code))
        window_start = start + wait
        windows.append((window_start, window_start + MEASURE_CYCLES * period))
        start = window_start + MEASURE_CYCLES * period
    return schedule, windows, start


def clock_fields():
    period = 1.0 / FREQUENCY
    return {"period": f"{period:.6e}", "high": f"{period / 2 - 20e-12:.6e}", "done": spice.DONE}


def duty_percent(time, value, level, start, stop):
    """Mean high fraction of whole cycles that start with a rising edge inside the window."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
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
    center = duty_by_code[MID_CODE]
    range_pct = min(center - duty_by_code[0], duty_by_code[63] - center)
    ordered = sorted(duty_by_code)
    steps = [(duty_by_code[high] - duty_by_code[low]) / (high - low)
             for low, high in zip(ordered[:-1], ordered[1:])]
    return range_pct, max(steps), all(step > 0 for step in steps)


def duty_sweep(folder, header, netlist):
    schedule, windows, stop = schedule_of(CODES)
    deck = Template((BENCHES / "trim.cir").read_text()).substitute(
        header=header, netlist=netlist, codes=code_sources(schedule), stop=f"{stop:.6e}", load=BUFFER_LOAD,
        **clock_fields())
    spice.run(folder, "trim", deck)

    time, columns = spice.read_table(folder / "trim_wave.txt")
    if time[-1] < stop * 0.999:
        raise spice.SimulationError("transient ended early")
    level = spice.corner_vdd() / 2
    duty_by_code = {code: duty_percent(time, columns[:, 1], level, *window)
                    for code, window in zip(CODES, windows)}
    duty_in = duty_percent(time, columns[:, 0], level, windows[0][0], windows[-1][1])

    start, end = windows[CODES.index(MID_CODE)]
    power_mw = measure.average_power_mw(time, columns[:, 2], spice.corner_vdd(), start, end)
    delay = steady_delay(time, columns[:, 0], columns[:, 1], start, end)
    return duty_by_code, duty_in, 1e3 * power_mw, delay, stop


def rising_delays(folder, header, netlist, name, seed=None, vtmm=0.0):
    """Input-to-output delay of the two cells on the first rising edge, 100 ps after a cold start.

    Before every rising edge both slow nodes sit at their rails, as they do after the cold start,
    so one short run per draw is enough.
    """
    codes = code_sources([(0.0, MID_CODE)])
    seed_line = f".option seed={seed}" if seed is not None else ""
    deck = Template((BENCHES / "trim_delay.cir").read_text()).substitute(
        header=header, netlist=netlist, codes=codes, stop=f"{DELAY_STOP:.6e}", seed=seed_line,
        vtmm=vtmm, wave=f"{name}.txt", first=f"{DELAY_FIRST_EDGE:.6e}", load=BUFFER_LOAD, **clock_fields())
    spice.run(folder, name, deck)

    time, columns = spice.read_table(folder / f"{name}.txt")
    if time[-1] < DELAY_STOP * 0.999:
        raise spice.SimulationError(f"{name} ended early")
    level = spice.corner_vdd() / 2
    inputs = measure.crossings(time, columns[:, 0], level, "rise")
    if inputs.size != 1:
        raise spice.SimulationError(f"{name}: {inputs.size} input edges, expected one")
    delays = []
    for column in (1, 2):
        if np.interp(inputs[0], time, columns[:, column]) > 0.1 * level:
            raise spice.SimulationError(f"{name}: output not settled low before the input edge")
        outputs = measure.crossings(time, columns[:, column], level, "rise")
        outputs = outputs[outputs > inputs[0]]
        if outputs.size != 1:
            raise spice.SimulationError(f"{name}: {outputs.size} output edges after the input edge")
        delays.append(outputs[0] - inputs[0])
    return np.array(delays)


def steady_delay(time, wave_in, wave_out, start, stop):
    """Mean rising delay over the input edges of a window, in steady clocking."""
    level = spice.corner_vdd() / 2
    inputs = measure.crossings(time, wave_in, level, "rise")
    inputs = inputs[(inputs >= start) & (inputs <= stop)]
    outputs = measure.crossings(time, wave_out, level, "rise")
    following = np.searchsorted(outputs, inputs)
    if inputs.size < 2 or np.any(following >= outputs.size):
        raise spice.SimulationError("rising edges missing in the code 32 window")
    return float(np.mean(outputs[following] - inputs))


def main():
    started = spice.cpu_seconds()
    folder, header, netlist = spice.prepare("trim", CELLS)
    merged = spice.merged_netlist(folder, netlist)

    # duty against code
    duty_by_code, duty_in, power_uw, delay, stop = duty_sweep(folder, header, merged)
    range_pct, step_max_pct, monotonic = summarize(duty_by_code)

    # rising delay under mismatch, two cells a seed
    nominal = rising_delays(folder, header, merged, "delay_nominal")
    draws = np.array([rising_delays(folder, header, netlist, f"delay_seed{seed}", seed, MISMATCH_SIGMA)
                      for seed in SEEDS])
    repeat = rising_delays(folder, header, netlist, "delay_repeat", SEEDS[0], MISMATCH_SIGMA)
    if np.any(draws[:, 0] == draws[:, 1]):
        raise spice.SimulationError("two instances drew the same delay")
    if not np.array_equal(repeat, draws[0]):
        raise spice.SimulationError("a seed run twice gave different delays")
    delay_sigma = float(np.sqrt(np.mean((draws - nominal[0]) ** 2)))
    pair_sigma = float(np.sqrt(np.mean((draws[:, 0] - draws[:, 1]) ** 2)))

    for code in CODES:
        print(f"duty_code{code}_pct = {duty_by_code[code]:.4f}")
    print(f"duty_in_pct = {duty_in:.4f}")
    print(f"center_offset_pct = {duty_by_code[MID_CODE] - duty_in:.4f}")
    print(f"range_pct = {range_pct:.4f}")
    print(f"step_max_pct = {step_max_pct:.4f}")
    print(f"monotonic = {int(monotonic)}")
    print(f"power_uw = {power_uw:.1f}")
    print(f"delay_ps = {delay * 1e12:.3f}")
    print(f"first_delay_ps = {nominal[0] * 1e12:.3f}")
    print(f"delay_sigma_ps = {delay_sigma * 1e12:.4f}")
    print(f"iq_delay_sigma_ps = {np.sqrt(2) * delay_sigma * 1e12:.4f}")
    print(f"iq_pair_sigma_ps = {pair_sigma * 1e12:.4f}")
    print(f"delay_worst_ps = {np.max(np.abs(draws - nominal[0])) * 1e12:.4f}")
    print("instances_differ = 1")
    print("seed_repeats = 1")
    cpu = spice.cpu_seconds() - started
    print(f"cpu_s = {cpu:.1f}")
    print(f"duty sweep {stop * 1e9:.1f} ns", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
