"""Random jitter budget of the loop, shaped by the fitted loop.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate from simulated sensitivities and device noise. All spectra are
one-sided.
"""
import dataclasses
import math
import re
import sys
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
# the segment gates that the band decoder drives, and the fins of one stage's tail that each one
# and vbp itself drive (circuits/ring.sp)
GATE_NODES = tuple(f"g{k}" for k in range(1, 8))
ALWAYS_ON_FINS = 8 * 72
SEGMENT_FINS = (72, 72, 96, 96, 120, 120, 144)
# the held output nodes' noise is read from 1 MHz to past the tenth harmonic of a 6 GHz ring
NODE_NOISE_LINE = "dec 5 1e6 1e11"
# the frequency sensitivity is read from the ring alone with vbp and vbn a few mV either side
SENSE_STEP_V = 0.004
SENSE_SETTLE = 1.5e-9
SENSE_PERIODS = 24

# ring: the output nodes' own device noise through the impulse sensitivity; bias: vbp, vbn and the
# segment gates, a common-mode modulation of all three stages through the ring's frequency sensitivity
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

def _density_at(node_frequency, node_density, frequency):
    """Node noise (A^2/Hz) at every bias point and each given frequency, as a power law between
    the simulated frequencies: an array of bias points by frequencies."""
    node_frequency = measurement._increasing("node_frequency", measurement._series("node_frequency", node_frequency,
                                                                                  minimum=2))
    node_density = np.asarray(node_density, dtype=float)
    if node_density.ndim != 2 or node_density.shape[1] != node_frequency.size:
        raise ValueError("node_density must hold one spectrum on node_frequency per bias point")
    if np.any(~np.isfinite(node_density)) or np.any(node_density < 0):
        raise ValueError("node noise must be finite and non-negative")
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.min() < node_frequency[0] * (1 - 1e-9) or frequency.max() > node_frequency[-1] * (1 + 1e-9):
        raise ValueError(f"node noise is simulated from {node_frequency[0]:g} to {node_frequency[-1]:g} Hz, "
                         f"not over {frequency.min():g} to {frequency.max():g} Hz")
    points = np.clip(frequency, node_frequency[0], node_frequency[-1])
    return np.array([_power_law(node_frequency, row, points) for row in node_density])


def node_terms(frequency, positions, sensitivity, bias_positions, node_frequency, node_density, ring_hz):
    """Phase-rate density of one output node, split into its baseband and harmonic parts.

    A node's noise current i(t) moves the ring's phase at the rate h(x) i(t), where h is the
    impulse sensitivity (rad/C) at the cycle position x. With h(x) sqrt(S(x, f)) written as a
    Fourier series of coefficients c_n, the one-sided density of the phase rate at an offset
    df far below the ring frequency f0 is |c_0(df)|^2 + 2 sum over n >= 1 of |c_n(n f0)|^2,
    each harmonic's noise taken at that harmonic. The sensitivity's samples set how many
    harmonics are resolved (half their number). Returns the baseband term at each frequency
    and the harmonic terms in rad^2/s^2/Hz.
    """
    positions = measurement._series("positions", positions, minimum=4)
    sensitivity = measurement._series("sensitivity", sensitivity, minimum=4)
    bias_positions = measurement._series("bias_positions", bias_positions, minimum=1)
    if positions.size != sensitivity.size:
        raise ValueError("positions and sensitivity differ in length")
    ring_hz = measurement._scalar("ring_hz", ring_hz)
    if ring_hz <= 0:
        raise ValueError("ring_hz must be positive")
    samples = positions.size
    grid = (np.arange(samples) + 0.5) / samples
    h = np.interp(grid, positions, sensitivity, period=1.0)
    harmonics = np.arange(1, samples // 2 + 1)

    def weight(density):
        # square root of the density at every bias point, carried round the cycle to the grid
        return np.interp(grid, bias_positions, np.sqrt(density), period=1.0)

    base = _density_at(node_frequency, node_density, frequency)
    baseband = np.array([np.mean(h * weight(base[:, k])) ** 2 for k in range(base.shape[1])])
    upper = _density_at(node_frequency, node_density, harmonics * ring_hz)
    terms = []
    for index, n in enumerate(harmonics):
        coefficient = np.mean(h * weight(upper[:, index]) * np.exp(-2j * math.pi * n * grid))
        # for an even sample count the last harmonic is its own mirror and counts once
        terms.append((1 if 2 * n == samples else 2) * abs(coefficient) ** 2)
    return baseband, np.array(terms)


def node_phase_spectrum(frequency, positions, sensitivity, bias_positions, node_frequency, node_density, ring_hz,
                        nodes=len(RING_NODES)):
    """Open-loop phase spectrum of the ring (rad^2/Hz of its own phase) from its output nodes'
    device noise, every node taken to see the same sensitivity and noise shifted in time and
    to be independent of the others."""
    baseband, terms = node_terms(frequency, positions, sensitivity, bias_positions, node_frequency, node_density,
                                 ring_hz)
    frequency = np.asarray(frequency, dtype=float)
    return nodes * (baseband + np.sum(terms)) / (2 * math.pi * frequency) ** 2


def frequency_phase_spectrum(frequency, frequency_noise):
    """Phase spectrum (rad^2/Hz) of an oscillator whose frequency carries the given noise (Hz^2/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise ValueError("offsets must be positive")
    return np.asarray(frequency_noise, dtype=float) / frequency ** 2


def gate_weights(band, vbp_hz_per_v):
    """Frequency sensitivity (Hz/V) of vbp's own tail legs and of each segment gate.

    The ring's measured sensitivity to vbp moves every tail leg that is on, and the tail
    devices share their type, length, source and drain, so it splits by fins. A segment
    whose gate the decoder holds at vdd is off and carries none.
    """
    if not 0 <= band <= len(SEGMENT_FINS):
        raise ValueError(f"band {band} is outside 0 to {len(SEGMENT_FINS)}")
    on = [fins if k < band else 0 for k, fins in enumerate(SEGMENT_FINS)]
    total = ALWAYS_ON_FINS + sum(on)
    return vbp_hz_per_v * ALWAYS_ON_FINS / total, [vbp_hz_per_v * fins / total for fins in on]


def frequency_weights(band, vbp_hz_per_v, load_hz_per_v):
    """Weights in GHz/V of vbp, the load bias vbl and each segment gate in the ring's frequency,
    for weighted_sum. GHz keep the behavioural output's operating point near a volt."""
    always, segments = gate_weights(band, vbp_hz_per_v)
    weights = {"vbp": always / 1e9, "vbl": load_hz_per_v / 1e9}
    weights.update({gate: weight / 1e9 for gate, weight in zip(GATE_NODES, segments)})
    return weights


def tail_fins(netlist_text):
    """Fins of stage 1's tail on vbp and on each segment gate, read from the ring subcircuit."""
    match = re.search(r"^\.subckt\s+ring\s.*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError("the netlist holds no ring subcircuit")
    fins = dict.fromkeys(("vbp",) + GATE_NODES, 0)
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower().startswith("n") and words[1] == "t1" and words[2] in fins:
            found = re.search(r"\bnfin=(\d+)", line)
            if not found:
                raise spice.SimulationError(f"tail device without a fin count: {line.strip()}")
            fins[words[2]] += int(found.group(1))
    return fins["vbp"], tuple(fins[gate] for gate in GATE_NODES)


def output_spectra(fit, frequency, ring, bias_hz, pump_amps, temperature_c, reference_dbc=REFERENCE_DBC_HZ):
    """Phase spectrum of each source at the I output (rad^2/Hz of I), closed loop.

    ring is the ring's open-loop phase spectrum from its output nodes, bias_hz the ring's
    frequency noise (Hz^2/Hz) from vbp, vbn and the segment gates, and pump_amps the pump's
    noise current into vctrl averaged over the reference cycle (A^2/Hz), all on the frequency
    grid. The ring's phase reaches I halved, so its spectra are quartered.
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
        "bias": frequency_phase_spectrum(frequency, bias_hz) / 4 * np.abs(error) ** 2,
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
    """The ring subcircuit renamed ring_probe with the given internal nodes as extra ports."""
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
    node_frequency: np.ndarray
    node_density: np.ndarray
    ring_hz: float
    vbp: float
    vbn: float


def ring_noise(fit, folder, header, netlist, max_step="2p"):
    """Impulse sensitivity of the output node from one kicked and one unkicked transient,
    and its own devices' noise current at BIAS_POINTS bias points of the cycle."""
    folder = Path(folder)
    vdd = spice.corner_vdd()
    bits = loopmodel._bits(fit.band, spice.corner_vdd(), 3)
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
    probe, ports = probe_subcircuit(Path(netlist).read_text(), RING_NODES + GATE_NODES)
    (folder / "ring_probe.spice").write_text(probe)
    order = ["op", "on", "vbp", "vbn"] + [node for node in RING_NODES if node not in ("op", "on")] + list(TAIL_NODES)
    bias_positions = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    gates = {gate: (vbp if k < fit.band else vdd) for k, gate in enumerate(GATE_NODES)}
    density = []
    for index, position in enumerate(bias_positions):
        moment = cycle[0] + position * (cycle[1] - cycle[0])
        levels = {node: float(np.interp(moment, time, columns[:, order.index(node)]))
                  for node in RING_NODES + TAIL_NODES}
        frequency, values = _held_node_noise(folder, header, netlist, ports, bits, vdd, vbp, vbn, gates, levels,
                                             index)
        density.append(values ** 2)
    return RingNoise(positions, sensitivity, bias_positions, frequency, np.array(density), ring_hz, vbp, vbn)


def _held_node_noise(folder, header, netlist, ports, bits, vdd, vbp, vbn, gates, levels, index):
    """Noise current into op with every output node, vbp, vbn and the segment gates held, so
    that only the stages' own devices are heard; the common-mode sources are taken apart."""
    connections = {"vbp": "vbp", "vbn": "vbn", "vbl": "vbn", "band0": "band0", "band1": "band1", "band2": "band2",
                   "vrep": "vrep", "vtg": "vtg", "vtd": "vtd", "vdd": "vdd", "vss": "0"}
    connections.update({node: f"{node}_held" for node in RING_NODES + GATE_NODES})
    holds = [f"v{node} {node}_held 0 {levels[node]:.6f}" for node in RING_NODES]
    holds += [f"v{gate} {gate}_held 0 {level:.6f}" for gate, level in gates.items()]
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
              SOLVER, ".control", f"noise v(sense) vvbp {NODE_NOISE_LINE}", "setplot noise1",
              f"wrdata {name}.txt onoise_spectrum", f"echo {spice.DONE}", ".endc", ".end"]
    spice.run(folder, name, "\n".join(lines) + "\n")
    return read_noise(Path(folder) / f"{name}.txt")


def frequency_sensitivity(fit, folder, header, netlist, vbp, vbn, step=SENSE_STEP_V, max_step="2p"):
    """Ring frequency (Hz) at vbp and vbn, and its slopes (Hz/V) to each, from the ring alone
    with both held by sources, by central differences. The segment gates follow vbp through
    the decoder, so the vbp slope is that of every tail leg that is on."""
    bits = loopmodel._bits(fit.band, spice.corner_vdd(), 3)
    stop = SENSE_SETTLE + (SENSE_PERIODS + 2) / fit.ring_hz
    runs = {"base": (vbp, vbn), "vbp_up": (vbp + step, vbn), "vbp_down": (vbp - step, vbn),
            "vbn_up": (vbp, vbn + step), "vbn_down": (vbp, vbn - step)}
    ring_hz = {}
    for name, (p_level, n_level) in runs.items():
        deck = Template((MODEL / "sense.cir").read_text()).substitute(
            header=header, netlist=netlist, band0=f"{bits[0]:.4f}", band1=f"{bits[1]:.4f}",
            band2=f"{bits[2]:.4f}", vbp=f"{p_level:.6f}", vbn=f"{n_level:.6f}", stop=f"{stop:.5e}",
            max_step=max_step, wave=f"sense_{name}.txt", done=spice.DONE)
        spice.run(folder, f"sense_{name}", deck)
        time, columns = spice.read_table(Path(folder) / f"sense_{name}.txt")
        keep = time > SENSE_SETTLE
        edges = measurement.crossings(time[keep], columns[keep, 0] - columns[keep, 1], 0.0)
        if edges.size < SENSE_PERIODS // 2:
            raise spice.SimulationError(f"the ring alone ran only {edges.size} periods in sense_{name}")
        ring_hz[name] = (edges.size - 1) / (edges[-1] - edges[0])
    return (ring_hz["base"], (ring_hz["vbp_up"] - ring_hz["vbp_down"]) / (2 * step),
            (ring_hz["vbn_up"] - ring_hz["vbn_down"]) / (2 * step))


def weighted_sum(output, weights):
    """A behavioural source whose voltage at output is the weighted sum of node voltages; in
    .noise it adds the nodes' noise with its phase, so a source common to two nodes adds coherently."""
    terms = [f"({weight:.6e})*v({node})" for node, weight in weights.items() if weight]
    if not terms:
        raise ValueError("a weighted sum needs at least one non-zero weight")
    return f"b{output} {output} 0 v=" + " + ".join(terms)


def read_contributions(path):
    """Frequencies, total density and each device's density (V/sqrt(Hz)) from an ascii raw file
    of a noise1 plot written with one summary per point."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path} is not an ascii noise raw file") from error
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise spice.SimulationError(f"{path} holds {len(numbers)} numbers, not {points * (count + 1)}")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    data = dict(zip(names, table.T))
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise spice.SimulationError(f"{path} lacks the frequency or the output noise")
    devices = {name[len("onoise_"):]: column for name, column in data.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"
               and not name.endswith(("_thermal", "_1overf", "_id", "_fn", "_rd", "_rs", "_rg"))}
    return data["frequency"], data["onoise_spectrum"], devices


def bias_noise(fit, folder, header, netlist, vbp_hz_per_v, vbn_hz_per_v):
    """The ring's frequency noise (Hz^2/Hz) from vbp, vbn and the segment gates, and each
    device's share of it.

    vi and the ring run at the DC balance point with vctrl held by a source, which leaves
    the replica and both bias loops at their running operating point because the ring core
    touches them only through gates. A behavioural output sums vbp, vbn and each segment
    gate weighted by its frequency sensitivity, so one .noise run adds every device's noise
    coherently over the three stages and through both loops.
    """
    bits = loopmodel._bits(fit.band, spice.corner_vdd(), 3)
    text = Path(netlist).read_text()
    fins = tail_fins(text)
    if fins != (ALWAYS_ON_FINS, SEGMENT_FINS):
        raise spice.SimulationError(f"the ring's tail fins {fins} are not the ({ALWAYS_ON_FINS}, {SEGMENT_FINS}) "
                                    "that gate_weights splits by")
    probe, ports = probe_subcircuit(text, GATE_NODES)
    (Path(folder) / "ring_gates.spice").write_text(probe.replace("ring_probe", "ring_gates", 1))
    connections = {"vbp": "vbp", "vbn": "vbn", "vbl": "vbl", "band0": "band0", "band1": "band1", "band2": "band2",
                   "op": "op", "on": "on", "vrep": "vrep", "vtg": "vtg", "vtd": "vtd", "vdd": "vdd", "vss": "0"}
    connections.update({gate: gate for gate in GATE_NODES})
    weights = frequency_weights(fit.band, vbp_hz_per_v, vbn_hz_per_v)
    lines = ["ring frequency noise from vbp, vbn and the segment gates", f".include {header}",
             f".include {netlist}", ".include ring_gates.spice", ".param vtmm=0",
             "vdd vdd 0 {vdd}", f"vctl vctrl 0 dc {fit.vlock:.5f} ac 1", "ven en 0 {vdd}", "vfast bias_fast 0 0"]
    lines += [f"vband{k} band{k} 0 {level:.4f}" for k, level in enumerate(bits)]
    lines += ["xvi vctrl en bias_fast vrep vtg vtd vbp vbn vbl vref vdd 0 vi",
              "xring " + " ".join(connections[port] for port in ports) + " ring_gates",
              weighted_sum("fm", weights),
              "cw_op op 0 {cwire}", "cw_on on 0 {cwire}", "cw_vrep vrep 0 {cwire}", "cw_vtg vtg 0 {cwire}",
              "cw_vtd vtd 0 {cwire}",
              "cw_vbp vbp 0 {cwire}", "cw_vbn vbn 0 {cwire}", "cw_vbl vbl 0 {cwire}", "cw_vref vref 0 {cwire}",
              SOLVER, ".control", f"noise v(fm) vctl {_frequencies_line()} 1", "setplot noise1",
              "set filetype=ascii", "write bias_noise.raw", f"echo {spice.DONE}", ".endc", ".end"]
    deck = "\n".join(lines) + "\n"
    try:
        spice.run(folder, "bias_noise", deck)
    except spice.SimulationError:
        # At ss and -40 C the balance point of the ring and both bias loops defeats gmin and source
        # stepping. A 100 GOhm shunt on every node finds it and moves the density by under 0.1 %
        # where both converge, so it is tried only after a failed operating point.
        if "operating point could not" not in (Path(folder) / "bias_noise.log").read_text(errors="replace"):
            raise
        print("bias_noise: operating point retried with rshunt = 1e11", file=sys.stderr)
        spice.run(folder, "bias_noise", deck.replace(f"{SOLVER}\n", f"{SOLVER}\n.option rshunt=1e11\n", 1))
    frequency, density, devices = read_contributions(Path(folder) / "bias_noise.raw")
    if frequency.size < 2 or np.any(density <= 0):
        raise spice.SimulationError("bias_noise.raw holds no usable noise spectrum")
    return frequency, (1e9 * density) ** 2, {name: (1e9 * column) ** 2 for name, column in devices.items()}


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
        lines += ["xcp up upb dn dnb held held icp0 icp1 icp2 icp3 pump_en pre pre_sel0 pre_sel1 vref vdd 0 cp",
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
