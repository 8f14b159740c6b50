"""The whole transistor core in a bench: control levels, output loads and the closed-loop deck."""
import re
from pathlib import Path
from string import Template

from fellowphase import spice

CELLS = ["pfd", "cp", "lpf", "vi", "ring", "d2c", "div2iq", "divn", "trim", "outbuf", "dutydet",
         "BUFx12f_ASAP7_75t_R"]
PORTS = ("ref en band0 band1 band2 icp0 icp1 icp2 icp3 div_sel0 div_sel1 pre pre_sel0 pre_sel1 "
         "pump_en bias_fast trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 "
         "trim_q3 trim_q4 trim_q5 cmp_clk chop clk_i clk_q fb pwin dcmp_i dcmp_q vctrl vdd 0")
REF_PERIOD = 4e-9
TRIM_MID = 32
SUPPLY_RAMP = 0.5e-9
BIAS_FAST = 20e-9
EDGE = 20e-12
DRIVER = "1k"


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def _driven(name, source):
    return f"vs_{name} s_{name} 0 {source}\nrs_{name} s_{name} {name} {DRIVER}"


def controls(band, icp, vdd, pump_on_at=None, bias_fast=BIAS_FAST):
    """Mode 2 control levels through a driver resistance.

    pump_on_at: None keeps the pump off, 0 enables it from the operating point, a later time
    raises pump_en there. bias_fast: time at which bias_fast falls, 0 or None keeps it low.
    """
    levels = {"en": 1, "div_sel0": 0, "div_sel1": 1, "pre": 0, "pre_sel0": 0, "pre_sel1": 0,
              "cmp_clk": 0, "chop": 0}
    for k, bit in enumerate(bits(band, 3)):
        levels[f"band{k}"] = bit
    for k, bit in enumerate(bits(icp, 4)):
        levels[f"icp{k}"] = bit
    for k, bit in enumerate(bits(TRIM_MID, 6)):
        levels[f"trim_i{k}"] = bit
        levels[f"trim_q{k}"] = bit
    lines = [_driven(name, vdd * bit) for name, bit in levels.items()]

    if pump_on_at is None:
        lines.append(_driven("pump_en", 0))
    elif pump_on_at <= 0:
        lines.append(_driven("pump_en", vdd))
    else:
        lines.append(_driven("pump_en", f"pwl(0 0 {pump_on_at:.6e} 0 {pump_on_at + EDGE:.6e} {vdd})"))

    if not bias_fast:
        lines.append(_driven("bias_fast", 0))
    else:
        lines.append(_driven("bias_fast", f"pwl(0 {vdd} {bias_fast:.6e} {vdd} {bias_fast + EDGE:.6e} 0)"))
    return "\n".join(lines)


def circuit(band, icp, vdd, ramp=SUPPLY_RAMP, pump_on_at=None, bias_fast=BIAS_FAST):
    """Supplies, controls, the core on node ref and its output loads, without the reference source."""
    supply = f"pwl(0 0 {ramp:.3e} {vdd})" if ramp else f"{vdd}"
    return f"""vdd vdd 0 {supply}
vload vload 0 {supply}

* controls
{controls(band, icp, vdd, pump_on_at, bias_fast)}

xcore {PORTS} fellowphase_core

* output loads
xloadi 0 vload clk_i yi BUFx12f_ASAP7_75t_R
xloadq 0 vload clk_q yq BUFx12f_ASAP7_75t_R
cli clk_i 0 5f
clq clk_q 0 5f
cfb fb 0 1f
cpwin pwin 0 1f
cdi dcmp_i 0 1f
cdq dcmp_q 0 1f"""


def deck(header, netlist, band, icp, vlock, stop, ref_first=None, pump_on_at=None, hold_vctrl=False,
         max_step=2e-12, bias_fast=BIAS_FAST):
    """Closed loop from a supply ramp with C1 and C3 preset to vlock, written to loop_wave.txt."""
    vdd = spice.corner_vdd()
    if ref_first is None:
        reference = "vref_src refs 0 0"
    else:
        high = REF_PERIOD / 2 - EDGE
        reference = (f"vref_src refs 0 pulse(0 {vdd} {ref_first - EDGE / 2:.6e} {EDGE:.0e} {EDGE:.0e} "
                     f"{high:.6e} {REF_PERIOD:.6e})")
    hold = f"vhold vhold 0 {vlock}\nrhold vhold vctrl 10" if hold_vctrl else ""
    return f"""fellowphase closed loop
.include {header}
.include {netlist}
.include {spice.ROOT / 'circuits' / 'fellowphase_core.sp'}
.param vtmm=0
.option method=trap rshunt=1e10

* reference through its driver resistance
{reference}
rref refs ref 200

{circuit(band, icp, vdd, SUPPLY_RAMP, pump_on_at, bias_fast)}
{hold}

.ic v(vctrl)={vlock} v(xcore.vc1)={vlock}
.tran 1p {stop:.6e} 0 {max_step:.3e} uic
.save v(ref) v(fb) v(clk_i) v(vctrl) v(pwin) i(vdd)
.control
run
wrdata loop_wave.txt v(ref) v(fb) v(clk_i) v(vctrl) v(pwin) i(vdd)
echo {spice.DONE}
.endc
.end
"""


# nets of the bias deck that are nets of the core under the same name, the rest sit inside xcore
CORE_NETS = {"vctrl", "en", "pump_en", "bias_fast", "pre", "pre_sel0", "pre_sel1", "band0", "band1", "band2",
             "icp0", "icp1", "icp2", "icp3"}
BIAS_DECK = Path(__file__).resolve().parent / "core_bias.cir"
BIAS_NODES = ("vctrl", "xcore.vc1", "xcore.xvi.nfg", "xcore.vbp", "xcore.vbn", "xcore.vbl", "xcore.xcp.idle")


def bias_point(folder, header, netlist, band, code, vlock, vdd, kick=0.2):
    """Node voltages of bias, ring, converter, pump and filter at vlock, named as in the core.

    The pump's replica loop takes tens of ns to settle from a supply ramp, so a closed run that
    starts from these values finds the pump ready at its first edge. A uic start leaves the kit
    devices' internal nodes at 0 V, so the run should hold these nodes for its first steps (holds).
    """
    levels = {f"band{k}": f"{vdd * bit:.4f}" for k, bit in enumerate(bits(band, 3))}
    levels.update({f"icp{k}": f"{vdd * bit:.4f}" for k, bit in enumerate(bits(code, 4))})
    fields = dict(header=header, netlist=netlist, vlock=f"{vlock:.5f}", kick=kick, done=spice.DONE, **levels)
    log = spice.run(folder, "bias", Template(BIAS_DECK.read_text()).substitute(fields))
    values = {}
    for name, value in re.findall(r"^([a-z_][\w.]*) = ([-+0-9.e]+)$", log, re.M | re.I):
        name = name.lower()
        if name == "vdd" or name.startswith("s_"):
            continue
        values[name if name in CORE_NETS else f"xcore.{name}"] = float(value)
    for node in BIAS_NODES:
        if node not in values:
            raise spice.SimulationError(f"bias operating point has no value for {node}")

    # uic starts every node without a value at 0 V, supplies included, and a capacitor to vdd would
    # then carry its bias node above the rail once vdd is applied
    values["vdd"] = vdd
    values["vload"] = vdd
    return values


def initial_conditions(values):
    items = [f"v({node})={value:.6g}" for node, value in sorted(values.items())]
    return "\n".join(".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


def holds(values):
    """A 1 S transconductance from a source at its initial value onto every node of the bias point,
    and the control lines that open them all."""
    nodes = sorted(node for node in values if node not in ("vdd", "vload"))
    lines, releases = [], []
    for k, node in enumerate(nodes):
        lines += [f"vhold{k} hold{k} 0 {values[node]:.6g}", f"ghold{k} 0 {node} hold{k} {node} 1"]
        releases.append(f"alter @ghold{k}[gain] = 0")
    return "\n".join(lines), "\n".join(releases)


def started_fields(header, netlist, band, code, vdd, initial, step, switch_delay, warmup, hold, max_step, stop):
    """Template fields shared by the decks that start the core in lock from its operating point, the
    reference a copy of fb until a grid advanced by step takes over."""
    hold_lines, releases = holds(initial)
    return dict(header=header, netlist=netlist, core_netlist=spice.ROOT / "circuits" / "fellowphase_core.sp",
                core=circuit(band, code, vdd, ramp=None, pump_on_at=0, bias_fast=None),
                vdd=f"{vdd:.4f}", half=f"{vdd / 2:.4f}", level=f"{vdd / 2:.4f}", edge=f"{EDGE:.3e}",
                high=f"{REF_PERIOD / 2 - EDGE:.4e}", period=f"{REF_PERIOD:.4e}", step=f"{step:.4e}",
                switch_delay=f"{switch_delay:.3e}", warmup=f"{warmup:.4e}",
                initial=initial_conditions(initial), holds=hold_lines, hold=f"{hold:.3e}", releases=releases,
                stop=f"{stop:.5e}", max_step=f"{max_step:.2e}", done=spice.DONE)
