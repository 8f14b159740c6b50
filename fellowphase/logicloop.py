"""The logic closed around the fitted behavioural loop: its Verilator library for d_cosim, the deck,
the cases of the logic bench and the cold start of the model bench."""
import dataclasses
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from fellowphase import loopmodel, noise, spice, tuning
from fellowphase.dutyloop import package_constant, package_enum

DECK = spice.ROOT / "model" / "logic_loop.cir"
RTL = spice.ROOT / "rtl"
TOP = "fp_cosim"
LIBRARY = "fp_logic"
CELLS = ["pfd", "cp", "lpf", "vi", "ring", "d2c", "div2iq", "divn", "trim", "outbuf"]

IN_PORTS = ([f"wdata{k}" for k in range(15, -1, -1)] + [f"addr{k}" for k in range(3, -1, -1)]
            + ["bus_we", "bus_en", "dcmp_q", "dcmp_i", "pwin", "fb", "rst_n", "ref"])
OUT_PORTS = (["bus_err"] + [f"rdata{k}" for k in range(15, -1, -1)] + [f"state{k}" for k in range(3, -1, -1)]
             + ["ready", "duty_fail", "cal_fail", "lost", "locked", "chop", "cmp_clk"]
             + [f"trim_q{k}" for k in range(5, -1, -1)] + [f"trim_i{k}" for k in range(5, -1, -1)]
             + ["pump_en", "pre_sel1", "pre_sel0", "pre", "div_sel1", "div_sel0"]
             + [f"icp{k}" for k in range(3, -1, -1)] + ["band2", "band1", "band0", "bias_fast", "en"])
BUS_PORTS = ["rst_n", "bus_en", "bus_we"] + [f"addr{k}" for k in range(3, -1, -1)] + [f"wdata{k}" for k in range(15, -1, -1)]

# logic behaviour the checks rely on
STATE = package_enum("state_t")
STATES = tuple(sorted(STATE, key=STATE.get))
if [STATE[name] for name in STATES] != list(range(len(STATES))):
    raise ValueError(f"the codes of state_t are not 0 to {len(STATES) - 1}: {STATE}")
READY, FAIL, BIAS_STATE, EDGE_STATE = STATE["READY"], STATE["FAIL"], STATE["BIAS"], STATE["EDGE"]
TARGET_COUNT = package_constant("TARGET")
COUNT_CYCLES = package_constant("COUNT_CYCLES")
LOCK_CYCLES = package_constant("LOCK_CYCLES")
CTRL, STATUS, ICP_LO, ICP_HI, TRIM, COUNT = (package_constant(f"ADDR_{name}")
                                             for name in ("CTRL", "STATUS", "ICP_LO", "ICP_HI", "TRIM", "COUNT"))
CTRL_RESET = package_constant("CTRL_RESET")
UNKNOWN_ADDRESS = 0x7
START, RELOCK = 0x0004, 0x0100
LOCKED_BIT, WR_ERR = 0x0010, 0x0800
FIRST_BAND = package_constant("FIRST_BAND")
TAP_MID = package_constant("TAP_MID")
TRIM_START = package_constant("TRIM_START")
TRIM_RANGE = (0, 63)

PERIOD = 1 / loopmodel.REFERENCE_HZ
FIRST_EDGE = 2e-9
# reset is released on a falling clock edge, after five reference cycles
RESET_RELEASE = FIRST_EDGE + 4.5 * PERIOD
CASE_START = RESET_RELEASE + 8 * PERIOD

LOGIC_DELAY = 10e-12
GATE_DELAY = 1e-12
CONTROL_EDGE = 5e-12
BRIDGE_DELAY = loopmodel.BRIDGE_DELAY
LATCH_DELAY = loopmodel.LATCH_DELAY
PUMP_EDGE = loopmodel.PUMP_EDGE
# the ring at rest; en low stops it
REST_HZ = 1e6
OUTPUT_STEP = 1e-9
# the fitted band is quadratic, so far below the window it is held at this fraction of its middle
SHAPE_FLOOR = 0.05
# the oscillator and the pump's edges place their own points, so a longer step bounds only the smooth parts
MAX_STEP = 50e-12
NEVER = 1.0

# lock window edges estimated from the pfd's delay chains (design note "Lock window flag set at 100 ps")
WINDOW = {"tt": 160e-12, "ss": 200e-12, "ff": 130e-12}
# comparator offsets of the dutydet bench (worst of its seeds, in duty) with chop low and high
OFFSETS = {"tt": (0.01344, -0.01469), "ss": (0.01406, -0.01531), "ff": (0.01281, -0.01406)}
DUTY_BUDGET = 0.015
# the large offset case: about thirteen trim steps either way, and unequal
LARGE_OFFSETS = (0.030, -0.026)
# beyond the trim range by this much
TRIM_LIMIT_EXCESS = 0.02

# targets against the bands: a count of the end band 3 % past the target takes the edge count, and the
# target 35 % of the way from band 3 to band 4 in log frequency
EDGE_MARGIN = 0.03
BETWEEN = (3, 0.35)
OUT_OF_RANGE = 0.05
# a target this far inside the reach of band 0 at the low tap, or of band 7 at the high tap, must lock
INSIDE_REACH = 0.02

# disturbance of the relock case
RELOCK_CLAMP = 0.03
RELOCK_CLAMP_TIME = 400e-9

# band changes of the load-bias case: release over by the first, and counted as fp_band counts
BIAS_TIME = 64 * PERIOD
STEP_TIME = package_constant("STEP_FAST") * PERIOD
BAND_CHANGES = (1.0e-6, 1.6e-6, 2.2e-6)
BOOSTED_LIMIT = 0.005
HELD_LIMIT = 0.10
# detector averages, circuits/dutydet.sp
AVERAGE = (18e3, 1e-12, 180e3, 100e-15)


@dataclasses.dataclass
class ClosedLoop:
    """The fitted loop of mode 2 and what the closed loop adds to it, at one corner."""
    fit: loopmodel.LoopFit
    middle_hz: np.ndarray      # ring frequency of each band at the window middle (Hz)
    vbn: np.ndarray            # vbn of each band there (V)
    load_gain: float           # relative ring frequency change per volt of vbl against vbn (1/V)
    taps: np.ndarray           # preset tap voltages (V)
    preset: np.ndarray         # conductances from vctrl and vc1 into each tap, 3 x 2 x 2 (S)
    trim_step: float           # duty per trim code (fraction)
    trim_error: float          # duty at code 32 against the input (fraction)
    window: float              # lock window (s)
    release: float             # bypass delay after bias_fast falls (s)
    boost: float               # vbn with the boost against without (V)
    opening: float             # vbl against vbn as the bypass opens (V)
    bypass_lag: float          # cbl through the bypass (s)
    hold: float                # rbl with cbl (s)

    def shape(self, vctrl):
        """Ring frequency against its value at the window middle, from the fitted mode 2 band."""
        fit = self.fit
        return fit.ring_frequency(vctrl) / fit.ring_frequency(tuning.WINDOW_MID_V)

    def settled_lock(self, band, mode=2):
        """vctrl at which the band runs at the mode's ring frequency once vbl has settled (V)."""
        fit = self.fit
        scale = self.middle_hz[band] / fit.ring_frequency(tuning.WINDOW_MID_V)
        return float(tuning.model_lock_voltage(fit.f0 * scale, fit.kvco * scale, fit.kvco2 * scale, fit.v0,
                                               mode_ring_hz(mode)))

    def vbn_slope(self):
        """vbn against ln(ring frequency) along a band, so that with vbl held the ring moves by the
        fitted bias gain times its static gain, and the static curve holds once vbl has settled."""
        return (1 - self.fit.bias_gain) / self.load_gain

    def table(self):
        rows = [(f"band{band}_mid_ghz", hz / 1e9) for band, hz in enumerate(self.middle_hz)]
        rows += [(f"band{band}_vbn_mv", level * 1e3) for band, level in enumerate(self.vbn)]
        rows += [("load_gain_per_v", self.load_gain), ("vbn_slope_mv", self.vbn_slope() * 1e3)]
        rows += [(f"tap{k}_v", level) for k, level in enumerate(self.taps)]
        rows += [(f"tap{k}_c1_ohm", 1 / matrix[1, 1]) for k, matrix in enumerate(self.preset)]
        rows += [("trim_step_pct", 100 * self.trim_step), ("trim_error_pct", 100 * self.trim_error),
                 ("window_ps", self.window * 1e12), ("release_ns", self.release * 1e9)]
        return rows


@dataclasses.dataclass
class Case:
    """One closed-loop run. Bus accesses are (time, address, data) with data None for a read."""
    name: str
    stop: float
    accesses: list = dataclasses.field(default_factory=list)
    scale: float = 1.0          # band table scale, which moves the target against the bands
    clamp: float = 0.0          # the ring is held this fraction below the target of the mode
    clamp_delay: float = 0.0    # from the first lock to the clamp
    clamp_duration: float = NEVER
    mode: int = 2               # the mode whose target the clamp refers to
    offsets: tuple = None       # comparator offsets (chop low, chop high) in duty, both outputs
    errors: tuple = None        # untrimmed duty error of i and q
    controls: list = None       # (time, {port: value}) in place of the logic, for runs of the model alone


@dataclasses.dataclass
class LogicRun:
    """Edges, logic events and analog waves of one closed-loop run, on the deck's time axis."""
    reference: np.ndarray
    feedback: np.ndarray
    events: dict
    time: np.ndarray
    waves: dict
    cpu_seconds: float

    def level(self, node, moment):
        times, values = self.events[node]
        index = np.searchsorted(times, moment, side="right") - 1
        return int(values[index]) if index >= 0 else 0

    def word(self, prefix, width, moment):
        return sum(self.level(f"{prefix}{k}", moment) << k for k in range(width))

    def rises(self, node):
        times, values = self.events[node]
        return times[1:][(values[1:] == 1) & (values[:-1] != 1)] if times.size > 1 else np.array([])

    def changes(self, node):
        times, values = self.events[node]
        return times[1:][values[1:] != values[:-1]]

    def state(self, moment):
        return self.word("state", 4, moment)

    def wave(self, name, moment):
        return float(np.interp(moment, self.time, self.waves[name]))


# library

def build_logic(folder, rtl=RTL):
    """Shared library of the logic for d_cosim, built by ngspice's vlnggen in folder/logic.

    vlnggen reads bits of a port wider than 32 through an int shift, so every bit from 31 up of the
    55-bit out_vec came out wrong. The build therefore uses a copy of ngspice's shim with 64-bit
    shifts, which vlnggen finds first on its source path because it sits in the working folder.
    vlnggen also names the library after the first .v file it is given, so an empty one sets the name."""
    build = Path(folder) / "logic"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    shim = _shim_source()
    (build / "verilator_shim.cpp").write_text((shim / "verilator_shim.cpp").read_text().replace("(1 << ", "(1ULL << "))
    shutil.copy(shim / "verilator_main.cpp", build / "verilator_main.cpp")
    (build / "ngspice").symlink_to(shim / "ngspice")
    (build / f"{LIBRARY}.v").write_text("// names the library for vlnggen\n")
    sources = sorted(Path(rtl).glob("*.sv"), key=lambda path: (path.name != "fp_pkg.sv", path.name == f"{TOP}.sv", path.name))
    if not any(path.name == f"{TOP}.sv" for path in sources):
        raise spice.SimulationError(f"{TOP}.sv is missing from {rtl}")
    command = ["ngspice", "--", "vlnggen", "-sv", "--top-module", TOP, "-Wno-fatal"]
    command += [str(path.resolve()) for path in sources] + [f"{LIBRARY}.v"]
    with open(build / "build.log", "w") as log:
        subprocess.run(command, cwd=build, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    library = build / f"{LIBRARY}.so"
    if not library.exists():
        raise spice.SimulationError(f"vlnggen built no library (log {build / 'build.log'})")
    return library


def _shim_source():
    found = shutil.which("ngspice")
    folder = Path(found).resolve().parent.parent / "share" / "ngspice" / "scripts" / "src" if found else None
    if folder is None or not (folder / "verilator_shim.cpp").exists() or not (folder / "ngspice" / "cmtypes.h").exists():
        raise spice.SimulationError("ngspice's verilator_shim.cpp was not found beside its scripts")
    return folder


# closed-loop fit

def measure_closed(runner, folder, header, netlist, fit, load_hz_per_v, sense_hz):
    """What the closed loop adds to a mode 2 fit: the band table and vbn of every band from search
    points, the preset taps from an operating point of cp, the trim cell's step from a short run, and
    the load-bias hold with its release. load_hz_per_v is the ring's measured sensitivity to vbl and
    sense_hz the ring frequency it was measured at."""
    middle_hz, vbn = loopmodel.band_table(runner)
    taps, preset = loopmodel.preset_taps(folder, header, netlist, fit.vdd, runner.vref)
    step, error = loopmodel.trim_response(folder, header, netlist, fit.vdd)
    release, boost, opening = loopmodel.load_release()
    if load_hz_per_v >= 0:
        raise spice.SimulationError("the ring does not slow as its load bias rises")
    return ClosedLoop(fit=fit, middle_hz=middle_hz, vbn=vbn, load_gain=load_hz_per_v / sense_hz, taps=taps,
                      preset=preset, trim_step=step, trim_error=error, window=WINDOW[fit.corner],
                      release=release, boost=boost, opening=opening, bypass_lag=loopmodel.bypass_lag(),
                      hold=fit.bias_hold)


def load_sensitivity(runner, folder, header, netlist, fit):
    """The ring's frequency (Hz) and its slope to vbl (Hz/V) at the lock point's own bias."""
    vbp = loopmodel.point_level(runner, fit.band, fit.vlock, "vbpavg")
    vbn = loopmodel.point_level(runner, fit.band, fit.vlock, "vbnavg")
    sense_hz, _, load_hz_per_v = noise.frequency_sensitivity(fit, folder, header, netlist, vbp, vbn)
    return sense_hz, load_hz_per_v


# deck

def _select(values, digits=6):
    """Nested choice over the band bits, band 0 first."""
    def pick(bit, low, high):
        return f"(v(band{bit}_a) > 0.5 ? {high} : {low})"
    text = [f"{value:.{digits}g}" for value in values]
    pairs = [pick(0, text[k], text[k + 1]) for k in range(0, 8, 2)]
    quads = [pick(1, pairs[0], pairs[1]), pick(1, pairs[2], pairs[3])]
    return pick(2, quads[0], quads[1])


def _tap_select(values, style):
    """Choice over pre_sel: tap 0, 1, or 2 for both 2 and 3."""
    low, middle, high = (style.format(value) for value in values)
    return f"(v(pre_sel1_a) > 0.5 ? {high} : (v(pre_sel0_a) > 0.5 ? {middle} : {low}))"


def _bits(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def bus_rows(accesses, stop):
    """Rows of the bus source: reset released at RESET_RELEASE, each access strobed for one cycle
    from a falling clock edge, so the logic takes it on the rising edge inside."""
    idle = [0] * (len(BUS_PORTS) - 1)
    rows = [(0.0, [0] + idle), (RESET_RELEASE, [1] + idle)]
    for moment, address, data in sorted(accesses, key=lambda access: access[0]):
        falling = bus_moment(moment)
        if falling <= rows[-1][0] or falling + PERIOD >= stop:
            raise ValueError(f"bus access at {moment:.3e} s overlaps another or the end of the run")
        write = data is not None
        rows.append((falling, [1, 1, int(write)] + _bits(address, 4) + _bits(data if write else 0, 16)))
        rows.append((falling + PERIOD, [1] + idle))
    return rows


def bus_moment(moment):
    """The falling clock edge at or after moment, from which an access is strobed."""
    return FIRST_EDGE + PERIOD * (math.ceil((moment - FIRST_EDGE) / PERIOD - 0.5) + 0.5)


def write_source(path, rows):
    with open(path, "w") as handle:
        for moment, values in rows:
            handle.write(f"{moment:.12e} " + " ".join(f"{value}s" for value in values) + "\n")


def control_rows(controls):
    """Rows that drive every output of the logic from a schedule of port values."""
    state = {port: 0 for port in OUT_PORTS}
    rows = []
    for moment, values in sorted(controls, key=lambda item: item[0]):
        unknown = set(values) - set(state)
        if unknown:
            raise ValueError(f"no logic output named {sorted(unknown)[0]}")
        state.update(values)
        rows.append((moment, [state[port] for port in OUT_PORTS]))
    return rows


def deck_fields(closed, case, folder, library, max_step=MAX_STEP):
    fit = closed.fit
    rscale, cscale = spice.corner_param("rscale"), spice.corner_param("cscale")
    offsets = case.offsets if case.offsets is not None else OFFSETS.get(fit.corner, OFFSETS["tt"])
    errors = case.errors if case.errors is not None else (closed.trim_error, closed.trim_error)
    scale = closed.fit.ring_frequency(tuning.WINDOW_MID_V)
    offset = f"(v(vlag) - {fit.v0:.6f})"
    shape = f"({fit.f0 / scale:.8f} + {fit.kvco / scale:.8f} * {offset} + {fit.kvco2 / scale:.8f} * {offset} * {offset})"
    ring_ghz = mode_ring_hz(case.mode) / 1e9
    pole_c = 1e-12
    if case.controls is not None:
        source = Path(folder) / f"{case.name}_controls.txt"
        write_source(source, control_rows(case.controls))
        logic = (f"alogic [{' '.join(OUT_PORTS)}] logic\n"
                 f".model logic d_source(input_file=\"{source.name}\")")
    else:
        logic = (f"alogic [{' '.join(IN_PORTS)}]\n+ [{' '.join(OUT_PORTS)}] logic\n"
                 f".model logic d_cosim(simulation=\"{Path(library).resolve()}\" delay={LOGIC_DELAY:.1e})")
    vbl_start = closed.vbn[FIRST_BAND] + closed.vbn_slope() * math.log(max(closed.shape(0.0), SHAPE_FLOOR))
    return dict(
        reference_file=f"{case.name}_reference.txt", bus_file=f"{case.name}_bus.txt", logic=logic,
        control_edge=f"{CONTROL_EDGE:.1e}",
        middle_table=_select(closed.middle_hz * case.scale / 1e9), vbn_table=_select(closed.vbn),
        shape_floor=f"{SHAPE_FLOOR}", shape=shape, vbn_slope=f"{closed.vbn_slope():.6f}", boost=f"{closed.boost:.6e}",
        delay_r=f"{closed.release / (math.log(2) * 1e-12):.6e}", bypass_rate=f"{1 / closed.bypass_lag:.6e}",
        hold_rate=f"{1 / closed.hold:.6e}", opening=f"{closed.opening:.6e}",
        clamp_ghz=f"{(1 - case.clamp) * ring_ghz if case.clamp else 1e3:.6f}", load_gain=f"{closed.load_gain:.6f}",
        fmin=f"{REST_HZ:.1e}", bridge_delay=f"{BRIDGE_DELAY:.1e}",
        divider_delay=f"{fit.divider_delay - BRIDGE_DELAY - 2 * GATE_DELAY:.4e}", gate_delay=f"{GATE_DELAY:.1e}",
        latch_delay=f"{LATCH_DELAY:.1e}", and_delay=f"{fit.reset_width - LATCH_DELAY:.4e}",
        late_delay=f"{closed.window + fit.reset_width:.4e}", window=f"{closed.window:.4e}",
        pump_edge=f"{PUMP_EDGE:.1e}", unit_up=f"{fit.icp_up / (fit.icp_code + 2):.6e}",
        unit_dn=f"{fit.icp_dn / (fit.icp_code + 2):.6e}",
        tap=_tap_select(closed.taps, "{:.6f}"),
        **{f"g_{name}": _tap_select(closed.preset[:, row, column], "{:.6e}")
           for name, (row, column) in (("vv", (0, 0)), ("vc", (0, 1)), ("cv", (1, 0)), ("cc", (1, 1)))},
        c3=f"{fit.c3:.5e}", r2=f"{fit.r2:.5e}", c1=f"{fit.c1:.5e}",
        slow_r=f"{fit.bias_slow / pole_c:.5e}", fast_r=f"{fit.bias_fast / pole_c:.5e}", pole_c=f"{pole_c:.1e}",
        share=f"{fit.bias_share:.5f}", rest=f"{1 - fit.bias_share:.5f}",
        error_i=f"{errors[0]:.6f}", error_q=f"{errors[1]:.6f}", trim_step=f"{closed.trim_step:.6e}",
        average_r1=f"{AVERAGE[0] * rscale:.4e}", average_c1=f"{AVERAGE[1] * cscale:.4e}",
        average_r2=f"{AVERAGE[2] * rscale:.4e}", average_c2=f"{AVERAGE[3] * cscale:.4e}",
        offset0_i=f"{offsets[0]:.6f}", offset1_i=f"{offsets[1]:.6f}",
        offset0_q=f"{offsets[0]:.6f}", offset1_q=f"{offsets[1]:.6f}",
        clamp_delay=f"{max(case.clamp_delay, GATE_DELAY):.6e}",
        clamp_end=f"{max(case.clamp_delay, GATE_DELAY) + case.clamp_duration:.6e}",
        vbl_start=f"{vbl_start:.6f}", phase_start=loopmodel.START_PHASE,
        oscillator=spice.oscillator_library(), output_step=f"{OUTPUT_STEP:.1e}", stop=f"{case.stop:.6e}",
        max_step=f"{max_step:.1e}", edges_file=f"{case.name}_edges.txt", status_file=f"{case.name}_status.txt",
        duty_file=f"{case.name}_duty.txt", read_file=f"{case.name}_read.txt", wave_file=f"{case.name}_wave.txt",
        done=spice.DONE)


def mode_ring_hz(mode):
    return loopmodel.MODES[mode][0]


def simulate(closed, case, folder, library=None, max_step=MAX_STEP):
    """Run one case and read back its edges, logic events and waves."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    # the reference runs past the stop, so the last feedback edge meets its reference edge
    edges = FIRST_EDGE + PERIOD * np.arange(int((case.stop - FIRST_EDGE) / PERIOD) + 2)
    with open(folder / f"{case.name}_reference.txt", "w") as handle:
        handle.write("0 0s\n")
        for edge in edges:
            handle.write(f"{edge:.12e} 1s\n{edge + PERIOD / 2:.12e} 0s\n")
    write_source(folder / f"{case.name}_bus.txt", bus_rows(case.accesses, case.stop))
    deck = Template(DECK.read_text()).substitute(deck_fields(closed, case, folder, library, max_step))

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(folder, case.name, deck)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    events = {}
    for suffix in ("edges", "status", "duty", "read"):
        events.update(read_events(folder / f"{case.name}_{suffix}.txt"))
    time, columns = spice.read_table(folder / f"{case.name}_wave.txt")
    if time[-1] < 0.999 * case.stop:
        raise spice.SimulationError(f"{case.name} ended at {time[-1]:.4e} s, before {case.stop:.4e} s")
    waves = dict(zip(("vctrl", "vc1", "ghz", "vbl", "target", "average_i", "average_q"), columns.T))
    run = LogicRun(reference=_rising(events["ref"]), feedback=_rising(events["fb"]), events=events, time=time,
                   waves=waves, cpu_seconds=cpu)
    inside = edges[edges <= case.stop]
    if run.reference.size != inside.size or np.max(np.abs(run.reference - inside)) > 1e-14:
        raise spice.SimulationError(f"{case.name}: the deck's reference edges differ from the ones written")
    return run


def read_events(path):
    """Every node of an ngspice eprint listing as (times, states) at each change, states 0, 1 or -1
    for unknown."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    if "Time or Step" not in lines:
        raise spice.SimulationError(f"{path} has no event listing")
    start = lines.index("Time or Step") + 1
    names = []
    while start < len(lines) and lines[start]:
        names.append(lines[start])
        start += 1
    if not names:
        raise spice.SimulationError(f"{path} names no node")
    times, rows = [], []
    for line in lines[start:]:
        fields = line.split()
        if len(fields) != len(names) + 1:
            continue
        try:
            moment = float(fields[0])
        except ValueError:
            continue
        times.append(moment)
        rows.append([{"0": 0, "1": 1}.get(field[0], -1) for field in fields[1:]])
    if not times:
        raise spice.SimulationError(f"{path} holds no events")
    times, rows = np.array(times), np.array(rows)
    return {name: (times, rows[:, k]) for k, name in enumerate(names)}


def _rising(node):
    times, values = node
    return times[1:][(values[1:] == 1) & (values[:-1] == 0)]


# measurements

def edge_errors(reference, feedback, start, stop):
    """Feedback minus reference for each reference edge in [start, stop), against the nearest feedback
    edge; NaN where none lies within half a period."""
    edges = reference[(reference >= start) & (reference < stop)]
    if feedback.size == 0:
        return edges, np.full(edges.shape, np.nan)
    index = np.clip(np.searchsorted(feedback, edges), 1, feedback.size - 1)
    nearest = np.where(np.abs(feedback[index] - edges) < np.abs(feedback[index - 1] - edges),
                       feedback[index], feedback[index - 1])
    errors = nearest - edges
    errors[np.abs(errors) >= PERIOD / 2] = np.nan
    return edges, errors


def window_count(run, end):
    """Feedback edges over the COUNT_CYCLES reference cycles up to the last reference edge before end,
    each cycle taken from half a period before its reference edge, so an edge within half a period of
    its reference is counted once."""
    last = run.reference[run.reference <= end]
    if last.size == 0:
        return 0
    start = last[-1] - (COUNT_CYCLES - 0.5) * PERIOD
    return int(np.sum((run.feedback >= start) & (run.feedback < last[-1] + PERIOD / 2)))


def lock_claims(run):
    """Every rise of locked, with the largest edge error over the LOCK_CYCLES cycles before it and the
    feedback count of the window before it."""
    claims = []
    for moment in run.rises("locked"):
        _, errors = edge_errors(run.reference, run.feedback, moment - LOCK_CYCLES * PERIOD, moment)
        worst = float(np.nanmax(np.abs(errors))) if np.all(np.isfinite(errors)) and errors.size else math.inf
        claims.append((moment, worst, window_count(run, moment)))
    return claims


def bad_claims(run, window):
    return [(moment, worst) for moment, worst, _ in lock_claims(run) if not worst < window]


def first_after(times, moment):
    later = times[times > moment]
    return float(later[0]) if later.size else None


def duty_error(closed, case, run, moment):
    """Duty error of i and q (fraction) from the codes the logic holds at moment."""
    errors = case.errors if case.errors is not None else (closed.trim_error, closed.trim_error)
    codes = run.word("trim_i", 6, moment), run.word("trim_q", 6, moment)
    return [error + closed.trim_step * (code - loopmodel.TRIM_MID) for error, code in zip(errors, codes)], codes


def reads(run, strobes):
    """Read data the cycle after each read strobe."""
    return [run.word("rdata", 16, strobe + 1.5 * PERIOD) for strobe in strobes]


def count_of_band(closed, band, vctrl, scale=1.0, mode=2):
    """Feedback count over COUNT_CYCLES that the model's oscillator gives at a held vctrl."""
    divide = loopmodel.MODES[mode][1]
    return closed.middle_hz[band] * scale * closed.shape(vctrl) / (2 * divide) * COUNT_CYCLES * PERIOD


def states_visited(run, start=0.0, stop=math.inf):
    moments = np.unique(np.concatenate([run.changes(f"state{k}") for k in range(4)] + [np.array([start])]))
    return {run.state(moment) for moment in moments if start <= moment < stop}


def loop_close(run, after=0.0):
    """The first time after `after` that the pump is enabled, and the tap the loop closed from."""
    moment = first_after(run.rises("pump_en"), after)
    if moment is None:
        return None, None
    return moment, run.word("pre_sel", 2, moment - PERIOD)


def _fmt(moment):
    return "none" if moment is None else f"{moment * 1e6:.3f} us"


class Check:
    """Collects the failed conditions of a case and the figures it reports."""

    def __init__(self):
        self.failures = []
        self.figures = []

    def require(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition

    def note(self, text):
        self.figures.append(text)

    def result(self, run):
        figures = "; ".join(self.figures + [f"{run.cpu_seconds:.1f} CPU s"])
        if self.failures:
            return False, "; ".join(self.failures) + f" ({figures})"
        return True, figures


def check_claims(check, run, closed):
    claims = lock_claims(run)
    for moment, worst, count in claims:
        check.require(worst < closed.window, f"lock claimed at {_fmt(moment)} with an edge error of "
                                             f"{worst * 1e12:.0f} ps in the {LOCK_CYCLES} cycles before it")
        check.require(count == TARGET_COUNT, f"lock claimed at {_fmt(moment)} after a window of {count} "
                                              "feedback edges")
    return claims


def check_locked_start(check, run, closed, mode, start, stop=None):
    """Ready and locked after start in mode, every lock claim checked, and vctrl in the window at the
    end. Returns the ready time."""
    stop = run.time[-1] if stop is None else stop
    claims = check_claims(check, run, closed)
    ready = first_after(run.rises("ready"), start)
    if not check.require(ready is not None, f"no ready within {_fmt(stop - start)} of the start"):
        return None
    close, tap = loop_close(run, start)
    lock = first_after(np.array([claim[0] for claim in claims]), start)
    check.note(f"ready {_fmt(ready - start)} after the start, lock {_fmt(None if lock is None else lock - start)}")
    if close is not None:
        check.note(f"band {run.word('band', 3, ready)} closed from tap {tap} at {run.wave('vctrl', close):.3f} V")
    check.require(run.level("locked", stop) == 1 and run.level("ready", stop) == 1, "not locked and ready at the end")
    check.require(run.word("div_sel", 2, stop) == mode, f"div_sel {run.word('div_sel', 2, stop)} at the end")
    check.require(run.level("cal_fail", stop) == 0, "cal_fail at the end")
    vctrl = run.wave("vctrl", stop)
    check.require(tuning.WINDOW_V[0] <= vctrl <= tuning.WINDOW_V[1], f"vctrl ends at {vctrl:.3f} V")
    check.note(f"vctrl {vctrl:.3f} V")
    return ready


def check_duty(check, closed, case, run, moment):
    errors, codes = duty_error(closed, case, run, moment)
    check.note(f"trim codes {codes[0]}, {codes[1]}, duty error {100 * errors[0]:+.2f} %, {100 * errors[1]:+.2f} %")
    check.require(run.level("duty_fail", moment) == 0, "duty_fail set")
    for name, error in zip("iq", errors):
        check.require(abs(error) <= DUTY_BUDGET, f"duty of {name} {100 * error:+.2f} % from 50 % after trim")


def mode_write(mode, relock=True):
    return mode | START | (RELOCK if relock else 0)


def scale_for(closed, band, count, vctrl):
    """Band table scale that makes the band count `count` at a held vctrl in mode 2."""
    return count / count_of_band(closed, band, vctrl)


# cases

def case_cold_start(closed, folder, library, mode):
    accesses = [] if mode == 2 else [(CASE_START, CTRL, mode_write(mode))]
    case = Case(f"cold_start_mode{mode}", 7.0e-6, accesses=accesses)
    run = simulate(closed, case, folder, library)
    check = Check()
    start = RESET_RELEASE if mode == 2 else CASE_START
    ready = check_locked_start(check, run, closed, mode, start)
    check.require(not run.rises("lost").size, "lost set")
    if ready is not None and mode == 2:
        check_duty(check, closed, case, run, run.time[-1])
    return check.result(run), run


def case_band_target(closed, folder, library, name, scale, expected, edge, stop=7.5e-6):
    case = Case(name, stop, scale=scale)
    run = simulate(closed, case, folder, library)
    check = Check()
    ready = check_locked_start(check, run, closed, 2, RESET_RELEASE)
    if ready is not None:
        band = run.word("band", 3, ready)
        check.require(band in expected, f"band {band} chosen, expected {' or '.join(map(str, expected))}")
    visited = EDGE_STATE in states_visited(run)
    check.require(visited == edge, "the edge count was " + ("skipped" if edge else "taken"))
    check.note(f"table scaled by {scale:.4f}")
    return check.result(run)


def case_out_of_range(closed, folder, library, name, scale):
    case = Case(name, 5.0e-6, scale=scale)
    run = simulate(closed, case, folder, library)
    check = Check()
    stop = run.time[-1]
    failed = run.rises("cal_fail")
    check.require(failed.size > 0, "cal_fail never set")
    check.require(run.state(stop) == FAIL, f"state {STATES[run.state(stop)]} at the end, not FAIL")
    check.require(EDGE_STATE in states_visited(run), "no edge count")
    check.require(run.rises("locked").size == 0, f"lock claimed at {_fmt(first_after(run.rises('locked'), 0))}")
    check.require(run.level("pre", stop) == 1 and run.level("pump_en", stop) == 0, "the loop is not held open in FAIL")
    check.note(f"band {run.word('band', 3, stop)} at the end")
    if failed.size:
        check.note(f"cal_fail {_fmt(failed[0] - RESET_RELEASE)} after reset release")
    check.note(f"table scaled by {scale:.4f}")
    return check.result(run)


def case_slip(closed, folder, library, fraction):
    name = f"slip_{fraction * 100:.1f}pct".replace(".", "p")
    # relock_en low, so the loop stays closed on the clamped ring and only the detector is tested
    case = Case(name, 4.5e-6, accesses=[(CASE_START, CTRL, mode_write(2, relock=False))], clamp=fraction)
    run = simulate(closed, case, folder, library)
    check = Check()
    stop = run.time[-1]
    claims = check_claims(check, run, closed)
    if not check.require(len(claims) >= 1, "never locked before the clamp"):
        return check.result(run)
    clamp = claims[0][0]
    lost = first_after(run.rises("lost"), clamp)
    check.require(lost is not None, "lost never set while the ring slips")
    check.require(len(claims) == 1, f"lock claimed again at {_fmt(claims[-1][0])} while the ring slips")
    check.require(run.level("locked", stop) == 0 and run.level("lost", stop) == 1, "not lost at the end")
    after = run.time > clamp + 10e-9
    ceiling = (1 - fraction) * mode_ring_hz(2) / 1e9
    check.require(np.max(run.waves["ghz"][after]) <= ceiling * 1.0001, "the ring is not held below the target")
    _, errors = edge_errors(run.reference, run.feedback, clamp, stop)
    outside = np.flatnonzero(~(np.abs(errors) < closed.window))
    check.require(outside.size > 0, "the phase error never left the window")
    if lost is not None:
        check.note(f"lost {_fmt(lost - clamp)} after the clamp")
    if outside.size:
        check.note(f"{100 * outside.size / errors.size:.0f} % of the cycles after the clamp outside the window")
    return check.result(run)


def case_duty_offset(closed, folder, library, offsets):
    case = Case("duty_large_offset", 4.5e-6, offsets=offsets)
    run = simulate(closed, case, folder, library)
    check = Check()
    ready = check_locked_start(check, run, closed, 2, RESET_RELEASE)
    if ready is not None:
        check_duty(check, closed, case, run, run.time[-1])
        decisions = int(np.sum(run.rises("cmp_clk") < ready))
        check.note(f"offsets {100 * offsets[0]:+.1f} % and {100 * offsets[1]:+.1f} %, "
                   f"{decisions} decisions to ready")
    return check.result(run)


def case_trim_limit(closed, folder, library):
    error = (TRIM_RANGE[1] + 1) / 2 * closed.trim_step + TRIM_LIMIT_EXCESS
    case = Case("trim_limit", 4.5e-6, errors=(error, closed.trim_error))
    run = simulate(closed, case, folder, library)
    check = Check()
    stop = run.time[-1]
    check_locked_start(check, run, closed, 2, RESET_RELEASE)
    check.require(run.level("duty_fail", stop) == 1, "duty_fail not set")
    code = run.word("trim_i", 6, stop)
    check.require(code == TRIM_RANGE[0], f"trim_i ends at {code}, not at the limit {TRIM_RANGE[0]}")
    check.note(f"untrimmed duty error of i {100 * error:+.2f} %, trim_i {code}")
    return check.result(run)


def run_mode_write(closed, folder, library, ready):
    moment = ready + 200e-9
    case = Case("mode_write_locked", ready + 5.5e-6, accesses=[(moment, CTRL, mode_write(0))])
    run = simulate(closed, case, folder, library)
    check = Check()
    check.require(BIAS_STATE in states_visited(run, moment, moment + 4 * PERIOD), "no restart after the mode write")
    check_locked_start(check, run, closed, 0, moment)
    return check.result(run)


def run_relock(closed, folder, library, lock, ready):
    delay = ready + 200e-9 - lock
    case = Case("relock", ready + 5.5e-6, clamp=RELOCK_CLAMP, clamp_delay=delay, clamp_duration=RELOCK_CLAMP_TIME)
    run = simulate(closed, case, folder, library)
    check = Check()
    disturbed = lock + delay
    lost = first_after(run.rises("lost"), disturbed)
    check.require(lost is not None, "lost not set by the disturbance")
    check.require(run.level("lost", run.time[-1]) == 1, "lost did not stay set")
    if lost is not None:
        check.note(f"lost {_fmt(lost - disturbed)} after the disturbance")
        check.require(BIAS_STATE in states_visited(run, lost, lost + 4 * PERIOD), "no restart after the loss")
        check_locked_start(check, run, closed, 2, lost)
    return check.result(run)


def run_bad_writes(closed, folder, library, ready):
    first = ready + 200e-9
    accesses = [(first, UNKNOWN_ADDRESS, 0x1234), (first + 4 * PERIOD, CTRL, mode_write(3)),
                (first + 8 * PERIOD, CTRL, None), (first + 12 * PERIOD, STATUS, None)]
    run = simulate(closed, Case("bad_writes_locked", first + 0.6e-6, accesses=accesses), folder,
                   library)
    check = Check()
    stop = run.time[-1]
    errors = run.rises("bus_err")
    for moment, address, _ in accesses[:2]:
        strobe = bus_moment(moment)
        check.require(np.any((errors > strobe) & (errors < strobe + 2.5 * PERIOD)),
                      f"no bus_err after the write to address {address}")
    check.require(states_visited(run, first, stop) == {READY}, "the state left READY")
    check.require(run.changes("locked")[run.changes("locked") > first].size == 0, "locked changed")
    check.require(run.word("div_sel", 2, stop) == 2, "div_sel changed")
    control, status = reads(run, [bus_moment(access[0]) for access in accesses[2:]])
    check.require(control == CTRL_RESET, f"CTRL reads 0x{control:04x}, not 0x{CTRL_RESET:04x}")
    check.require(bool(status & WR_ERR) and (status & 0xF) == READY and bool(status & LOCKED_BIT),
                  f"STATUS reads 0x{status:04x}, expected wr_err, locked and READY")
    check.note(f"CTRL 0x{control:04x}, STATUS 0x{status:04x}")
    return check.result(run)


def band_change_controls(boosted):
    """The logic's outputs for an open loop at the mid tap: band 3 to 7, back to 3 with the boost, then
    to 0, with bias_fast raised for STEP_FAST cycles at the two measured changes only if boosted."""
    fixed = dict(pre=1, div_sel1=1, icp3=1, **_bits_of("pre_sel", TAP_MID, 2), **_bits_of("trim_i", TRIM_START, 6),
                 **_bits_of("trim_q", TRIM_START, 6))
    controls = [(0.0, dict(fixed, **_bits_of("band", 3, 3))), (RESET_RELEASE, dict(en=1, bias_fast=1)),
                (RESET_RELEASE + BIAS_TIME, dict(bias_fast=0))]
    for moment, band, boost in ((BAND_CHANGES[0], 7, boosted), (BAND_CHANGES[1], 3, True),
                                (BAND_CHANGES[2], 0, boosted)):
        controls.append((moment, dict(_bits_of("band", band, 3), bias_fast=int(boost))))
        controls.append((moment + STEP_TIME, dict(bias_fast=0)))
    return controls


def _bits_of(port, value, width):
    return {f"{port}{k}": (value >> k) & 1 for k in range(width)}


def band_change_errors(closed, run):
    """Ring frequency over a count window after each measured band change, against the settled band."""
    results = []
    for moment, band in ((BAND_CHANGES[0], 7), (BAND_CHANGES[2], 0)):
        start = moment + 2 * STEP_TIME
        edges = run.feedback[(run.feedback >= start) & (run.feedback < start + COUNT_CYCLES * PERIOD)]
        if edges.size < 3:
            raise spice.SimulationError(f"{edges.size} feedback edges after the change to band {band}")
        measured = (edges.size - 1) / (edges[-1] - edges[0]) * 2 * loopmodel.MODES[2][1]
        settled = closed.middle_hz[band] * closed.shape(closed.taps[1])
        results.append((band, measured / settled - 1))
    return results


def run_band_change(closed, folder):
    runs, errors = {}, {}
    for boosted in (False, True):
        name = "band_change_" + ("boosted" if boosted else "held")
        case = Case(name, BAND_CHANGES[2] + 0.6e-6, controls=band_change_controls(boosted))
        runs[boosted] = simulate(closed, case, folder)
        errors[boosted] = band_change_errors(closed, runs[boosted])
    check = Check()
    for band, error in errors[True]:
        check.require(abs(error) < BOOSTED_LIMIT, f"band {band} {100 * error:+.2f} % off after a boosted change")
    for band, error in errors[False]:
        check.require(abs(error) > HELD_LIMIT, f"band {band} only {100 * error:+.2f} % off with vbl held, "
                                               "the RV14 error is missing")
    check.note("held: " + ", ".join(f"band {band} {100 * error:+.1f} %" for band, error in errors[False]))
    check.note("with bias_fast: " + ", ".join(f"band {band} {100 * error:+.2f} %" for band, error in errors[True]))
    runs[True].cpu_seconds += runs[False].cpu_seconds
    return check.result(runs[True])


# drivers

CASES = ("cold_start_mode2", "cold_start_mode0", "cold_start_mode1", "target_band0", "target_band7",
         "target_between_bands", "target_above_range", "target_below_range", "target_band0_reach",
         "target_band7_reach", "slip_0p5pct", "slip_1p0pct",
         "duty_large_offset", "trim_limit", "mode_write_locked", "relock", "bad_writes_locked",
         "band_change_bias_fast")
COLD_STOP = 7.0e-6


def corner_inputs(folder):
    """Header and cell netlist of the corner, from signoff or written into folder as spice.prepare does."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SIGNOFF_HEADER" in os.environ:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        header = spice._own_header(folder, spice.corner_name(), spice.CWIRE)
        netlist = spice._own_netlist(folder, CELLS)
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {spice.KIT}/models/osdi/bsimcmg.osdi\n")
    return header, netlist


def fit_closed(folder):
    """The mode 2 fit and the closed loop at the corner, from block runs in folder."""
    header, netlist = corner_inputs(folder)
    merged = spice.merged_netlist(folder, netlist)
    runner = tuning.Runner("logic", folder, header, merged)
    band, vlock, _ = tuning.lock_point(runner, loopmodel.RING_HZ / 1e9)
    fit = loopmodel.measure(runner, folder, header, merged, band, vlock)
    sense_hz, load_hz_per_v = load_sensitivity(runner, folder, header, merged, fit)
    return measure_closed(runner, folder, header, merged, fit, load_hz_per_v, sense_hz)


def run_cases(folder):
    """Every closed-loop case at the corner, as (name, passed, detail)."""
    work = Path(folder) / "closed_loop"
    started = spice.cpu_seconds()
    try:
        closed = fit_closed(work)
        fitted = spice.cpu_seconds()
        library = build_logic(work)
    except (spice.SimulationError, ValueError, OSError) as error:
        return [(name, False, f"the closed loop could not be built: {error}") for name in CASES]
    print(f"closed loop fitted in {fitted - started:.1f} CPU s, logic built in {spice.cpu_seconds() - fitted:.1f} CPU s",
          file=sys.stderr)
    return run_all(closed, work, library)


def run_all(closed, work, library):
    """Every case on a fitted closed loop and a built logic library."""
    results = []

    def attempt(name, function, *args):
        try:
            passed, detail = function(*args)
        except (spice.SimulationError, ValueError) as error:
            passed, detail = False, f"the run failed: {error}"
        results.append((name, bool(passed), detail))

    cold = {}
    for mode in (2, 0, 1):
        try:
            (passed, detail), run = case_cold_start(closed, work, library, mode)
        except (spice.SimulationError, ValueError) as error:
            passed, detail, run = False, f"the run failed: {error}", None
        results.append((f"cold_start_mode{mode}", bool(passed), detail))
        cold[mode] = run

    tap = closed.taps[1]
    ratio = closed.middle_hz[BETWEEN[0] + 1] / closed.middle_hz[BETWEEN[0]]
    attempt("target_band0", case_band_target, closed, work, library, "target_band0",
            scale_for(closed, 0, TARGET_COUNT * (1 + EDGE_MARGIN), tap), (0,), True)
    attempt("target_band7", case_band_target, closed, work, library, "target_band7",
            scale_for(closed, 7, TARGET_COUNT * (1 - EDGE_MARGIN), tap), (7,), True)
    attempt("target_between_bands", case_band_target, closed, work, library, "target_between_bands",
            scale_for(closed, BETWEEN[0], TARGET_COUNT * ratio ** -BETWEEN[1], tap), (BETWEEN[0],), False)
    attempt("target_above_range", case_out_of_range, closed, work, library, "target_above_range",
            scale_for(closed, 7, TARGET_COUNT * (1 - OUT_OF_RANGE), closed.taps[2]))
    attempt("target_below_range", case_out_of_range, closed, work, library, "target_below_range",
            scale_for(closed, 0, TARGET_COUNT * (1 + OUT_OF_RANGE), closed.taps[0]))
    attempt("target_band0_reach", case_band_target, closed, work, library, "target_band0_reach",
            scale_for(closed, 0, TARGET_COUNT * (1 - INSIDE_REACH), closed.taps[0]), (0,), True)
    attempt("target_band7_reach", case_band_target, closed, work, library, "target_band7_reach",
            scale_for(closed, 7, TARGET_COUNT * (1 + INSIDE_REACH), closed.taps[2]), (7,), True)
    attempt("slip_0p5pct", case_slip, closed, work, library, 0.005)
    attempt("slip_1p0pct", case_slip, closed, work, library, 0.01)
    attempt("duty_large_offset", case_duty_offset, closed, work, library, LARGE_OFFSETS)
    attempt("trim_limit", case_trim_limit, closed, work, library)

    # these start from the mode 2 cold start and act once it is ready
    timing = None
    if cold[2] is not None:
        claims = lock_claims(cold[2])
        ready = first_after(cold[2].rises("ready"), RESET_RELEASE)
        if claims and ready is not None:
            timing = claims[0][0], ready
    if timing is None:
        for name in ("mode_write_locked", "relock", "bad_writes_locked"):
            results.append((name, False, "the mode 2 cold start gave no lock and ready time to start from"))
    else:
        lock, ready = timing
        attempt("mode_write_locked", run_mode_write, closed, work, library, ready)
        attempt("relock", run_relock, closed, work, library, lock, ready)
        attempt("bad_writes_locked", run_bad_writes, closed, work, library, ready)
    attempt("band_change_bias_fast", run_band_change, closed, work)
    return results


def cold_start(closed, folder, library, stop=COLD_STOP):
    """The mode 2 cold start from reset release: figures and the run. Times are None where the run
    never got there. vctrl's excursion is its largest distance from the band's settled lock voltage once
    the loop has closed, and the edge error the largest from the first lock to the end."""
    run = simulate(closed, Case("coldstart", stop), folder, library)
    ready = first_after(run.rises("ready"), RESET_RELEASE)
    claims = lock_claims(run)
    close, tap = loop_close(run)
    end = ready if ready is not None else run.time[-1]
    band = run.word("band", 3, end)
    settled = closed.settled_lock(band)
    figures = dict(ready=None if ready is None else ready - RESET_RELEASE,
                   lock=claims[0][0] - RESET_RELEASE if claims else None,
                   close=None if close is None else close - RESET_RELEASE, tap=tap, band=band, settled=settled,
                   bad_claims=len(bad_claims(run, closed.window)), cal_fail=run.level("cal_fail", end),
                   duty_fail=run.level("duty_fail", end), vctrl=run.wave("vctrl", end), excursion=None,
                   high=None, low=None, edge_error=None)
    if close is not None:
        after = np.append(run.waves["vctrl"][run.time > close], run.wave("vctrl", close))
        figures.update(high=float(np.max(after)), low=float(np.min(after)),
                       excursion=float(np.max(np.abs(after - settled))))
    if claims:
        _, errors = edge_errors(run.reference, run.feedback, claims[0][0], run.time[-1])
        figures["edge_error"] = float(np.max(np.abs(errors))) if np.all(np.isfinite(errors)) else math.inf
    return figures, run


def write_cold_start(run, path):
    """Waves and logic outputs of a cold start on the wave grid, for the datasheet plot."""
    names = ["time_s", "vctrl_v", "vc1_v", "ring_ghz", "vbl_v", "state", "band", "bias_fast", "pre", "pre_sel",
             "locked", "ready", "trim_i", "trim_q"]
    with open(path, "w") as handle:
        handle.write(",".join(names) + "\n")
        for index, moment in enumerate(run.time):
            values = [moment, run.waves["vctrl"][index], run.waves["vc1"][index], run.waves["ghz"][index],
                      run.waves["vbl"][index], run.state(moment), run.word("band", 3, moment),
                      run.level("bias_fast", moment), run.level("pre", moment), run.word("pre_sel", 2, moment),
                      run.level("locked", moment), run.level("ready", moment), run.word("trim_i", 6, moment),
                      run.word("trim_q", 6, moment)]
            handle.write(f"{values[0]:.6e}," + ",".join(f"{value:.6f}" if isinstance(value, float) else str(value)
                                                       for value in values[1:]) + "\n")
