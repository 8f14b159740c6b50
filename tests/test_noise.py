import math

import numpy as np
import pytest

from fellowphase import loopmodel, noise

COARSE = np.geomspace(1e6, 1e8, 5)
FINE = np.geomspace(1e5, 1e9, 801)


def fit(**changes):
    values = dict(corner="tt", vdd=0.7, band=3, vlock=0.39, model_vlock=0.39, f0=6e9, v0=0.39, kvco=6e9,
                  kvco2=0.0, vref=0.25, icp_code=5, icp_up=33e-6, icp_dn=33e-6, reset_width=56e-12,
                  pump_ripple=30e-9, r2=3e3, c1=160e-12, c3=4e-12, bias_slow=1e-15, bias_fast=1e-15,
                  bias_share=1.0, divider_delay=13e-12)
    values.update(changes)
    return loopmodel.LoopFit(**values)


# integration

def test_white_spectrum_integral():
    assert noise.integrated_phase(COARSE, np.full(5, 1e-14)) == pytest.approx(1e-14 * 99e6, rel=1e-12)


def test_inverse_square_spectrum_integral_on_a_coarse_grid():
    level = 1e-3
    expected = level * (1 / 1e6 - 1 / 1e8)
    assert noise.integrated_phase(COARSE, level / COARSE ** 2) == pytest.approx(expected, rel=1e-12)


def test_inverse_frequency_spectrum_integral():
    assert noise.integrated_phase(COARSE, 1e-9 / COARSE) == pytest.approx(1e-9 * math.log(100), rel=1e-12)


def test_band_inside_a_wider_grid():
    expected = 1e-3 * (1 / 2e6 - 1 / 5e7)
    assert noise.integrated_phase(FINE, 1e-3 / FINE ** 2, 2e6, 5e7) == pytest.approx(expected, rel=1e-9)


def test_jitter_of_a_white_spectrum_and_a_doubled_carrier():
    level = 1e-14
    expected = math.sqrt(level * 99e6) / (2 * math.pi * 3e9)
    assert noise.rms_jitter(COARSE, np.full(5, level), 3e9) == pytest.approx(expected, rel=1e-12)
    assert noise.rms_jitter(COARSE, np.full(5, level), 6e9) == pytest.approx(expected / 2, rel=1e-12)
    assert noise.rms_jitter(COARSE, np.full(5, 4 * level), 3e9) == pytest.approx(2 * expected, rel=1e-12)


def test_ssb_level():
    assert noise.ssb_dbc(2e-15) == pytest.approx(-150.0)


@pytest.mark.parametrize("frequency, spectrum, low, high", [
    (COARSE, np.full(5, 1e-14), 5e5, 1e8),
    (COARSE, np.full(5, 1e-14), 1e6, 2e8),
    (COARSE, np.full(5, 1e-14), 1e7, 1e7),
    (COARSE[::-1], np.full(5, 1e-14), 1e6, 1e8),
    (COARSE, np.full(4, 1e-14), 1e6, 1e8),
    (COARSE, np.array([1e-14, -1e-14, 1e-14, 1e-14, 1e-14]), 1e6, 1e8),
    (COARSE, np.array([1e-14, np.nan, 1e-14, 1e-14, 1e-14]), 1e6, 1e8),
    (COARSE, "garbled", 1e6, 1e8),
    (COARSE, np.full(5, 1e-14), None, 1e8),
])
def test_garbled_integration_raises(frequency, spectrum, low, high):
    with pytest.raises(ValueError):
        noise.integrated_phase(frequency, spectrum, low, high)


def test_jitter_needs_a_positive_carrier():
    with pytest.raises(ValueError):
        noise.rms_jitter(COARSE, np.full(5, 1e-14), 0.0)


# impulse sensitivity

def kick_record(shifts, period=1 / 6e9, spacing=2.05, count=60):
    plain = 1e-9 + period * np.arange(count)
    times = 1.2e-9 + period * spacing * np.arange(len(shifts))
    lead = np.zeros(count)
    for time, shift in zip(times, shifts):
        lead[plain > time + 0.5 * period] += shift
    return plain, plain - lead, times


def test_isf_reads_advance_as_positive():
    period = 1 / 6e9
    shifts = [0.2e-12, -0.1e-12, 0.3e-12, 0.0]
    plain, kicked, times = kick_record(shifts)
    positions, sensitivity = noise.impulse_sensitivity(plain, kicked, times, 1e-15)
    expected = 2 * math.pi * np.array(shifts) / period / 1e-15
    order = np.argsort(((times - 1e-9) / period) % 1)
    assert sensitivity == pytest.approx(expected[order], rel=1e-6)
    assert np.all((positions >= 0) & (positions < 1))


def test_isf_sign_follows_the_charge():
    plain, kicked, times = kick_record([0.2e-12, 0.1e-12])
    _, positive = noise.impulse_sensitivity(plain, kicked, times, 1e-15)
    _, negative = noise.impulse_sensitivity(plain, kicked, times, -1e-15)
    _, halved = noise.impulse_sensitivity(plain, kicked, times, 2e-15)
    assert negative == pytest.approx(-positive)
    assert halved == pytest.approx(positive / 2)


def test_isf_rejects_runs_that_drift_apart():
    plain, kicked, times = kick_record([0.2e-12])
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(plain, kicked + 60e-12, times, 1e-15)
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(plain, kicked, times, 0.0)


# the output nodes' noise through the impulse sensitivity, each harmonic at its own frequency

POSITIONS = (np.arange(20) + 0.5) / 20
BIAS = (np.arange(12) + 0.5) / 12
NODE_GRID = np.array([1e6, 1e8, 1e9, 2e11])


def densities(low, high, bias=12):
    """Node noise that is low up to 100 MHz and high from 1 GHz, the same at every bias point."""
    return np.tile([low, low, high, high], (bias, 1))


def test_white_node_noise_gives_the_mean_square_sensitivity():
    rng = np.random.default_rng(5)
    sensitivity = 1e13 * rng.normal(size=20)
    frequency = np.array([1e6, 1e7])
    spectrum = noise.node_phase_spectrum(frequency, POSITIONS, sensitivity, BIAS, NODE_GRID,
                                         densities(1e-21, 1e-21), 6e9, nodes=1)
    expected = np.mean(sensitivity ** 2) * 1e-21 / (2 * math.pi * frequency) ** 2
    assert spectrum == pytest.approx(expected, rel=1e-9)
    six = noise.node_phase_spectrum(frequency, POSITIONS, sensitivity, BIAS, NODE_GRID, densities(1e-21, 1e-21), 6e9)
    assert six == pytest.approx(6 * expected, rel=1e-9)


def test_first_harmonic_sensitivity_hears_only_the_noise_at_the_ring_frequency():
    amplitude = 1e13
    sensitivity = amplitude * np.cos(2 * np.pi * POSITIONS)
    baseband, terms = noise.node_terms(np.array([1e6]), POSITIONS, sensitivity, BIAS, NODE_GRID,
                                       densities(1e-19, 3e-22), 6e9)
    assert baseband[0] == pytest.approx(0.0, abs=1e-12 * amplitude ** 2 * 3e-22)
    assert terms[0] == pytest.approx(amplitude ** 2 * 3e-22 / 2, rel=1e-9)
    assert np.sum(terms[1:]) == pytest.approx(0.0, abs=1e-9 * terms[0])


def test_constant_sensitivity_hears_the_baseband_with_its_flicker():
    amplitude = 2e13
    grid = np.geomspace(1e6, 2e11, 12)
    flicker = np.tile(1e-16 / grid, (12, 1))
    frequency = np.array([1e6, 4e6])
    baseband, terms = noise.node_terms(frequency, POSITIONS, np.full(20, amplitude), BIAS, grid, flicker, 6e9)
    assert baseband == pytest.approx(amplitude ** 2 * 1e-16 / frequency, rel=1e-9)
    assert np.sum(terms) == pytest.approx(0.0, abs=1e-9 * baseband[-1])


def test_node_noise_must_reach_the_harmonics():
    with pytest.raises(ValueError):
        noise.node_terms(np.array([1e6]), POSITIONS, np.ones(20), BIAS, np.array([1e6, 1e9]),
                         np.full((12, 2), 1e-21), 6e9)
    with pytest.raises(ValueError):
        noise.node_terms(np.array([1e6]), POSITIONS, np.ones(20), BIAS, NODE_GRID, np.full((12, 3), 1e-21), 6e9)


# common-mode sources through the frequency sensitivity

def test_white_frequency_noise_falls_as_the_square_of_the_offset():
    frequency = np.array([1e6, 1e7])
    assert noise.frequency_phase_spectrum(frequency, np.full(2, 4e3)) == pytest.approx(4e3 / frequency ** 2)


def test_gate_weights_split_the_vbp_sensitivity_by_fins():
    always, segments = noise.gate_weights(0, 10e9)
    assert always == pytest.approx(10e9) and not any(segments)
    always, segments = noise.gate_weights(7, 10e9)
    assert always + sum(segments) == pytest.approx(10e9)
    always, segments = noise.gate_weights(3, 10e9)
    assert always == pytest.approx(10e9 * 576 / 816)
    assert segments[2] == pytest.approx(10e9 * 96 / 816) and segments[3] == 0
    with pytest.raises(ValueError):
        noise.gate_weights(8, 10e9)


def test_frequency_weights_in_ghz_per_volt():
    weights = noise.frequency_weights(3, 10e9, -4e9)
    always, segments = noise.gate_weights(3, 10e9)
    assert weights["vbp"] == pytest.approx(always / 1e9) and weights["vbl"] == pytest.approx(-4.0)
    assert [weights[gate] for gate in noise.GATE_NODES] == pytest.approx([weight / 1e9 for weight in segments])


def test_tail_fins_read_from_the_ring():
    text = (".subckt ring vbp vbn vbl op on vdd vss\n"
            "N1 t1 vbp vdd vdd pmos l=42n nfin=72\nN2 t1 vbp vdd vdd pmos l=42n nfin=72\n"
            "N3 t1 g2 vdd vdd pmos l=42n nfin=24\nN4 t2 vbp vdd vdd pmos l=42n nfin=72\n"
            "N5 x1n on t1 vdd pmos l=42n nfin=1750\n.ends\n")
    assert noise.tail_fins(text) == (144, (0, 24, 0, 0, 0, 0, 0))
    with pytest.raises(noise.spice.SimulationError):
        noise.tail_fins(text.replace("nfin=24", "w=1u"))
    with pytest.raises(noise.spice.SimulationError):
        noise.tail_fins(".subckt vi a b\n.ends\n")


def test_tail_fins_of_the_ring_are_those_that_the_weights_split_by():
    text = (noise.spice.ROOT / "circuits" / "ring.sp").read_text()
    assert noise.tail_fins(text) == (noise.ALWAYS_ON_FINS, noise.SEGMENT_FINS)


PAIR_DECK = """weighted pair of resistor noise voltages
vin in 0 dc 0 ac 1
rin in 0 1k
r1 a 0 1k
{second}
{sum}
.control
noise v(fm) vin dec 2 1e6 1e8 1
setplot noise1
set filetype=ascii
write pair.raw
echo {done}
.endc
.end
"""


@pytest.mark.parametrize("second, gain", [("vab b a 0", 9.0), ("r2 b 0 1k", 5.0)])
def test_coherent_pair_against_an_independent_pair(tmp_path, second, gain):
    """fm = v(a) + 2 v(b): one resistor on both nodes adds as (1 + 2)^2, two resistors as 1 + 4."""
    line = noise.weighted_sum("fm", {"a": 1.0, "b": 2.0})
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    noise.spice.run(tmp_path, "pair", PAIR_DECK.format(second=second, sum=line, done=noise.spice.DONE))
    frequency, total, devices = noise.read_contributions(tmp_path / "pair.raw")
    thermal = 4 * noise.BOLTZMANN * 300.15 * 1e3
    assert frequency[0] == pytest.approx(1e6)
    assert total ** 2 == pytest.approx(gain * thermal * np.ones_like(total), rel=1e-3)
    assert sum(column ** 2 for column in devices.values()) == pytest.approx(total ** 2, rel=1e-6)


def test_weighted_sum_needs_a_weight():
    with pytest.raises(ValueError):
        noise.weighted_sum("fm", {"a": 0.0})


def test_garbled_raw_file_raises(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n")
    with pytest.raises(noise.spice.SimulationError):
        noise.read_contributions(path)


# shaping by the loop

def test_sources_shaped_by_the_loop():
    grid = np.array([1e3, 1e9])
    ring = np.full(2, 1e-10)
    spectra = noise.output_spectra(fit(), grid, ring, np.zeros(2), np.zeros(2), 25.0)
    assert spectra["bias"] == pytest.approx(np.zeros(2))
    frequency_noise = noise.output_spectra(fit(), grid, np.zeros(2), ring * grid ** 2, np.zeros(2), 25.0)
    assert frequency_noise["bias"] == pytest.approx(spectra["ring"], rel=1e-9)
    assert spectra["reference"][0] == pytest.approx(2e-15 * 144, rel=1e-3)
    assert spectra["reference"][1] < 1e-3 * spectra["reference"][0]
    assert spectra["ring"][1] == pytest.approx(ring[1] / 4, rel=1e-2)
    assert spectra["ring"][0] < 1e-6 * ring[0]


def test_r2_noise_doubles_with_r2_alone():
    grid = np.array([5e7])
    base = noise.output_spectra(fit(bias_slow=1e-15), grid, np.zeros(1), np.zeros(1), np.zeros(1), 25.0)
    colder = noise.output_spectra(fit(), grid, np.zeros(1), np.zeros(1), np.zeros(1), -123.15)
    assert colder["r2"][0] == pytest.approx(base["r2"][0] * 150 / 298.15, rel=1e-9)


def test_spur_from_ripple():
    loop = fit()
    spur, ripple = noise.spur_dbc(loop)
    s = 2j * math.pi * 250e6
    expected_ripple = 30e-9 * abs(loopmodel.filter_impedance(loop, s))
    assert ripple == pytest.approx(expected_ripple, rel=1e-6)
    index = 0.5 * 6e9 * expected_ripple / 250e6
    assert spur == pytest.approx(20 * math.log10(index / 2), abs=1e-6)
    louder, _ = noise.spur_dbc(fit(pump_ripple=60e-9))
    assert louder == pytest.approx(spur + 20 * math.log10(2), abs=1e-6)


def test_probe_subcircuit_adds_the_stage_nodes():
    text = ".subckt ring vbp vbn op on vss\nN1 x1n op t1 vss nmos\n.ends\n.subckt other a\n.ends\n"
    probe, ports = noise.probe_subcircuit(text, ("x1n", "op"))
    assert ports == ["vbp", "vbn", "op", "on", "vss", "x1n"]
    assert probe.startswith(".subckt ring_probe vbp vbn op on vss x1n")
    assert "other" not in probe
    with pytest.raises(noise.spice.SimulationError):
        noise.probe_subcircuit(".subckt vi a b\n.ends\n")


def test_interpolation_stays_inside_the_simulated_band():
    frequency = np.geomspace(1e6, 1e8, 9)
    values = noise.interpolate(frequency, 1e-16 / frequency, np.array([2e6, 5e7]))
    assert values == pytest.approx([5e-23, 2e-24], rel=1e-9)
    with pytest.raises(ValueError):
        noise.interpolate(frequency, 1e-16 / frequency, np.array([5e5, 5e7]))
