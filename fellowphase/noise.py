"""Random jitter budget of the loop, shaped by the fitted loop.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate from simulated sensitivities and device noise. All spectra are
one-sided.
"""
import dataclasses
import math
import re
from pathlib import Path
from string import Template

import numpy as np

from fellowphase import loopmodel
from fellowphase import measure as measurement
from fellowphase import spice

MODEL = spice.ROOT / "model"
BOLTZMANN = 1.380649e-23

# a clean 250 MHz crystal oscillator has a floor near -150 dBc/Hz beyond 1 MHz offset
REFERENCE_DBC_HZ = -150.0

BAND_LOW, BAND_HIGH = 1e6, 100e6
NOISE_POINTS_PER_DECADE = 4

KICKS = 20
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 4e-12
KICK_SPACING_CYCLES = 2
KICK_SETTLE = 1.5e-9
BIAS_POINTS = 12
RING_NODES = ("x1n", "x1p", "x2n", "x2p", "op", "on")
TAIL_NODES = ("t1", "t2", "t3")

SOURCES = ("ring", "bias", "pump", "r2", "reference")

# KLU gives wrong .noise results, so the noise decks ask for the sparse solver whatever the start-up file sets
SOLVER = ".option sparse"


# integration

def integrated_phase(frequency, spectrum, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a one-sided phase spectrum (rad^2/Hz) from low to high, in rad^2.

    Between samples the spectrum is taken as a power law, so white and 1/f^n spectra
    integrate exactly. low and high must lie inside the grid.
    """
    frequency = measurement._increasing("frequency", measurement._series("frequency", frequency, minimum=2))
    spectrum = measurement._series("spectrum", spectrum, minimum=2)
    if spectrum.size != frequency.size:
        raise ValueError(f"{frequency.size} frequencies but {spectrum.size} spectrum values")
    if frequency[0] <= 0 or np.any(spectrum < 0):
        raise ValueError("frequencies must be positive and the spectrum non-negative")
    low, high = measurement._scalar("low", low), measurement._scalar("high", high)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz is not inside the grid {frequency[0]:g} to {frequency[-1]:g} Hz")

    inner = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inner], [high]))
    values = _power_law(frequency, spectrum, points)
    total = 0.0
    for f_a, f_b, s_a, s_b in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s_a <= 0 or s_b <= 0:
            total += 0.5 * (s_a + s_b) * (f_b - f_a)
            continue
        exponent = math.log(s_b / s_a) / math.log(f_b / f_a)
        if abs(exponent + 1) < 1e-9:
            total += s_a * f_a * math.log(f_b / f_a)
        else:
            total += s_a * f_a / (exponent + 1) * ((f_b / f_a) ** (exponent + 1) - 1)
    return total


def _power_law(frequency, spectrum, points):
    """Spectrum at points, interpolated as a power law (linearly where a sample is zero)."""
    index = np.clip(np.searchsorted(frequency, points) - 1, 0, frequency.size - 2)
    f_a, f_b = frequency[index], frequency[index + 1]
    s_a, s_b = spectrum[index], spectrum[index + 1]
    linear = s_a + (s_b - s_a) * (points - f_a) / (f_b - f_a)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.log(s_b / s_a) / np.log(f_b / f_a)
        law = s_a * (points / f_a) ** exponent
    return np.where((s_a > 0) & (s_b > 0), law, linear)


def rms_jitter(frequency, spectrum, carrier, low=BAND_LOW, high=BAND_HIGH):
    """RMS jitter in seconds of a carrier whose one-sided phase spectrum is given."""
    carrier = measurement._scalar("carrier", carrier)
    if carrier <= 0:
        raise ValueError("carrier must be positive")
    return math.sqrt(integrated_phase(frequency, spectrum, low, high)) / (2 * math.pi * carrier)


def ssb_dbc(spectrum):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided phase spectrum."""
    return 10 * np.log10(np.maximum(np.asarray(spectrum, dtype=float), 1e-300) / 2)


# the ring's impulse sensitivity function

def kick_times(ring_hz, count=KICKS):
    """Kick centres that step through the cycle, KICK_SPACING_CYCLES and 1/count of a period apart."""
    period = 1 / ring_hz
    return KICK_SETTLE + period * (KICK_SPACING_CYCLES + 1.0 / count) * np.arange(count)


def kick_source(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    """PWL text of triangular current pulses of the given charge centred on times."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for centre in times:
        points += [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def impulse_sensitivity(plain_crossings, kicked_crossings, times, charge):
    """Cycle position and phase shift per coulomb of each kick.

    Both crossing lists are the rising zero crossings of the differential output from the
    unkicked and kicked runs, which start identically. A kick's phase shift is the change of
    the kicked run's lead over the plain one between the last crossings before this kick
    and before the next, and its position is where it fell in the plain run's cycle. A
    kick that advances the output has a positive shift.
    """
    plain = measurement._edges("plain_crossings", plain_crossings)
    kicked = measurement._edges("kicked_crossings", kicked_crossings)
    times = measurement._edges("times", times)
    charge = measurement._scalar("charge", charge)
    if charge == 0:
        raise ValueError("charge must not be zero")
    count = min(plain.size, kicked.size)
    period = (plain[-1] - plain[0]) / (plain.size - 1)
    if np.max(np.abs(kicked[:count] - plain[:count])) > 0.25 * period:
        raise ValueError("kicked and plain runs drift apart by more than a quarter period")
    plain, kicked = plain[:count], kicked[:count]
    lead = plain - kicked

    def before(time):
        index = np.searchsorted(plain, time) - 1
        if index < 0:
            raise ValueError("a kick comes before the first crossing")
        return index

    limits = list(times[1:]) + [plain[-1] + 1e-15]
    positions, shifts = [], []
    for kick, following in zip(times, limits):
        first, last = before(kick), before(following)
        if last <= first:
            raise ValueError("no crossing between two kicks")
        cycle = plain[first + 1] - plain[first]
        positions.append((kick - plain[first]) / cycle)
        shifts.append(2 * math.pi * (lead[last] - lead[first]) / cycle / charge)
    order = np.argsort(positions)
    return np.array(positions)[order], np.array(shifts)[order]


# spectra of the sources

def white_and_flicker(frequency, spectrum):
    """Least-squares W and F >= 0 of S(f) = W + F / f, each point weighted by its own size."""
    frequency = measurement._series("frequency", frequency, minimum=2)
    spectrum = measurement._series("spectrum", spectrum, minimum=2)
    if np.any(spectrum <= 0) or np.any(frequency <= 0):
        raise ValueError("noise spectra must be positive")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / spectrum[:, None]
    target = np.ones_like(spectrum)
    best = None
    for columns in ((0, 1), (0,), (1,)):
        coefficients, *_ = np.linalg.lstsq(basis[:, columns], target, rcond=None)
        if np.any(coefficients < 0):
            continue
        full = np.zeros(2)
        full[list(columns)] = coefficients
        residual = float(np.sum((basis @ full - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, full)
    if best is None:
        raise ValueError("no non-negative white and flicker fit")
    return float(best[1][0]), float(best[1][1])


def ring_phase_spectrum(frequency, positions, sensitivity, bias_positions, white, flicker, nodes=len(RING_NODES)):
    """Open-loop phase spectrum of the ring (rad^2/Hz of the ring's own phase).

    sensitivity (rad/C) is known at positions in the cycle, and the node's noise current
    S(f) = white + flicker / f (A^2/Hz) at bias_positions. White noise enters through the
    cycle mean of sensitivity^2 times white, flicker through the square of the cycle mean of
    sensitivity times sqrt(flicker). Every node is taken to see the same functions shifted
    in time and to be independent of the others.
    """
    positions = np.asarray(positions, dtype=float)
    grid = (np.arange(256) + 0.5) / 256
    h = np.interp(grid, positions, sensitivity, period=1.0)
    w = np.interp(grid, bias_positions, white, period=1.0)
    f = np.interp(grid, bias_positions, flicker, period=1.0)
    white_term = np.mean(h * h * w)
    flicker_term = np.mean(h * np.sqrt(f)) ** 2
    frequency = np.asarray(frequency, dtype=float)
    return nodes * (white_term + flicker_term / frequency) / (2 * math.pi * frequency) ** 2


def output_spectra(fit, frequency, ring, bias_volts, pump_amps, temperature_c, reference_dbc=REFERENCE_DBC_HZ):
    """Phase spectrum of each source at the I output (rad^2/Hz of I), closed loop.

    ring is the ring's open-loop phase spectrum, bias_volts the bias and V-I noise referred
    to vctrl (V^2/Hz) and pump_amps the pump's noise current into vctrl averaged over the
    reference cycle (A^2/Hz), all on the frequency grid.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    loop = loopmodel.open_loop(fit, frequency)
    error = 1 / (1 + loop)
    kvco = fit.kvco_at(fit.model_vlock)
    forward = loopmodel.bias_transfer(fit, s) * 2 * math.pi * kvco / s / 2
    z1, z3 = 1 / (s * fit.c1), 1 / (s * fit.c3)
    r2_volts = 4 * BOLTZMANN * (temperature_c + 273.15) * fit.r2 * np.abs(z3 / (z3 + fit.r2 + z1)) ** 2
    reference = 2 * 10 ** (reference_dbc / 10) * np.ones_like(np.abs(s))
    transfer = np.abs(loop * error) ** 2
    return {
        "ring": ring / 4 * np.abs(error) ** 2,
        "bias": bias_volts * np.abs(forward * error) ** 2,
        "pump": pump_amps * np.abs(loopmodel.filter_impedance(fit, s) * forward * error) ** 2,
        "r2": r2_volts * np.abs(forward * error) ** 2,
        "reference": reference * fit.divide ** 2 * transfer,
    }


def spur_dbc(fit):
    """Reference spur at the I output from the pump current's first harmonic, narrow-band FM."""
    s = 2j * math.pi * fit.reference_hz
    ripple = fit.pump_ripple * abs(loopmodel.filter_impedance(fit, s)) * abs(loopmodel.bias_transfer(fit, s))
    deviation = 0.5 * fit.kvco_at(fit.model_vlock) * ripple
    index = deviation / fit.reference_hz
    if index <= 0:
        raise ValueError("the pump ripple gives no spur")
    return 20 * math.log10(index / 2), ripple


# simulation

def _frequencies_line():
    return f"dec {NOISE_POINTS_PER_DECADE} {BAND_LOW:g} {BAND_HIGH:g}"


def read_noise(path):
    """Frequencies and noise density (unit/sqrt(Hz)) written by wrdata from a noise plot."""
    frequency, columns = spice.read_table(path)
    if frequency.size < 2 or np.any(columns[:, 0] <= 0):
        raise spice.SimulationError(f"{path} holds no usable noise spectrum")
    return frequency, columns[:, 0]


def probe_subcircuit(netlist_text, nodes=RING_NODES):
    """The ring subcircuit renamed ring_probe with its internal stage nodes as extra ports."""
    match = re.search(r"^\.subckt\s+ring\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError("the netlist holds no ring subcircuit")
    ports = match.group(1).split()
    extra = [node for node in nodes if node not in ports]
    return f".subckt ring_probe {' '.join(ports + extra)}{match.group(2)}.ends\n", ports + extra


@dataclasses.dataclass
class RingNoise:
    positions: np.ndarray
    sensitivity: np.ndarray
    bias_positions: np.ndarray
    white: np.ndarray
    flicker: np.ndarray
    ring_hz: float
    vbp: float
    vbn: float


def ring_noise(fit, folder, header, netlist, max_step="2p"):
    """Impulse sensitivity of the output node from one kicked and one unkicked transient,
    and its noise current at BIAS_POINTS bias points of the cycle."""
    folder = Path(folder)
    vdd = spice.corner_vdd()
    bits = [((fit.band >> k) & 1) * vdd for k in range(3)]
    times = kick_times(fit.ring_hz)
    stop = times[-1] + (KICK_SPACING_CYCLES + 1.5) / fit.ring_hz
    waves = {}
    for name, kicks in (("plain", "0 0"), ("kicked", kick_source(times))):
        deck = Template((MODEL / "isf.cir").read_text()).substitute(
            header=header, netlist=netlist, band0=f"{bits[0]:.4f}", band1=f"{bits[1]:.4f}",
            band2=f"{bits[2]:.4f}", vctrl=f"{fit.vlock:.5f}", kicks=kicks, stop=f"{stop:.5e}", max_step=max_step,
            wave=f"isf_{name}.txt", done=spice.DONE)
        spice.run(folder, f"isf_{name}", deck)
        waves[name] = spice.read_table(folder / f"isf_{name}.txt")

    crossings = {}
    for name, (time, columns) in waves.items():
        keep = time > KICK_SETTLE - 0.5e-9
        crossings[name] = measurement.crossings(time[keep], columns[keep, 0] - columns[keep, 1], 0.0)
    positions, sensitivity = impulse_sensitivity(crossings["plain"], crossings["kicked"], times, KICK_CHARGE)

    # bias points from the plain run's last full cycle
    time, columns = waves["plain"]
    cycle = crossings["plain"][-3:-1]
    ring_hz = 1 / (cycle[1] - cycle[0])
    settled = time > KICK_SETTLE
    vbp, vbn = float(np.mean(columns[settled, 2])), float(np.mean(columns[settled, 3]))
    probe, ports = probe_subcircuit(Path(netlist).read_text())
    (folder / "ring_probe.spice").write_text(probe)
    order = ["op", "on", "vbp", "vbn"] + [node for node in RING_NODES if node not in ("op", "on")] + list(TAIL_NODES)
    bias_positions = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    white, flicker = [], []
    for index, position in enumerate(bias_positions):
        moment = cycle[0] + position * (cycle[1] - cycle[0])
        levels = {node: float(np.interp(moment, time, columns[:, order.index(node)]))
                  for node in RING_NODES + TAIL_NODES}
        frequency, density = _held_node_noise(folder, header, netlist, ports, bits, vdd, vbp, vbn, levels, index)
        w, f = white_and_flicker(frequency, density ** 2)
        white.append(w)
        flicker.append(f)
    return RingNoise(positions, sensitivity, bias_positions, np.array(white), np.array(flicker), ring_hz, vbp, vbn)


def _held_node_noise(folder, header, netlist, ports, bits, vdd, vbp, vbn, levels, index):
    connections = {"vbp": "vbp", "vbn": "vbn", "band0": "band0", "band1": "band1", "band2": "band2",
                   "vrep": "vrep", "vtg": "vtg", "vtd": "vtd", "vdd": "vdd", "vss": "0"}
    connections.update({node: f"{node}_held" for node in RING_NODES})
    holds = []
    for node in RING_NODES:
        holds.append(f"v{node} {node}_held 0 {levels[node]:.6f}")
    name = f"ring_noise_{index}"
    lines = [f"ring node noise at bias point {index}", f".include {header}", f".include {netlist}",
             ".include ring_probe.spice", ".param vtmm=0", "vdd vdd 0 {vdd}",
             f"vvbp vbp 0 dc {vbp:.6f} ac 1", f"vvbn vbn 0 {vbn:.6f}"]
    lines += [f"vband{k} band{k} 0 {level:.4f}" for k, level in enumerate(bits)]
    lines += holds
    # the tails start from their running level, because the operating point with every output held
    # can fail to converge from the default guess at ff
    lines.append(".nodeset " + " ".join(f"v(xring.{node})={levels[node]:.6f}" for node in TAIL_NODES))
    # with the outputs held the replica nodes have almost no DC path, and the operating point at ff
    # needs the shunt conductance to converge
    lines.append(".option rshunt=1e10")
    lines += ["hsense sense 0 vop 1", "cw_vrep vrep 0 {cwire}", "cw_vtg vtg 0 {cwire}", "cw_vtd vtd 0 {cwire}",
              "xring " + " ".join(connections[port] for port in ports) + " ring_probe",
              SOLVER, ".control", f"noise v(sense) vvbp {_frequencies_line()}", "setplot noise1",
              f"wrdata {name}.txt onoise_spectrum", f"echo {spice.DONE}", ".endc", ".end"]
    spice.run(folder, name, "\n".join(lines) + "\n")
    return read_noise(Path(folder) / f"{name}.txt")


def bias_noise(fit, folder, header, netlist):
    """Noise of the bias and V-I converter referred to vctrl (V^2/Hz), from vbp at the lock point.

    The ring sits at its DC balance point here, which leaves the replica and the bias
    loops at their running operating point because the ring core touches them only through
    gates.
    """
    vdd = spice.corner_vdd()
    bits = [((fit.band >> k) & 1) * vdd for k in range(3)]
    lines = ["bias and v-i noise", f".include {header}", f".include {netlist}", ".param vtmm=0",
             "vdd vdd 0 {vdd}", f"vctl vctrl 0 dc {fit.vlock:.5f} ac 1", "ven en 0 {vdd}", "vfast bias_fast 0 0"]
    lines += [f"vband{k} band{k} 0 {level:.4f}" for k, level in enumerate(bits)]
    lines += ["xvi vctrl en bias_fast vrep vtg vtd vbp vbn vref vdd 0 vi",
              "xring vbp vbn band0 band1 band2 op on vrep vtg vtd vdd 0 ring",
              "cw_op op 0 {cwire}", "cw_on on 0 {cwire}", "cw_vrep vrep 0 {cwire}", "cw_vtg vtg 0 {cwire}",
              "cw_vtd vtd 0 {cwire}",
              "cw_vbp vbp 0 {cwire}", "cw_vbn vbn 0 {cwire}", "cw_vref vref 0 {cwire}",
              SOLVER, ".control", f"noise v(vbp) vctl {_frequencies_line()}", "setplot noise1",
              "wrdata bias_noise.txt inoise_spectrum", f"echo {spice.DONE}", ".endc", ".end"]
    spice.run(folder, "bias_noise", "\n".join(lines) + "\n")
    frequency, density = read_noise(Path(folder) / "bias_noise.txt")
    return frequency, density ** 2


def pump_noise(fit, folder, header, netlist):
    """Noise current of the pump into vctrl averaged over the reference cycle (A^2/Hz).

    In lock the UP and DN sources both reach vctrl for one reset pulse a cycle and are
    steered to the idle node otherwise, so each one's noise while on is weighted by the
    reset pulse's share of the period.
    """
    vdd = spice.corner_vdd()
    spectra = []
    for name, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
        lines = [f"pump noise, {name} on", f".include {header}", f".include {netlist}", ".param vtmm=0",
                 "vdd vdd 0 {vdd}", f"vvref vref 0 {fit.vref:.5f}"]
        levels = dict(up=up, upb=1 - up, dn=dn, dnb=1 - dn, pump_en=1, pre=0, pre_sel0=0, pre_sel1=0)
        levels.update({f"icp{k}": (fit.icp_code >> k) & 1 for k in range(4)})
        lines += [f"v{node} {node} 0 {level * vdd:.4f}" for node, level in levels.items()]
        lines += ["xcp up upb dn dnb held icp0 icp1 icp2 icp3 pump_en pre pre_sel0 pre_sel1 vref vdd 0 cp",
                  f"vhold held 0 dc {fit.vlock:.5f} ac 1", "hsense sense 0 vhold 1",
                  SOLVER, ".control", f"noise v(sense) vhold {_frequencies_line()}", "setplot noise1",
                  f"wrdata pump_noise_{name}.txt onoise_spectrum", f"echo {spice.DONE}", ".endc", ".end"]
        spice.run(folder, f"pump_noise_{name}", "\n".join(lines) + "\n")
        frequency, density = read_noise(Path(folder) / f"pump_noise_{name}.txt")
        spectra.append(density ** 2)
    duty = fit.reset_width * fit.reference_hz
    return frequency, duty * (spectra[0] + spectra[1])


def interpolate(frequency, spectrum, grid):
    """A simulated spectrum on the budget grid, as a power law between its points."""
    frequency = np.asarray(frequency, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise ValueError("the budget grid reaches outside the simulated spectrum")
    return _power_law(frequency, np.asarray(spectrum, dtype=float), np.clip(grid, frequency[0], frequency[-1]))
