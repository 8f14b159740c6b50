"""Seeded transient of vi, ring and converter against the ring's phase noise estimate."""
import math
import sys
import types
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import loopmodel, measure, noise, spice, tuning  # noqa: E402

# the tuning runner's own deck drives the dividers, so they are in the netlist too
CELLS = tuning.CELLS
DECK = Path(__file__).with_name("noise_check.cir")
PROBE_PORTS = ["vbp", "vbn", "vbl", "band0", "band1", "band2", "op", "on", "vrep", "vtg", "vtd", "vdd", "vss",
               "x1n", "x1p", "x2n", "x2p", "g1", "g2", "g3", "g4", "g5", "g6", "g7"]

# seeded sources, linear between samples like trnoise
SEED = 1
STAGE_NODES = ("x1n", "x1p", "x2n", "x2p", "op", "on")
# vbl, the held load bias, carries the load half of the common-mode noise
BIAS_NODES = ("vbp", "vbl")
NODE_STEP = 4e-12
BIAS_STEP = 500e-12
# the bias sources together match the estimate's own bias noise at SIZING_HZ, and that part is
# 12 dB above the stage outputs' own noise at tt, so the stage sources are raised 10 dB to lead
# above 500 MHz, where the bias sources' sinc^4 falls off
NODE_SCALE = 10.0
BIAS_RATIO = 0.5
SIZING_HZ = 10e6

# run length in ring periods
SETTLE = 10e-9
PERIODS = 4000
FLOOR_PERIODS = 1600
MAX_STEP = "2p"

# spectra
SEGMENT = 1024
IMAGES = 3
BANDS = ((10e6, 20e6), (20e6, 50e6), (50e6, 100e6), (100e6, 200e6), (200e6, 500e6), (500e6, 1e9))
AGREEMENT_DB = 3.0
FLOOR_MARGIN_DB = 10.0
RESPONSE_LINE = "dec 20 1e6 3e10"
NODE_GRID = np.geomspace(1e5, 2e11, 1201)


def lock(folder, header, netlist):
    runner = tuning.Runner("noise_check", folder, header, netlist)
    band, vlock, _ = tuning.lock_point(runner, loopmodel.RING_HZ / 1e9)
    _, _, ghz, _, _ = min((p for p in runner.points if p[0] == band), key=lambda p: abs(p[1] - vlock))
    return types.SimpleNamespace(band=band, vlock=vlock, ring_hz=ghz * 1e9)


def deck(fit, header, netlist, probe, sources, deviation, start, analysis, wave, vectors):
    vdd = spice.corner_vdd()
    bits = {f"band{k}": f"{((fit.band >> k) & 1) * vdd:.4f}" for k in range(3)}
    return Template(DECK.read_text()).substitute(
        header=header, netlist=netlist, probe=probe, vctrl=f"{fit.vlock:.5f}", sources=sources,
        deviation=deviation, start=start, analysis=analysis, wave=wave, vectors=vectors, done=spice.DONE, **bits)


def response(fit, folder, header, netlist, probe, deviation, node):
    """Ring frequency per ampere into node (|H|^2 in Hz^2/A^2) at the DC balance point."""
    name = f"response_{node}"
    text = deck(fit, header, netlist, probe, f"iac 0 {node} dc 0 ac 1", deviation, "", f"ac {RESPONSE_LINE}",
                f"{name}.txt", "mag(v(fm))")
    spice.run(folder, name, text)
    frequency, columns = spice.read_table(folder / f"{name}.txt")
    if frequency.size < 2 or np.any(columns[:, 0] <= 0):
        raise spice.SimulationError(f"{name}.txt holds no usable response")
    return frequency, (1e9 * columns[:, 0]) ** 2


def write_sources(path, stop, amplitudes, seed=SEED):
    """Seeded current samples on the node step, one column per node in STAGE_NODES + BIAS_NODES.

    Every column starts from zero and holds independent Gaussian samples of the given rms,
    NODE_STEP apart for the stage nodes and BIAS_STEP apart for the bias nodes. The bias
    samples are laid onto the node step by straight lines, which keeps them exact. Each node
    has its own stream, so its samples do not depend on the record length.
    """
    ratio = round(BIAS_STEP / NODE_STEP)
    count = math.ceil(stop / BIAS_STEP + 2) * ratio + 1
    time = NODE_STEP * np.arange(count)
    knots = time[::ratio]
    columns = []
    for index, node in enumerate(STAGE_NODES + BIAS_NODES):
        rng = np.random.default_rng([seed, index])
        grid = knots if node in BIAS_NODES else time
        samples = amplitudes[node] * rng.standard_normal(grid.size)
        samples[0] = 0.0
        columns.append(np.interp(time, grid, samples))
    np.savetxt(path, np.column_stack([time] + columns), fmt="%.6e")


def transient(fit, folder, header, netlist, probe, deviation, name, amplitudes, periods):
    """Rising crossings of op - on over periods ring periods after SETTLE."""
    # 2 % spare, because this deck runs a little off the tuning point's frequency
    stop = SETTLE + 1.02 * (periods + 1) / fit.ring_hz
    write_sources(folder / f"{name}_sources.txt", stop, amplitudes)
    nodes = STAGE_NODES + BIAS_NODES
    zeros, ones = " ".join("0" for _ in nodes), " ".join("1" for _ in nodes)
    # trnoise draws from a generator that ngspice seeds from its process id, so the samples
    # come from a seeded file through filesource, which interpolates linearly as trnoise does
    sources = (f"aseeded %i([{' '.join(nodes)}]) seeded\n"
               f".model seeded filesource (file=\"{name}_sources.txt\" amploffset=[{zeros}] amplscale=[{ones}] "
               "timeoffset=0 timescale=1 timerelative=false amplstep=false)")
    text = deck(fit, header, netlist, probe, sources, deviation, ".ic v(op)=0.2",
                f"tran 1p {stop:.6e} 0 {MAX_STEP}", f"{name}.txt", "v(op) v(on)")
    spice.run(folder, name, text)
    time, columns = spice.read_table(folder / f"{name}.txt")
    keep = time > SETTLE
    edges = measure.crossings(time[keep], columns[keep, 0] - columns[keep, 1], 0.0)
    if edges.size < periods + 1:
        raise spice.SimulationError(f"{name} ran {edges.size - 1} ring periods after the settle, not {periods}")
    return edges[:periods + 1]


def sinc4(frequency, step):
    return np.sinc(np.asarray(frequency, dtype=float) * step) ** 4


def aliased(spectrum, frequency, rate):
    """A phase spectrum read once a period: its images at f + m * rate for |m| <= IMAGES added."""
    total = np.zeros_like(frequency)
    for m in range(-IMAGES, IMAGES + 1):
        image = np.abs(frequency + m * rate)
        order = np.argsort(image)
        total[order] += spectrum(image[order])
    return total


def main():
    started = spice.cpu_seconds()
    folder, header, netlist = spice.prepare("noise_check", CELLS)
    merged = spice.merged_netlist(folder, netlist)

    # lock point and the estimate's own inputs
    fit = lock(folder, header, merged)
    print(f"cpu after tuning {spice.cpu_seconds() - started:.1f} s", file=sys.stderr)
    ring = noise.ring_noise(fit, folder, header, merged)
    sense_hz, vbp_hz_per_v, vbn_hz_per_v = noise.frequency_sensitivity(fit, folder, header, merged, ring.vbp,
                                                                       ring.vbn)
    bias_frequency, bias_hz, _ = noise.bias_noise(fit, folder, header, merged, vbp_hz_per_v, vbn_hz_per_v)
    print(f"cpu after the estimate {spice.cpu_seconds() - started:.1f} s", file=sys.stderr)

    # ring with its stage outputs and segment gates as ports
    probe_text, ports = noise.probe_subcircuit(merged.read_text(), noise.RING_NODES + noise.GATE_NODES)
    if ports != PROBE_PORTS:
        raise spice.SimulationError(f"the ring's ports are {' '.join(ports)}, the deck expects {' '.join(PROBE_PORTS)}")
    probe = folder / "noise_check_ring.spice"
    probe.write_text(probe_text)
    deviation = noise.weighted_sum("fm", noise.frequency_weights(fit.band, vbp_hz_per_v, vbn_hz_per_v))

    # injected densities, one-sided A^2/Hz at low frequency
    node_density = float(np.mean([noise.interpolate(ring.node_frequency, row, np.array([ring.ring_hz]))[0]
                                  for row in ring.node_density]))
    injected = {node: NODE_SCALE * node_density for node in STAGE_NODES}
    responses = {node: response(fit, folder, header, merged, probe, deviation, node) for node in BIAS_NODES}
    bias_at_sizing = noise.interpolate(bias_frequency, bias_hz, np.array([SIZING_HZ]))[0]
    for node, (frequency, gain) in responses.items():
        at_sizing = noise.interpolate(frequency, gain, np.array([SIZING_HZ]))[0]
        injected[node] = BIAS_RATIO * bias_at_sizing / (at_sizing * sinc4(SIZING_HZ, BIAS_STEP))
    steps = {node: NODE_STEP for node in STAGE_NODES} | {node: BIAS_STEP for node in BIAS_NODES}
    amplitudes = {node: math.sqrt(injected[node] / (2 * steps[node])) for node in injected}

    # prediction for the injected sources alone
    shaped = np.tile(NODE_SCALE * node_density * sinc4(NODE_GRID, NODE_STEP), (ring.bias_positions.size, 1))

    def stage_part(frequency):
        return noise.node_phase_spectrum(frequency, ring.positions, ring.sensitivity, ring.bias_positions,
                                         NODE_GRID, shaped, ring.ring_hz)

    def bias_part(frequency):
        total = 0.0
        for node, (grid, gain) in responses.items():
            total = total + noise.interpolate(grid, gain, frequency) * injected[node] * sinc4(frequency, BIAS_STEP)
        return noise.frequency_phase_spectrum(frequency, total)

    # seeded run and the numerical floor
    edges = transient(fit, folder, header, merged, probe, deviation, "noise_check", amplitudes, PERIODS)
    print(f"cpu after the seeded run {spice.cpu_seconds() - started:.1f} s", file=sys.stderr)
    silent = {node: 0.0 for node in amplitudes}
    floor_edges = transient(fit, folder, header, merged, probe, deviation, "noise_floor", silent, FLOOR_PERIODS)
    frequency, measured, rate = measure.phase_spectrum(edges, SEGMENT)
    floor_frequency, floor, _ = measure.phase_spectrum(floor_edges, SEGMENT)
    stage = aliased(stage_part, frequency, rate)
    bias = aliased(bias_part, frequency, rate)
    predicted = stage + bias
    cpu = spice.cpu_seconds() - started

    print(f"band = {fit.band}")
    print(f"vlock_v = {fit.vlock:.5f}")
    print(f"tuning_ring_ghz = {fit.ring_hz / 1e9:.4f}")
    print(f"isf_ring_ghz = {ring.ring_hz / 1e9:.4f}")
    print(f"sense_ring_ghz = {sense_hz / 1e9:.4f}")
    print(f"seeded_ring_ghz = {rate / 1e9:.4f}")
    print(f"kvbp_ghz_per_v = {vbp_hz_per_v / 1e9:.3f}")
    print(f"kvbn_ghz_per_v = {vbn_hz_per_v / 1e9:.3f}")
    print(f"node_density_a2_per_hz = {node_density:.4e}")
    print(f"node_scale = {NODE_SCALE:g}")
    print(f"bias_ratio = {BIAS_RATIO:g}")
    print(f"bias_frequency_noise_10mhz_hz2_per_hz = {bias_at_sizing:.4e}")
    for node in STAGE_NODES + BIAS_NODES:
        print(f"injected_{node}_a2_per_hz = {injected[node]:.4e}")
        print(f"injected_{node}_rms_a = {amplitudes[node]:.4e}")
    for node, (grid, gain) in responses.items():
        at_sizing = noise.interpolate(grid, gain, np.array([SIZING_HZ]))[0]
        print(f"response_{node}_10mhz_ghz_per_ma = {math.sqrt(at_sizing) / 1e12:.4f}")
    print(f"periods = {edges.size - 1}")
    print(f"floor_periods = {floor_edges.size - 1}")
    print(f"segment_periods = {SEGMENT}")
    within = 0
    margins = []
    for low, high in BANDS:
        label = f"{low / 1e6:g}_{high / 1e6:g}mhz"
        level = measure.band_mean(frequency, measured, low, high)
        expected = measure.band_mean(frequency, predicted, low, high)
        quiet = measure.band_mean(floor_frequency, floor, low, high)
        difference = 10 * math.log10(level / expected)
        margins.append(10 * math.log10(level / quiet))
        within += abs(difference) <= AGREEMENT_DB
        print(f"measured_{label}_dbc_hz = {noise.ssb_dbc(level):.2f}")
        print(f"predicted_{label}_dbc_hz = {noise.ssb_dbc(expected):.2f}")
        print(f"predicted_stage_{label}_dbc_hz = {noise.ssb_dbc(measure.band_mean(frequency, stage, low, high)):.2f}")
        print(f"predicted_bias_{label}_dbc_hz = {noise.ssb_dbc(measure.band_mean(frequency, bias, low, high)):.2f}")
        print(f"floor_{label}_dbc_hz = {noise.ssb_dbc(quiet):.2f}")
        print(f"difference_{label}_db = {difference:.2f}")
        print(f"within_3db_{label} = {int(abs(difference) <= AGREEMENT_DB)}")
    print(f"bands_within_3db = {within}")
    print(f"bands = {len(BANDS)}")
    print(f"floor_margin_min_db = {min(margins):.1f}")
    print(f"cpu_s = {cpu:.1f}")
    if min(margins) < FLOOR_MARGIN_DB:
        print(f"the numerical floor is less than {FLOOR_MARGIN_DB:.0f} dB below the seeded run in at least "
              "one band", file=sys.stderr)
    print("levels are L(f) of the ring's own phase (not the I output) from the schematic, read once a ring "
          "period; the prediction holds only the injected sources", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"noise check failed: {error}", file=sys.stderr)
        sys.exit(1)
