import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from fellowphase import loopmodel

GRID = np.geomspace(1e3, 1e10, 7001)


def first_order(corner):
    return 1 / (1 + 1j * GRID / corner)


def second_order(natural, damping):
    s = 1j * GRID / natural
    return 1 / (s * s + 2 * damping * s + 1)


def fit(**changes):
    values = dict(corner="tt", vdd=0.7, band=3, vlock=0.39, model_vlock=0.39, f0=6e9, v0=0.39, kvco=6e9,
                  kvco2=0.0, vref=0.25, icp_code=5, icp_up=33e-6, icp_dn=33e-6, reset_width=56e-12,
                  pump_ripple=30e-9, r2=3e3, c1=160e-12, c3=4e-12, bias_slow=1e-15, bias_fast=1e-15,
                  bias_share=1.0, divider_delay=13e-12)
    values.update(changes)
    return loopmodel.LoopFit(**values)


# bandwidth and peaking

@pytest.mark.parametrize("corner", [1e6, 5e6, 2e7])
def test_first_order_corner(corner):
    bandwidth, peaking = loopmodel.bandwidth_and_peaking(GRID, first_order(corner))
    assert bandwidth == pytest.approx(corner, rel=2e-3)
    assert peaking == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.707, 1.0])
def test_second_order_bandwidth_and_peaking(damping):
    natural = 4e6
    expected = natural * math.sqrt(1 - 2 * damping ** 2 + math.sqrt(4 * damping ** 4 - 4 * damping ** 2 + 2))
    bandwidth, peaking = loopmodel.bandwidth_and_peaking(GRID, second_order(natural, damping))
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    if damping < 1 / math.sqrt(2):
        assert peaking == pytest.approx(-20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2)), abs=0.01)
    else:
        assert peaking == pytest.approx(0.0, abs=0.01)


def test_bandwidth_catches_factor_of_two():
    bandwidth, _ = loopmodel.bandwidth_and_peaking(GRID, first_order(5e6))
    assert abs(bandwidth - 5e6) < 0.05 * 5e6
    assert abs(bandwidth - 10e6) > 0.4 * 5e6
    _, peaking = loopmodel.bandwidth_and_peaking(GRID, second_order(4e6, 0.3))
    assert abs(peaking - 4.85) < 0.05


def test_gain_scale_does_not_move_bandwidth():
    assert loopmodel.bandwidth_and_peaking(GRID, 12 * first_order(3e6))[0] == pytest.approx(3e6, rel=2e-3)


@pytest.mark.parametrize("frequency, transfer", [
    (GRID[::-1], first_order(1e6)),
    (GRID, first_order(1e6)[:-1]),
    (GRID, np.where(GRID > 1e7, np.nan, first_order(1e6))),
    (GRID, np.ones_like(GRID)),
    (np.geomspace(1e6, 1e9, 100), 1 / (1 + 1j * np.geomspace(1e6, 1e9, 100) / 1e6)),
    ("garbled", first_order(1e6)),
    (GRID, "garbled"),
    (GRID[:2], first_order(1e6)[:2]),
])
def test_garbled_transfer_raises(frequency, transfer):
    with pytest.raises(ValueError):
        loopmodel.bandwidth_and_peaking(frequency, transfer)


# linear transfer of the fitted loop

def test_open_loop_magnitude_against_hand_formula():
    loop = fit()
    frequency = 3.7e6
    s = 2j * math.pi * frequency
    branch = loop.r2 + 1 / (s * loop.c1)
    impedance = branch / (1 + s * loop.c3 * branch)
    expected = loop.icp * loop.kvco * abs(impedance) / (2 * math.pi * frequency * 24)
    assert abs(loopmodel.open_loop(loop, frequency, sampling=False)) == pytest.approx(expected, rel=1e-9)
    assert abs(loopmodel.open_loop(loop, frequency)) == pytest.approx(expected, rel=1e-9)


def test_sampling_delay_costs_phase():
    loop = fit()
    frequency = 4e6
    lag = np.angle(loopmodel.open_loop(loop, frequency, sampling=False) / loopmodel.open_loop(loop, frequency))
    assert math.degrees(lag) == pytest.approx(360 * frequency * 2e-9, rel=1e-6)


def test_review_figures_of_the_first_loop():
    crossover, margin = loopmodel.phase_margin(fit(bias_slow=1 / (2 * math.pi * 100e6)))
    assert 3.5e6 < crossover < 4.2e6
    assert 55 < margin < 72


def test_bias_lag_lowers_margin():
    _, quick = loopmodel.phase_margin(fit())
    _, slow = loopmodel.phase_margin(fit(bias_slow=1 / (2 * math.pi * 30e6)))
    assert slow < quick - 3


def test_closed_loop_is_unity_in_band():
    assert abs(loopmodel.closed_loop(fit(), 1e4)) == pytest.approx(1.0, abs=1e-3)
    assert abs(loopmodel.closed_loop(fit(), 1e9)) < 0.01


def test_bias_transfer_sums_two_lags():
    loop = fit(bias_slow=2e-9, bias_fast=40e-12, bias_share=0.4)
    assert loopmodel.bias_transfer(loop, 0j + 1e-3) == pytest.approx(1.0)
    s = 2j * math.pi * 1e8
    expected = 0.4 / (1 + s * 2e-9) + 0.6 / (1 + s * 40e-12)
    assert loopmodel.bias_transfer(loop, s) == pytest.approx(expected)


def test_load_hold_takes_the_rest_of_the_static_gain():
    loop = fit(bias_slow=2e-9, bias_fast=40e-12, bias_share=0.4, bias_gain=1.25, bias_hold=16e-6)
    assert loopmodel.bias_transfer(loop, 2j * math.pi * 1.0) == pytest.approx(1.0, abs=1e-3)
    assert loopmodel.bias_transfer(loop, 2j * math.pi * 1e6) == pytest.approx(1.25, rel=0.01)
    expected = 1.25 - 0.25 / (1 + 2j * math.pi * 1e4 * 16e-6)
    assert loopmodel.bias_transfer(loop, 2j * math.pi * 1e4) == pytest.approx(expected, rel=1e-3)


def test_step_error_starts_at_the_step_and_decays():
    times = np.array([0.0, 1e-6, 3e-6])
    errors = loopmodel.step_error(fit(), times, 250e-12)
    assert errors[0] == pytest.approx(250e-12, rel=0.02)
    assert abs(errors[2]) < 2e-12
    flipped = loopmodel.step_error(fit(), times, -250e-12)
    assert flipped[0] == pytest.approx(-250e-12, rel=0.02)


def test_step_error_undershoot_matches_peaking():
    times = np.arange(0, 400e-9, 4e-9)
    errors = loopmodel.step_error(fit(), times, 250e-12)
    assert -40e-12 < errors.min() < -5e-12
    assert times[np.argmin(errors)] > 50e-9


# start of a behavioural run

@pytest.mark.parametrize("first_feedback", [0.2e-9, 1.083e-9, 2.5e-9, 3.6e-9])
def test_start_state_places_the_first_feedback_edge(first_feedback):
    loop = fit()
    shift, count = loopmodel.start_state(loop, loop.v0, first_feedback)
    i_hz = loop.f0 / 2
    edges_before = (loop.divide - count) % loop.divide + 1
    internal = (edges_before - 1 - loopmodel.START_PHASE) / i_hz + loop.divider_delay
    assert shift >= 0
    assert shift < 1 / i_hz
    assert internal - shift == pytest.approx(first_feedback, abs=1e-16)


def test_start_state_rejects_a_late_feedback_edge():
    with pytest.raises(ValueError):
        loopmodel.start_state(fit(), 0.39, 4.5e-9)


def test_run_rejects_edges_outside_the_record(tmp_path):
    with pytest.raises(ValueError):
        loopmodel.run(fit(), tmp_path, "bad", 0.39, 0.39, [1e-9, 5e-9], 1e-9, 4e-9)
    with pytest.raises(ValueError):
        loopmodel.run(fit(), tmp_path, "bad", 0.39, 0.39, [5e-9, 1e-9], 1e-9, 9e-9)


def test_run_rejects_a_fit_without_divider_delay(tmp_path):
    with pytest.raises(ValueError):
        loopmodel.run(fit(divider_delay=float("nan")), tmp_path, "bad", 0.39, 0.39, [1e-9, 5e-9], 1e-9, 9e-9)


@pytest.mark.parametrize("mode", [0, 1, 2])
def test_loop_gain_follows_the_total_ratio_of_the_mode(mode):
    ring_hz, divide = loopmodel.MODES[mode]
    assert 2 * divide * loopmodel.REFERENCE_HZ == pytest.approx(ring_hz)
    base = fit()
    other = fit(divide=divide, ring_hz=ring_hz, kvco=base.kvco * divide / base.divide)
    frequency = np.geomspace(1e5, 1e8, 31)
    assert np.allclose(loopmodel.open_loop(other, frequency), loopmodel.open_loop(base, frequency), rtol=1e-12)


def test_measure_transfer_builds_the_mode_from_its_own_runs(tmp_path, monkeypatch):
    calls = []

    def lock_point(runner, target_ghz):
        calls.append(target_ghz)
        return 1, 0.347, [(0.347, 4.0), (0.348, 4.006)]

    def pump_currents(folder, header, netlist, vdd, code, vctrl, vref):
        assert (Path(folder).name, code, vctrl, vref) == ("mode0", loopmodel.registers.pump_code(1), 0.347, 0.258)
        return 34.3e-6, 34.1e-6

    def bias_loop(folder, header, netlist, vdd, band, vctrl):
        assert (Path(folder).name, band, vctrl) == ("mode0", 1, 0.347)
        return 1.4e-9, 98e-12, 0.29, 14.5e9

    monkeypatch.setattr(loopmodel.tuning, "lock_point", lock_point)
    monkeypatch.setattr(loopmodel, "fit_oscillator", lambda runner, band, vlock, ring_hz: (4.0e9, 6.3e9, -1.5e9, 0.3471))
    monkeypatch.setattr(loopmodel, "pump_currents", pump_currents)
    monkeypatch.setattr(loopmodel, "bias_loop", bias_loop)
    runner = SimpleNamespace(vref=0.258)
    loop = loopmodel.measure_transfer(runner, tmp_path, tmp_path / "header", tmp_path / "netlist", 0,
                                      (1e3, 240e-12, 4e-12))

    assert calls == [pytest.approx(4.0)]
    assert (loop.divide, loop.ring_hz, loop.band, loop.icp_code) == (8, 4.0e9, 1, loopmodel.registers.pump_code(1))
    assert (loop.icp_up, loop.icp_dn) == (34.3e-6, 34.1e-6)
    assert (loop.r2, loop.c1, loop.c3) == (1e3, 240e-12, 4e-12)
    assert (loop.bias_slow, loop.bias_fast, loop.bias_share) == (1.4e-9, 98e-12, 0.29)
    assert loop.bias_gain == pytest.approx(14.5 / 6.3)
    assert (loop.model_vlock, loop.v0, loop.kvco2) == (0.3471, 0.347, -1.5e9)
    assert math.isnan(loop.divider_delay) and math.isnan(loop.reset_width) and math.isnan(loop.pump_ripple)
    assert (tmp_path / "mode0").is_dir()


# waveform figures

def test_first_harmonic_of_sine_and_square():
    period = 4e-9
    time = np.linspace(0, 3 * period, 30001)
    sine = 2e-6 * np.sin(2 * np.pi * time / period + 0.3) + 5e-6
    assert loopmodel.first_harmonic(time, sine, period, period) == pytest.approx(2e-6, rel=1e-4)
    square = (np.mod(time, period) < period / 2).astype(float)
    assert loopmodel.first_harmonic(time, square, period, period) == pytest.approx(2 / np.pi, rel=1e-3)


def test_first_harmonic_outside_record_raises():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(ValueError):
        loopmodel.first_harmonic(time, np.sin(time), 1e-9, 4e-9)


def test_pulse_widths_are_not_swapped():
    time = np.linspace(0, 10e-9, 10001)
    pulses = ((time > 1e-9) & (time < 1.06e-9)) | ((time > 5e-9) & (time < 5.05e-9))
    widths = loopmodel.pulse_widths(time, pulses.astype(float), 0.5)
    assert widths == pytest.approx([60e-12, 50e-12], abs=2e-12)


def test_two_pole_fit_recovers_the_bias_step():
    time = np.arange(0, 6.5e-9, 1e-12)
    step_time = 2e-9
    offset = np.maximum(time - step_time, 0)
    response = 0.4 * (1 - np.exp(-offset / 2e-9)) + 0.6 * (1 - np.exp(-offset / 40e-12))
    values = 0.344 - 1e-3 * np.where(time >= step_time, response, 0) + 2e-4 * np.sin(2 * np.pi * 6e9 * time)
    slow, fast, share, _ = loopmodel.fit_two_poles(time, values, step_time, 1 / 6e9)
    assert slow == pytest.approx(2e-9, rel=0.12)
    assert fast == pytest.approx(40e-12, rel=0.3)
    assert share == pytest.approx(0.4, abs=0.05)


def test_two_pole_fit_follows_a_frequency_that_first_moves_back():
    step_time = 2e-9
    centres = np.arange(0.1e-9, 12e-9, 1 / 6e9)
    offset = np.maximum(centres - step_time, 0)
    response = 1.5 * (1 - np.exp(-offset / 5e-9)) - 0.5 * (1 - np.exp(-offset / 1e-9))
    ghz = 6.0 + 0.045 * np.where(centres >= step_time, response, 0)
    slow, fast, share, gain = loopmodel.fit_two_poles(centres, ghz, step_time, 1 / 6e9)
    assert gain == pytest.approx(0.045, rel=0.02)
    assert slow == pytest.approx(5e-9, rel=0.1)
    assert fast == pytest.approx(1e-9, rel=0.2)
    assert share == pytest.approx(1.5, abs=0.1)


def test_two_pole_fit_of_a_flat_record_raises():
    time = np.arange(0, 6.5e-9, 1e-12)
    with pytest.raises(loopmodel.spice.SimulationError):
        loopmodel.fit_two_poles(time, 0.344 + 0 * time, 2e-9, 1 / 6e9)
