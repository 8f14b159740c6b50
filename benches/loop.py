"""Closed transistor loop from a preset lock voltage with a 250 ps phase step."""
import csv
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import measure, spice, tuning  # noqa: E402

CELLS = ["pfd", "cp", "lpf", "vi", "ring", "d2c", "div2iq", "divn", "trim", "outbuf", "dutydet",
         "BUFx12f_ASAP7_75t_R"]
REF_PERIOD = 4e-9
RING_TARGET = 6.0e9
STEP = 250e-12
TRIM_MID = 32
RAMP = 0.5e-9
OPEN_RUN = 40e-9
RUN = 1e-6
LOCK_TOLERANCE = 2e-3
BIAS_FAST = 20e-9


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def controls(band, icp, pump_on_at, vdd):
    """Static control levels (and the pump enable step) through a driver resistance."""
    levels = {"en": 1, "div_sel0": 0, "div_sel1": 1, "pre": 0, "pre_sel0": 0, "pre_sel1": 0,
              "cmp_clk": 0, "chop": 0}
    for k, bit in enumerate(bits(band, 3)):
        levels[f"band{k}"] = bit
    for k, bit in enumerate(bits(icp, 4)):
        levels[f"icp{k}"] = bit
    for k, bit in enumerate(bits(TRIM_MID, 6)):
        levels[f"trim_i{k}"] = bit
        levels[f"trim_q{k}"] = bit
    lines = []
    for name, bit in levels.items():
        lines.append(f"vs_{name} s_{name} 0 {vdd * bit}")
        lines.append(f"rs_{name} s_{name} {name} 1k")
    if pump_on_at is None:
        lines.append("vs_pump_en s_pump_en 0 0")
    else:
        lines.append(f"vs_pump_en s_pump_en 0 pwl(0 0 {pump_on_at:.6e} 0 {pump_on_at + 20e-12:.6e} {vdd})")
    lines.append("rs_pump_en s_pump_en pump_en 1k")
    lines.append(f"vs_bias_fast s_bias_fast 0 pwl(0 {vdd} {BIAS_FAST:.6e} {vdd} {BIAS_FAST + 20e-12:.6e} 0)")
    lines.append("rs_bias_fast s_bias_fast bias_fast 1k")
    return "\n".join(lines)


PORTS = ("ref en band0 band1 band2 icp0 icp1 icp2 icp3 div_sel0 div_sel1 pre pre_sel0 pre_sel1 "
         "pump_en bias_fast trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 "
         "trim_q3 trim_q4 trim_q5 cmp_clk chop clk_i clk_q fb pwin dcmp_i dcmp_q vctrl vdd 0")


def deck(header, netlist, band, icp, vlock, stop, ref_first=None, pump_on_at=None, hold_vctrl=False,
         max_step=2e-12):
    vdd = spice.corner_vdd()
    if ref_first is None:
        reference = "vref_src refs 0 0"
    else:
        high = REF_PERIOD / 2 - 20e-12
        reference = f"vref_src refs 0 pulse(0 {vdd} {ref_first - 10e-12:.6e} 20p 20p {high:.6e} {REF_PERIOD:.6e})"
    hold = f"vhold vhold 0 {vlock}\nrhold vhold vctrl 10" if hold_vctrl else ""
    return f"""fellowphase closed loop
.include {header}
.include {netlist}
.include {spice.ROOT / 'circuits' / 'fellowphase_core.sp'}
.param vtmm=0
.option method=trap rshunt=1e10
vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})
vload vload 0 pwl(0 0 {RAMP:.3e} {vdd})

* reference through its driver resistance
{reference}
rref refs ref 200

* controls
{controls(band, icp, pump_on_at, vdd)}
{hold}

xcore {PORTS} fellowphase_core

* output loads
xloadi 0 vload clk_i yi BUFx12f_ASAP7_75t_R
xloadq 0 vload clk_q yq BUFx12f_ASAP7_75t_R
cli clk_i 0 5f
clq clk_q 0 5f
cfb fb 0 1f
cpwin pwin 0 1f
cdi dcmp_i 0 1f
cdq dcmp_q 0 1f

.ic v(vctrl)={vlock} v(xcore.xlpf.mid)={vlock}
.tran 1p {stop:.6e} 0 {max_step:.3e} uic
.save v(ref) v(fb) v(clk_i) v(vctrl) v(pwin) i(vdd)
.control
run
wrdata loop_wave.txt v(ref) v(fb) v(clk_i) v(vctrl) v(pwin) i(vdd)
echo {spice.DONE}
.endc
.end
"""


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
