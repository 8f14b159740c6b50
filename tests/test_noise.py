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


def test_white_and_flicker_split():
    frequency = np.geomspace(1e6, 1e8, 9)
    white, flicker = noise.white_and_flicker(frequency, 2e-22 + 3e-16 / frequency)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-16, rel=1e-6)
    white, flicker = noise.white_and_flicker(frequency, np.full(9, 5e-22))
    assert white == pytest.approx(5e-22, rel=1e-6) and flicker == pytest.approx(0.0, abs=1e-30)
    with pytest.raises(ValueError):
        noise.white_and_flicker(frequency, np.zeros(9))


def test_ring_spectrum_white_and_flicker_terms():
    frequency = np.array([1e6, 1e7])
    positions = (np.arange(20) + 0.5) / 20
    bias = (np.arange(12) + 0.5) / 12
    flat = noise.ring_phase_spectrum(frequency, positions, np.full(20, 1e13), bias, np.full(12, 1e-21),
                                     np.zeros(12), nodes=1)
    assert flat == pytest.approx(1e26 * 1e-21 / (2 * math.pi * frequency) ** 2, rel=1e-9)
    sine = 1e13 * np.sin(2 * np.pi * positions)
    balanced = noise.ring_phase_spectrum(frequency, positions, sine, bias, np.zeros(12), np.full(12, 1e-16))
    assert np.all(balanced < 1e-6 * flat)
    six = noise.ring_phase_spectrum(frequency, positions, np.full(20, 1e13), bias, np.full(12, 1e-21),
                                    np.zeros(12))
    assert six == pytest.approx(6 * flat)


# shaping by the loop

def test_sources_shaped_by_the_loop():
    grid = np.array([1e3, 1e9])
    ring = np.full(2, 1e-10)
    spectra = noise.output_spectra(fit(), grid, ring, np.zeros(2), np.zeros(2), 25.0)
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
