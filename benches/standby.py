import re
import sys
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import core, spice  # noqa: E402

DECK = Template((Path(__file__).resolve().parent / "standby.cir").read_text())
BAND = 3
ICP = 5
RAMP_NS = 0.5
STOP_NS = 8
MAX_STEPS_NS = (0.003, 0.002, 0.0015)
HOLD_NS = 2
COARSE_STEP_NS = 0.05
STEADY = 0.1
NODES = ("vbp", "vbn", "vref", "xvi.nref", "xvi.nbs", "op", "on", "ck", "ckb", "i", "q", "ti", "tq")
FLAVOURS = ("lvt", "rvt", "slvt", "sram")
LEAKAGE_DECK = """off-state current per fin
.include {header}
.param vtmm=0
vdd vdd 0 {{vdd}}
{devices}
.control
op
{prints}
echo {done}
.endc
.end
"""


def controls(vdd_node="vdd"):
    """Every control of the core at a defined level through a driver resistance, en low."""
    levels = {"en": 0, "bias_fast": 0, "pump_en": 0, "div_sel0": 0, "div_sel1": 1, "pre": 0,
              "pre_sel0": 0, "pre_sel1": 0, "cmp_clk": 0, "chop": 0}
    for k, bit in enumerate(core.bits(BAND, 3)):
        levels[f"band{k}"] = bit
    for k, bit in enumerate(core.bits(ICP, 4)):
        levels[f"icp{k}"] = bit
    for k, bit in enumerate(core.bits(core.TRIM_MID, 6)):
        levels[f"trim_i{k}"] = bit
        levels[f"trim_q{k}"] = bit
    lines = [f"rs_{name} {vdd_node if bit else '0'} {name} {core.DRIVER}\ncs_{name} {name} 0 5f"
             for name, bit in levels.items()]
    return "\n".join(lines)


def off_current_per_fin(folder, header):
    """Drain current of one fin of each kit flavour held off with the full supply across it."""
    devices, prints = [], []
    for flavour in FLAVOURS:
        devices.append(f"vmn_{flavour} vdd dn_{flavour} 0\nNn_{flavour} dn_{flavour} 0 0 0 nmos_{flavour} l=21n nfin=1")
        devices.append(f"vmp_{flavour} sp_{flavour} 0 0\nNp_{flavour} sp_{flavour} vdd vdd vdd pmos_{flavour} l=21n nfin=1")
        prints.append(f"print i(vmn_{flavour}) i(vmp_{flavour})")
    log = spice.run(folder, "leakage", LEAKAGE_DECK.format(header=header, devices="\n".join(devices),
                                                           prints="\n".join(prints), done=spice.DONE))
    current = {}
    for flavour in FLAVOURS:
        for kind, source in (("nmos", "vmn"), ("pmos", "vmp")):
            found = re.search(rf"^i\({source}_{flavour}\)\s*=\s*(\S+)", log, re.M)
            if not found:
                raise spice.SimulationError(f"off current of {kind}_{flavour} missing")
            current[f"{kind}_{flavour}"] = abs(float(found.group(1)))
    return current


def fin_inventory(netlist_text, top_text, top="fellowphase_core"):
    """Fins of each device model in the whole core, counting every instance of every subcircuit."""
    cells, name = {}, None
    for line in (netlist_text + "\n" + top_text).splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif head == ".ends":
            name = None
        elif name and head[0] == "n" and len(words) > 5:
            fins = next((float(w.split("=")[1]) for w in words if w.lower().startswith("nfin=")), 1.0)
            cells[name].append(("device", words[5].lower(), fins))
        elif name and head[0] == "x":
            child = [w for w in words[1:] if "=" not in w][-1].lower()
            cells[name].append(("instance", child, 1))

    def count(cell):
        if cell not in cells:
            raise spice.SimulationError(f"subcircuit {cell} missing from the netlist")
        total = {}
        for kind, model, fins in cells[cell]:
            for key, value in ({model: fins} if kind == "device" else count(model)).items():
                total[key] = total.get(key, 0.0) + value
        return total

    return count(top)


def main():
    folder, header, netlist = spice.prepare("standby", core.CELLS)
    core_path = spice.ROOT / "circuits" / "fellowphase_core.sp"

    # expected leakage: every fin off with the full supply across it, halved because in static
    # logic only one of the two networks of each gate is off
    per_fin = off_current_per_fin(folder, header)
    fins = fin_inventory(Path(netlist).read_text(), core_path.read_text())
    unknown = sorted(set(fins) - set(per_fin))
    if unknown:
        raise spice.SimulationError(f"no off current for models {unknown}")
    leakage = sum(fins[model] * per_fin[model] for model in fins) / 2

    merged = spice.merged_netlist(folder, netlist)
    names = {node: "v_" + node.replace(".", "_") for node in NODES}
    probes = "\n".join(f"meas tran {name} find v(xcore.{node}) at={STOP_NS}n" for node, name in names.items())
    # the supply ramp needs 3 ps or less, and less at ff
    for attempt, max_step in enumerate(MAX_STEPS_NS):
        deck = DECK.substitute(header=header, netlist=merged, core=core_path, controls=controls(),
                               ports=core.PORTS, probes=probes, ramp=RAMP_NS, stop=STOP_NS,
                               early=STOP_NS / 2, middle=STOP_NS * 3 / 4, max_step=max_step,
                               hold=HOLD_NS, coarse=COARSE_STEP_NS,
                               guard=spice.compiled(spice.ROOT / "fellowphase" / "step_guard.va"), done=spice.DONE)
        try:
            log = spice.run(folder, "standby", deck)
            break
        except spice.SimulationError:
            if attempt == len(MAX_STEPS_NS) - 1:
                raise
    values = spice.measures(log, ["standby_idd", "standby_idd_late", *names.values()])

    # the two quarters need only agree to 10 %, because slow leakage and filter nodes still drift
    # while a crowbar shows as milliamperes
    early, late = -values["standby_idd"], -values["standby_idd_late"]
    if abs(late - early) > STEADY * abs(late) + 0.1e-6:
        raise spice.SimulationError(f"supply current still moving: {early * 1e6:.2f} then {late * 1e6:.2f} uA")
    print(f"idd_en_low_ua = {late * 1e6:.3f}")
    print(f"leakage_ua = {leakage * 1e6:.3f}")
    print(f"max_step_ps = {max_step * 1e3:g}")
    for model in sorted(fins):
        print(f"{model}: {fins[model]:.0f} fins, {per_fin[model] * 1e9:.3f} nA per fin", file=sys.stderr)
    for node, name in names.items():
        print(f"{node} {values[name]:.4f} V", file=sys.stderr)

    cpu = spice.cpu_seconds()
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"standby bench failed: {error}", file=sys.stderr)
        sys.exit(1)
