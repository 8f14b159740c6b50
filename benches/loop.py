"""Closed transistor loop from a preset lock voltage with a 250 ps phase step."""
import csv
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import core, measure, spice, tuning  # noqa: E402

CELLS = core.CELLS
REF_PERIOD = core.REF_PERIOD
RING_TARGET = 6.0e9
STEP = 250e-12
OPEN_RUN = 40e-9
RUN = 1e-6
LOCK_TOLERANCE = 2e-3
BIAS_FAST = core.BIAS_FAST


def deck(header, netlist, band, icp, vlock, stop, ref_first=None, pump_on_at=None, hold_vctrl=False,
         max_step=2e-12):
    # bias_fast is read here at call time, so a caller can lengthen the bias settle phase
    return core.deck(header, netlist, band, icp, vlock, stop, ref_first, pump_on_at, hold_vctrl, max_step,
                     bias_fast=BIAS_FAST)


def simulate(folder, name, text):
    spice.run(folder, name, text)
    time, columns = spice.read_table(folder / "loop_wave.txt")
    return time, {key: columns[:, k] for k, key in enumerate(["ref", "fb", "clk_i", "vctrl", "pwin", "idd"])}


def i_frequency(time, wave, start, stop):
    return measure.frequency(time, wave["clk_i"], spice.corner_vdd() / 2, start, stop)


def open_loop(folder, header, netlist, band, icp, vlock, kvco, tries=4):
    """Open-loop runs from the preset, correcting vlock until the ring is within 2 mV of 6 GHz."""
    for attempt in range(tries):
        time, wave = simulate(folder, f"open{attempt}", deck(header, netlist, band, icp, vlock, OPEN_RUN))
        ring = 2 * i_frequency(time, wave, OPEN_RUN - 15e-9, OPEN_RUN)
        error = (ring - RING_TARGET) / kvco
        if abs(error) <= LOCK_TOLERANCE:
            return vlock, error, time, wave
        vlock -= error
    raise spice.SimulationError(f"open-loop ring stays {error * 1e3:.1f} mV from 6 GHz after {tries} runs")


def main():
    started = clock.process_time()
    folder, header, netlist = spice.prepare("loop", CELLS)
    merged = spice.merged_netlist(folder, netlist)
    runner = tuning.Runner("loop", folder, header, merged)
    band, vlock, points = tuning.lock_point(runner, RING_TARGET / 1e9)
    kvco = tuning.local_kvco(points, vlock) * 1e9
    icp = tuning.pump_code(kvco)

    vlock, preset_error, time, wave = open_loop(folder, header, merged, band, icp, vlock, kvco)
    level = spice.corner_vdd() / 2
    fb_edges = measure.crossings(time, wave["fb"], level)
    anchor = fb_edges[fb_edges > OPEN_RUN - 2 * REF_PERIOD][0]
    ref_first = anchor - STEP - 4 * REF_PERIOD
    pump_on_at = anchor - STEP - 1e-9

    stop = pump_on_at + 1e-9 + RUN
    time, wave = simulate(folder, "closed", deck(header, merged, band, icp, vlock, stop, ref_first, pump_on_at))
    ref_edges = measure.crossings(time, wave["ref"], level)
    fb_edges = measure.crossings(time, wave["fb"], level)
    ref_edges = ref_edges[ref_edges > pump_on_at]
    fb_edges = fb_edges[fb_edges > pump_on_at - REF_PERIOD / 2]
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges)

    with open(folder / "loop_phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_ref_s", "error_s"])
        writer.writerows(zip(ref_times, errors))

    settled = measure.settled_time(ref_times, errors, limit=50e-12, hold_cycles=40, origin=ref_times[0])

    # lock window flag after settling, read just before each following reference edge
    after = ref_times[ref_times >= ref_times[0] + settled]
    samples = np.interp(after[1:] - 0.3e-9, time, wave["pwin"])
    pwin_high = int(np.sum(samples > level))

    power = measure.average_power_mw(time, wave["idd"], spice.corner_vdd(), time[-1] - 200e-9, time[-1])
    cpu = clock.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started

    print(f"settled_ns = {settled * 1e9:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"band = {band}")
    print(f"icp_code = {icp}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"preset_error_mv = {preset_error * 1e3:.2f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {np.mean(errors[-20:]) * 1e12:.2f}")
    print(f"pwin_high_after_settle = {pwin_high}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
