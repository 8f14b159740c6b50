import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice  # noqa: E402

CODES = range(16)
NOMINAL_CODE = 5
MATCH_CODES = (0, 5, 8, 10, 12, 15)
VCTRL_LOW, VCTRL_HIGH = 0.20, 0.50
PRESET_TAPS = (0, 1, 2)
SETTLE_TOLERANCE = 5e-3
MISMATCH_SEEDS = range(1, 11)
MISMATCH_SIGMA = 0.01
ENABLE_WINDOW = 40e-9
ENABLE_EDGES = tuple(2e-9 + index * ENABLE_WINDOW for index in range(3))
RESET_PULSE = 60e-12
REF_PERIOD = 4e-9
TAIL_LIMIT = 0.5e-15


def driven(name, node, level):
    """A logic input from a bench source through 300 ohm."""
    return f"v{name} {name}_src 0 {level}\nR{name} {name}_src {node} 300\n"


def deck_for(header, netlist, vdd, body, control, seed=None, vtmm=0.0):
    # ngspice keeps the first seed option it reads, so a seed must come ahead of the header.
    seed_line = f".option seed={seed}\n" if seed is not None else ""
    return f"""charge pump currents and presets
{seed_line}.include {header}
.include {netlist}
.param vtmm={vtmm}
vdd vdd 0 {{vdd}}
vref_src vref_src 0 0.25
Rvref vref_src vref 10k
Cw_vref vref 0 {{cwire}}
{body}
.control
{control}
echo {spice.DONE}
.endc
.end
"""


def pump_inputs(vdd, code, up, dn, pump_en=1, pre=0, pre_sel=0, waves=None):
    """Logic levels for every pump input; waves replaces a level with a source such as a pulse."""
    levels = {f"icp{index}": (code >> index) & 1 for index in range(4)}
    levels.update(up=up, upb=1 - up, dn=dn, dnb=1 - dn, pump_en=pump_en, pre=pre,
                  pre_sel0=pre_sel & 1, pre_sel1=pre_sel >> 1)
    waves = waves or {}
    return "".join(driven(name, name, waves.get(name, level * vdd)) for name, level in levels.items())


PUMP = "Xcp up upb dn dnb vctrl vc1 icp0 icp1 icp2 icp3 pump_en pre pre_sel0 pre_sel1 vref vdd 0 cp\n"


def sweep_current(folder, header, netlist, vdd, code, up, dn, pump_en=1):
    """Current into the pump from the vctrl source across the window (positive = UP)."""
    tag = f"sweep_c{code}_u{up}_d{dn}_e{pump_en}"
    body = pump_inputs(vdd, code, up, dn, pump_en) + PUMP + "Xlpf vctrl vc1 0 lpf\nvhold vctrl 0 0.35\n"
    control = (f"dc vhold {VCTRL_LOW} {VCTRL_HIGH} 0.01\n"
               f"wrdata {tag}.txt i(vhold) i(vdd)")
    spice.run(folder, tag, deck_for(header, netlist, vdd, body, control))
    sweep, columns = spice.read_table(folder / f"{tag}.txt")
    if len(sweep) != 31 or abs(sweep[0] - VCTRL_LOW) > 1e-6 or abs(sweep[-1] - VCTRL_HIGH) > 1e-6:
        raise spice.SimulationError(f"{tag}: incomplete sweep")
    return sweep, columns[:, 0], -columns[:, 1]


def mismatch_draw(folder, header, netlist, vdd, seed):
    """UP minus DN in percent of their mean at vctrl 0.35 V, one threshold draw."""
    currents = []
    for up, dn in ((1, 0), (0, 1)):
        tag = f"mismatch_seed{seed}_up{up}"
        body = pump_inputs(vdd, NOMINAL_CODE, up, dn) + PUMP + "Xlpf vctrl vc1 0 lpf\nvhold vctrl 0 0.35\n"
        deck = deck_for(header, netlist, vdd, body, f"op\nwrdata {tag}.txt i(vhold)", seed, MISMATCH_SIGMA)
        spice.run(folder, tag, deck)
        _, columns = spice.read_table(folder / f"{tag}.txt")
        currents.append(abs(columns[0, 0]))
    return (currents[0] - currents[1]) / (0.5 * sum(currents)) * 100


def enable_charges(folder, header, netlist, vdd):
    """Charge into the filter after pump_en rises, falls and rises again under reset-width pulse pairs."""
    first, second, third = ENABLE_EDGES
    slope = 50e-12
    enable = (f"pwl(0 0 {first} 0 {first + slope} {vdd} {second} {vdd} {second + slope} 0 "
              f"{third} 0 {third + slope} {vdd})")

    # equal up and dn pulses every reference period, from 1 ns after the last edge
    start, width = third + 1e-9, RESET_PULSE - 20e-12
    high = f"pulse(0 {vdd} {start} 20p 20p {width} {REF_PERIOD})"
    low = f"pulse({vdd} 0 {start} 20p 20p {width} {REF_PERIOD})"
    waves = dict(pump_en=enable, up=high, upb=low, dn=high, dnb=low)
    body = pump_inputs(vdd, NOMINAL_CODE, 0, 0, waves=waves)

    # zero-volt source in series to integrate the pump current
    body += (PUMP.replace(" vctrl ", " pump_out ") + "vsense pump_out vctrl 0\nXlpf vctrl vc1 0 lpf\n"
             + ".ic v(vc1)=0.35 v(vctrl)=0.35\n"
             + f".tran 10p {third + ENABLE_WINDOW} 0 50p\n")
    control = "run\nwrdata enable.txt i(vsense)"
    spice.run(folder, "enable", deck_for(header, netlist, vdd, body, control))
    time_axis, columns = spice.read_table(folder / "enable.txt")
    if abs(time_axis[-1] - third - ENABLE_WINDOW) > 1e-12:
        raise spice.SimulationError("enable: transient stopped early")

    # a window whose last quarter still carries charge has not caught the whole tail
    charges = []
    for edge in ENABLE_EDGES:
        inside = (time_axis >= edge) & (time_axis <= edge + ENABLE_WINDOW)
        tail_from = edge + 0.75 * ENABLE_WINDOW
        tail = inside & (time_axis >= tail_from)
        if abs(np.trapezoid(columns[tail, 0], time_axis[tail])) > TAIL_LIMIT:
            raise spice.SimulationError(f"enable: charge still flowing at {tail_from * 1e9:.0f} ns")
        charges.append(np.trapezoid(columns[inside, 0], time_axis[inside]) * 1e15)
    return charges


def main():
    vdd = spice.corner_vdd()
    folder, header, netlist = spice.prepare("cp", ["cp", "lpf"])
    merged = spice.merged_netlist(folder, netlist)
    started = spice.cpu_seconds()

    icp_ua = {}
    worst_mismatch = 0.0
    for code in CODES:
        sweep, up_current, _ = sweep_current(folder, header, merged, vdd, code, 1, 0)
        _, dn_current, _ = sweep_current(folder, header, merged, vdd, code, 0, 1)
        up_ua, dn_ua = up_current * 1e6, -dn_current * 1e6
        middle = np.argmin(np.abs(sweep - 0.35))
        icp_ua[code] = 0.5 * (up_ua[middle] + dn_ua[middle])
        if min(up_ua.min(), dn_ua.min()) <= 0:
            raise spice.SimulationError(f"code {code}: pump current has the wrong sign")
        mismatch = np.max(np.abs(up_ua - dn_ua) / (0.5 * (up_ua + dn_ua))) * 100
        print(f"icp_ua_code{code} = {icp_ua[code]:.2f}")
        if code in MATCH_CODES:
            spread = (up_ua.max() - up_ua.min()) / icp_ua[code] * 100
            print(f"updn_mismatch_pct_code{code} = {mismatch:.2f}")
            print(f"icp_spread_pct_code{code} = {spread:.2f}")
            worst_mismatch = max(worst_mismatch, mismatch)
        if code == NOMINAL_CODE:
            nominal_mismatch = mismatch

    sweep, _, supply = sweep_current(folder, header, merged, vdd, NOMINAL_CODE, 0, 0)
    power_uw = supply[np.argmin(np.abs(sweep - 0.35))] * vdd * 1e6

    _, off_up, _ = sweep_current(folder, header, merged, vdd, 15, 1, 0, pump_en=0)
    _, off_dn, _ = sweep_current(folder, header, merged, vdd, 15, 0, 1, pump_en=0)
    off_na = max(np.abs(off_up).max(), np.abs(off_dn).max()) * 1e9

    presets = {}
    for tap in PRESET_TAPS:
        tag = f"preset{tap}"
        body = (pump_inputs(vdd, 15, 1, 0, 1, 1, tap) + PUMP
                + "Xlpf vctrl vc1 0 lpf\n")
        control = f"op\nwrdata {tag}.txt v(vctrl)"
        spice.run(folder, tag, deck_for(header, merged, vdd, body, control))
        _, columns = spice.read_table(folder / f"{tag}.txt")
        presets[tap] = columns[0, 0]

    tag = "preset_settle"
    body = (pump_inputs(vdd, 5, 0, 0, 1, 1, 1) + PUMP + "Xlpf vctrl vc1 0 lpf\n"
            + ".ic v(vc1)=0 v(vctrl)=0\n.tran 2n 8u 0 2n\n")
    control = f"run\nwrdata {tag}.txt v(vc1)"
    spice.run(folder, tag, deck_for(header, merged, vdd, body, control))
    time_axis, columns = spice.read_table(folder / f"{tag}.txt")
    outside = np.nonzero(np.abs(columns[:, 0] - presets[1]) > SETTLE_TOLERANCE)[0]
    if len(outside) == 0 or outside[-1] == len(time_axis) - 1:
        raise spice.SimulationError("preset never settles")
    settle_ns = time_axis[outside[-1] + 1] * 1e9

    # every device must keep its own draw here, so the unmerged netlist is used
    draws = np.array([mismatch_draw(folder, header, netlist, vdd, seed) for seed in MISMATCH_SEEDS])
    if np.ptp(draws) == 0:
        raise spice.SimulationError("mismatch draws are identical over seeds")

    enable_fc, disable_fc, pulsed_fc = enable_charges(folder, header, merged, vdd)

    cpu_seconds = spice.cpu_seconds() - started
    steps = np.diff([icp_ua[code] for code in CODES])
    print(f"icp_step_ua_min = {steps.min():.2f}")
    print(f"updn_mismatch_pct = {nominal_mismatch:.2f}")
    print(f"updn_mismatch_pct_worst = {worst_mismatch:.2f}")
    print(f"updn_mismatch_sigma_pct = {draws.std(ddof=1):.2f}")
    print(f"updn_mismatch_seed_worst_pct = {np.abs(draws).max():.2f}")
    print(f"off_current_na = {off_na:.3f}")
    print(f"power_uw_code{NOMINAL_CODE} = {power_uw:.1f}")
    for tap in PRESET_TAPS:
        print(f"preset_v_sel{tap} = {presets[tap]:.4f}")
    print(f"preset_settle_ns = {settle_ns:.0f}")
    print(f"enable_charge_fc = {enable_fc:.4f}")
    print(f"enable_charge_fc_abs = {abs(enable_fc):.4f}")
    print(f"disable_charge_fc = {disable_fc:.4f}")
    print(f"disable_charge_fc_abs = {abs(disable_fc):.4f}")
    print(f"enable_pulsed_charge_fc = {pulsed_fc:.4f}")
    print(f"enable_pulsed_charge_fc_abs = {abs(pulsed_fc):.4f}")
    print(f"cpu_s = {cpu_seconds:.2f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
