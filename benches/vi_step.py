import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice  # noqa: E402

BAND = 5
VCTRL_V = 0.35
VCTRL_STEP_V = 0.01
CURRENT_STEP_NS = 2.0
SWING_STEP_NS = 6.0
STOP_NS = 10.0
INJECT_OHMS = 70e3
# the rebuilt ring's edges stop ff runs at band0 with 2 ps
MAX_STEP_PS = spice.longest_step() * 1e12

D2C = (spice.ROOT / "circuits" / "d2c.sp").exists()
CELLS = ["vi", "ring", "d2c"] if D2C else ["vi", "ring"]

if D2C:
    LOAD = "Xd2c op on ck ckb vdd 0 d2c\n"
else:
    LOAD = """Nlpp lp op vdd vdd pmos_lvt l=21n nfin=4
Nlpn lp op 0 0 nmos_lvt l=21n nfin=2
Nlnp ln on vdd vdd pmos_lvt l=21n nfin=4
Nlnn ln on 0 0 nmos_lvt l=21n nfin=2
"""


def deck(header, netlist):
    bits = [(BAND >> k) & 1 for k in range(3)]
    levels = "\n".join(f"vband{k} bandsrc{k} 0 {{{bit}*vdd}}\nrband{k} bandsrc{k} band{k} 300"
                       for k, bit in enumerate(bits))
    edge = 0.02
    return f"""bias loop steps
.include {header}
.include {netlist}
.param vtmm=0
vdd vdd 0 {{vdd}}

* static inputs
{levels}
ven ensrc 0 {{vdd}}
ren ensrc en 300
vfast fastsrc 0 0
rfast fastsrc bias_fast 300

* control step for the current loop, injected step for the swing loop
vctl ctlsrc 0 pwl(0 {VCTRL_V} {CURRENT_STEP_NS}n {VCTRL_V} {CURRENT_STEP_NS + edge}n {VCTRL_V + VCTRL_STEP_V})
rctl ctlsrc vctrl 1k
vinj injsrc 0 pwl(0 0 {SWING_STEP_NS}n 0 {SWING_STEP_NS + edge}n {{vdd}})
rinj injsrc vrep {INJECT_OHMS}

Xvi vctrl en bias_fast vrep vtg vtd vbp vbn vbl vref vdd 0 vi
Xring vbp vbn vbl band0 band1 band2 op on vrep vtg vtd vdd 0 ring
Cw_op op 0 {{cwire}}
Cw_on on 0 {{cwire}}
Cw_vrep vrep 0 {{cwire}}
Cw_vtd vtd 0 {{cwire}}
Cw_vtg vtg 0 {{cwire}}
Cw_vbp vbp 0 {{cwire}}
Cw_vbn vbn 0 {{cwire}}
Cw_vref vref 0 {{cwire}}
{LOAD}
.ic v(op)=0.2
.option method=trap rshunt=1e10
.tran 1p {STOP_NS}n 0 {MAX_STEP_PS}p
.control
run
wrdata steps.txt v(vbp) v(vbn) v(op) v(on)
echo {spice.DONE}
.endc
.end
"""


def smooth(time, values, period):
    """Average over one ring period on a uniform grid, to strip the ripple."""
    grid = np.arange(time[0], time[-1], 0.25e-12)
    uniform = np.interp(grid, time, values)
    width = max(1, int(round(period / 0.25e-12)))
    return grid, np.convolve(uniform, np.ones(width) / width, mode="same")


def step_figures(time, values, start, stop, period):
    grid, level = smooth(time, values, period)
    before = level[(grid > start - 0.6e-9) & (grid < start - 0.1e-9)].mean()
    after = level[(grid > stop - 1.0e-9) & (grid < stop - 0.2e-9)].mean()
    change = after - before
    if abs(change) < 1e-5:
        raise spice.SimulationError("step response too small to measure")
    window = (grid >= start) & (grid < stop - 0.2e-9)
    normal = (level[window] - before) / change
    t = grid[window] - start
    crossed_10 = t[np.argmax(normal >= 0.1)]
    crossed_90 = t[np.argmax(normal >= 0.9)]
    if not (normal >= 0.9).any() or crossed_90 <= crossed_10:
        raise spice.SimulationError("step response never reached 90 %")
    rise = crossed_90 - crossed_10
    overshoot = max(0.0, normal.max() - 1.0)
    if overshoot > 1e-3:
        logarithm = math.log(overshoot)
        damping = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    else:
        damping = 1.0
    return 0.35 / rise * 1e-6, damping, overshoot * 100, change


def ring_period(time, differential):
    rising = np.where((differential[:-1] < 0) & (differential[1:] >= 0))[0]
    if len(rising) < 6:
        raise spice.SimulationError("ring not oscillating")
    return float(np.mean(np.diff(time[rising])))


def main():
    folder, header, netlist = spice.prepare("vi_step", CELLS)
    merged = spice.merged_netlist(folder, netlist)
    spice.run(folder, "steps", deck(header, merged))
    time, columns = spice.read_table(folder / "steps.txt")
    period = ring_period(time, columns[:, 2] - columns[:, 3])
    current = step_figures(time, columns[:, 0], CURRENT_STEP_NS * 1e-9, SWING_STEP_NS * 1e-9, period)
    swing = step_figures(time, columns[:, 1], SWING_STEP_NS * 1e-9, STOP_NS * 1e-9, period)
    print(f"current_loop_bw_mhz = {current[0]:.1f}")
    print(f"current_loop_damping = {current[1]:.3f}")
    print(f"swing_loop_bw_mhz = {swing[0]:.1f}")
    print(f"swing_loop_damping = {swing[1]:.3f}")
    print(f"current loop: vbp moved {current[3] * 1e3:.2f} mV, overshoot {current[2]:.1f} %; "
          f"swing loop: vbn moved {swing[3] * 1e3:.2f} mV, overshoot {swing[2]:.1f} %", file=sys.stderr)
    cpu = spice.cpu_seconds()
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"vi_step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
