import math

import numpy as np
import pytest

from fellowphase import measure


def uneven_grid(stop, smallest, largest, seed=7):
    """Sample times from 0 to stop with steps drawn between smallest and largest."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2 * stop / smallest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def square(time, period, duty, delay=0.0, edge=20e-12, low=0.0, high=0.7):
    """Trapezoid clock whose mid-level crossings sit at delay + k*period and delay + (k + duty)*period."""
    starts = delay - period + period * np.arange(int(time[-1] / period) + 3)
    corners = np.column_stack((starts - edge / 2, starts + edge / 2,
                               starts + duty * period - edge / 2, starts + duty * period + edge / 2))
    levels = np.tile([low, high, high, low], (starts.size, 1))
    return np.interp(time, corners.ravel(), levels.ravel())


# crossings

def test_crossings_of_square_on_uneven_steps():
    time = uneven_grid(4e-9, 0.5e-12, 4e-12)
    value = square(time, 1e-9, 0.3, delay=0.2e-9)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    np.testing.assert_allclose(rises, 0.2e-9 + 1e-9 * np.arange(4), rtol=0, atol=1e-18)
    np.testing.assert_allclose(falls, 0.5e-9 + 1e-9 * np.arange(4), rtol=0, atol=1e-18)


def test_crossings_default_edge_is_rise():
    time = uneven_grid(2e-9, 1e-12, 3e-12)
    value = square(time, 1e-9, 0.3, delay=0.2e-9)
    np.testing.assert_array_equal(measure.crossings(time, value, 0.35),
                                  measure.crossings(time, value, 0.35, "rise"))


def test_crossings_of_sine_at_offset_level():
    period = 4e-9
    time = uneven_grid(3 * period, 2e-12, 8e-12)
    value = 0.3 + 0.2 * np.sin(2 * math.pi * time / period)
    rises = measure.crossings(time, value, 0.4, "rise")
    falls = measure.crossings(time, value, 0.4, "fall")
    np.testing.assert_allclose(rises, period * (np.arange(3) + 1 / 12), rtol=0, atol=1e-14)
    np.testing.assert_allclose(falls, period * (np.arange(3) + 5 / 12), rtol=0, atol=1e-14)


def test_crossings_on_a_sample_at_level():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_array_equal(measure.crossings(time, value, 0.5, "rise"), [1.0])
    np.testing.assert_array_equal(measure.crossings(time, value, 0.5, "fall"), [3.0])


def test_crossings_empty_when_level_is_never_reached():
    time = np.linspace(0, 1e-9, 11)
    assert measure.crossings(time, np.full(11, 0.2), 0.35).size == 0


@pytest.mark.parametrize("time, value", [
    (None, [0.0, 1.0]),
    ([0.0, 1.0], None),
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0, float("inf"), 2.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
    (["a", "b"], [0.0, 1.0]),
])
def test_crossings_rejects_garbled_waveform(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5)


@pytest.mark.parametrize("level, edge", [(float("nan"), "rise"), (None, "rise"), ([0.5], "rise"),
                                         (0.5, "both"), (0.5, "Rise")])
def test_crossings_rejects_bad_level_or_edge(level, edge):
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], level, edge)


# frequency

def test_frequency_of_square_on_uneven_steps():
    time = uneven_grid(10e-9, 0.5e-12, 4e-12)
    value = square(time, 1 / 3e9, 0.5, delay=0.05e-9)
    assert measure.frequency(time, value, 0.35, 1e-9, 9e-9) == pytest.approx(3e9, rel=1e-9)


def test_frequency_of_sine():
    time = uneven_grid(40e-9, 5e-12, 30e-12)
    value = 0.35 + 0.3 * np.sin(2 * math.pi * 250e6 * time + 0.4)
    assert measure.frequency(time, value, 0.35, 0.0, 40e-9) == pytest.approx(250e6, rel=1e-6)


def test_frequency_uses_only_the_window():
    time = uneven_grid(20e-9, 1e-12, 4e-12)
    value = np.where(time < 10e-9, square(time, 0.5e-9, 0.5), square(time, 0.25e-9, 0.5, delay=0.1e-9))
    assert measure.frequency(time, value, 0.35, 0.0, 9.9e-9) == pytest.approx(2e9, rel=1e-9)
    assert measure.frequency(time, value, 0.35, 10.2e-9, 20e-9) == pytest.approx(4e9, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(2e-9, 2.3e-9), (3e-9, 2e-9), (2e-9, 2e-9), (-1e-9, 5e-9),
                                         (1e-9, 20e-9), (float("nan"), 5e-9), (None, 5e-9)])
def test_frequency_rejects_bad_window(start, stop):
    time = uneven_grid(10e-9, 1e-12, 4e-12)
    value = square(time, 0.5e-9, 0.5)
    with pytest.raises(ValueError):
        measure.frequency(time, value, 0.35, start, stop)


def test_frequency_rejects_a_dead_clock():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.frequency(time, np.zeros(101), 0.35, 0.0, 10e-9)


# duty cycle

@pytest.mark.parametrize("duty", [0.40, 0.60, 0.515])
def test_duty_of_square_on_uneven_steps(duty):
    time = uneven_grid(6e-9, 0.5e-12, 4e-12)
    value = square(time, 1 / 3e9, duty, delay=0.1e-9)
    assert measure.duty_pct(time, value, 0.35, 0.0, 6e-9) == pytest.approx(100 * duty, abs=1e-6)


def test_duty_of_sine_above_half_amplitude():
    time = uneven_grid(12e-9, 1e-12, 4e-12)
    value = np.sin(2 * math.pi * 1e9 * time)
    assert measure.duty_pct(time, value, 0.5, 0.0, 12e-9) == pytest.approx(100 / 3, abs=2e-3)


def test_duty_window_starting_while_high():
    time = uneven_grid(4e-9, 1e-12, 3e-12)
    value = square(time, 1e-9, 0.25, delay=0.5e-9)
    assert measure.duty_pct(time, value, 0.35, 0.6e-9, 4e-9) == pytest.approx(25.0, abs=1e-6)


def test_duty_rejects_too_few_edges():
    time = uneven_grid(4e-9, 1e-12, 3e-12)
    value = square(time, 1e-9, 0.5, delay=0.5e-9)
    with pytest.raises(ValueError):
        measure.duty_pct(time, value, 0.35, 0.6e-9, 1.4e-9)


def test_duty_rejects_mismatched_lengths():
    time = uneven_grid(4e-9, 1e-12, 3e-12)
    value = square(time, 1e-9, 0.5)
    with pytest.raises(ValueError):
        measure.duty_pct(time, value[:-1], 0.35, 0.0, 3e-9)


# phase error

REF_PERIOD = 4e-9


def reference(count=60, start=1e-9):
    return start + REF_PERIOD * np.arange(count)


def test_phase_error_lagging_feedback_is_positive():
    ref = reference()
    times, errors = measure.phase_errors(ref, ref + 30e-12)
    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(errors, 30e-12, rtol=0, atol=1e-21)


def test_phase_error_leading_feedback_is_negative():
    ref = reference()
    times, errors = measure.phase_errors(ref, ref - 30e-12)
    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(errors, -30e-12, rtol=0, atol=1e-21)


def test_phase_error_follows_each_edge():
    ref = reference()
    expected = 250e-12 * np.exp(-np.arange(ref.size) / 10) * np.cos(np.arange(ref.size) / 3)
    times, errors = measure.phase_errors(ref, ref + expected)
    np.testing.assert_allclose(errors, expected, rtol=0, atol=1e-21)


def test_phase_error_drops_reference_edges_outside_the_feedback_record():
    ref = reference(60)
    feedback = ref[10:40] + 100e-12
    times, errors = measure.phase_errors(ref, feedback)
    np.testing.assert_array_equal(times, ref[10:40])
    np.testing.assert_allclose(errors, 100e-12, rtol=0, atol=1e-21)


def test_phase_error_keeps_an_edge_just_before_the_feedback_record():
    ref = reference(20)
    times, errors = measure.phase_errors(ref, ref + 250e-12)
    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(errors, 250e-12, rtol=0, atol=1e-21)


def test_phase_error_drops_an_edge_far_before_the_feedback_record():
    ref = reference(20)
    times, errors = measure.phase_errors(ref, ref[1:] - 250e-12)
    np.testing.assert_array_equal(times, ref[1:])
    np.testing.assert_allclose(errors, -250e-12, rtol=0, atol=1e-21)


def test_phase_error_follows_a_reference_step():
    ref = reference(40)
    ref[20:] -= 250e-12
    feedback = reference(40) + 10e-12
    times, errors = measure.phase_errors(ref, feedback)
    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(errors, np.where(np.arange(40) < 20, 10e-12, 260e-12), rtol=0, atol=1e-21)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_error_keeps_errors_just_under_half_a_period(sign):
    ref = reference(40)
    expected = sign * np.linspace(0, 1.95e-9, 40)
    times, errors = measure.phase_errors(ref, ref + expected)
    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(errors, expected, rtol=0, atol=1e-21)


@pytest.mark.parametrize("ratio", [2.0, 0.5, 3.0, 0.6, 1.5, 2 / 3, 1.3, 0.75])
def test_phase_error_rejects_a_different_rate(ratio):
    ref = reference(40)
    feedback = 1e-9 + REF_PERIOD / ratio * np.arange(int(40 * ratio))
    with pytest.raises(ValueError):
        measure.phase_errors(ref, feedback)


@pytest.mark.parametrize("middle, last", [(0.0, 1e-15), (0.0, -1e-15), (1e-15, 0.0), (-1e-15, 0.0),
                                          (1e-15, -1e-15), (-1e-15, 1e-15), (0.0, 0.0)])
def test_phase_error_rejects_twice_the_rate_whatever_the_rounding(middle, last):
    with pytest.raises(ValueError):
        measure.phase_errors([0.0, 4e-9], [0.0, 2e-9 + middle, 4e-9 + last])


@pytest.mark.parametrize("middle", [1e-15, -1e-15])
def test_phase_error_rejects_two_feedback_edges_at_twice_the_rate(middle):
    with pytest.raises(ValueError):
        measure.phase_errors([0.0, 4e-9], [0.0, 2e-9 + middle])


@pytest.mark.parametrize("ratio", [1.02, 0.98])
def test_phase_error_rejects_a_cycle_slip(ratio):
    ref = reference(60)
    feedback = ref[0] + REF_PERIOD / ratio * np.arange(60)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, feedback)


def test_phase_error_rejects_a_missing_feedback_edge():
    ref = reference(40)
    feedback = np.delete(ref + 20e-12, 25)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, feedback)


def test_phase_error_rejects_records_without_pairs():
    ref = reference(20)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, ref + 100e-9)


@pytest.mark.parametrize("ref, feedback", [
    ([], [1e-9, 5e-9]),
    ([1e-9], [1e-9, 5e-9]),
    ([1e-9, 5e-9], None),
    ([1e-9, 5e-9, float("nan")], [1e-9, 5e-9]),
    ([5e-9, 1e-9], [1e-9, 5e-9]),
    ([1e-9, 5e-9], [1e-9, 1e-9]),
])
def test_phase_error_rejects_garbled_edges(ref, feedback):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, feedback)


# settling

def decaying_errors(count=200, start=250e-12, cycles=20.0):
    edges = 10e-9 + REF_PERIOD * np.arange(count)
    return edges, start * np.exp(-np.arange(count) / cycles)


def test_settled_time_of_exponential_decay():
    edges, errors = decaying_errors()
    first = math.ceil(20 * math.log(5))
    assert measure.settled_time(edges, errors) == pytest.approx(first * REF_PERIOD, abs=1e-18)
    assert measure.settled_time(edges, -errors) == pytest.approx(first * REF_PERIOD, abs=1e-18)


def test_settled_time_from_an_explicit_origin():
    edges, errors = decaying_errors()
    first = math.ceil(20 * math.log(5))
    assert measure.settled_time(edges, errors, origin=2e-9) == pytest.approx(edges[first] - 2e-9, abs=1e-18)


def test_settled_time_restarts_after_a_late_excursion():
    edges, errors = decaying_errors()
    errors[120] = -60e-12
    assert measure.settled_time(edges, errors) == pytest.approx(121 * REF_PERIOD, abs=1e-18)


def test_settled_time_counts_the_limit_as_inside():
    edges = REF_PERIOD * np.arange(60)
    errors = np.where(np.arange(60) < 5, 80e-12, 50e-12)
    assert measure.settled_time(edges, errors) == pytest.approx(5 * REF_PERIOD, abs=1e-18)


def test_settled_time_honours_limit_and_hold():
    edges, errors = decaying_errors(count=100)
    first = math.ceil(20 * math.log(10))
    assert measure.settled_time(edges, errors, limit=25e-12, hold_cycles=100 - first) == \
        pytest.approx(first * REF_PERIOD, abs=1e-18)
    with pytest.raises(ValueError):
        measure.settled_time(edges, errors, limit=25e-12, hold_cycles=101 - first)


def test_settled_time_rejects_a_record_that_never_settles():
    edges, errors = decaying_errors()
    errors[-1] = 51e-12
    with pytest.raises(ValueError):
        measure.settled_time(edges, errors)


def test_settled_time_rejects_too_short_a_record():
    edges, errors = decaying_errors(count=30, start=10e-12)
    with pytest.raises(ValueError):
        measure.settled_time(edges, errors)


def test_settled_time_rejects_an_origin_after_settling():
    edges, errors = decaying_errors()
    with pytest.raises(ValueError):
        measure.settled_time(edges, errors, origin=edges[-1])


@pytest.mark.parametrize("change", [
    dict(errors=[]),
    dict(errors=np.zeros(199)),
    dict(errors=np.full(200, float("nan"))),
    dict(edge_times=np.zeros(200)),
    dict(limit=0.0),
    dict(limit=-50e-12),
    dict(limit=float("nan")),
    dict(hold_cycles=0),
    dict(hold_cycles=40.5),
    dict(origin=float("inf")),
])
def test_settled_time_rejects_garbled_input(change):
    edges, errors = decaying_errors()
    arguments = dict(edge_times=edges, errors=errors, limit=50e-12, hold_cycles=40)
    arguments.update(change)
    with pytest.raises(ValueError):
        measure.settled_time(**arguments)


# power

def test_power_of_a_constant_supply_current():
    time = uneven_grid(10e-9, 1e-12, 50e-12)
    current = np.full(time.size, -10e-3)
    assert measure.average_power_mw(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(7.0, rel=1e-12)


def test_power_sign_follows_ngspice_source_current():
    time = uneven_grid(10e-9, 1e-12, 50e-12)
    current = np.full(time.size, 10e-3)
    assert measure.average_power_mw(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(-7.0, rel=1e-12)


def test_power_of_a_ramp_with_window_between_samples():
    time = uneven_grid(10e-9, 7e-12, 90e-12)
    current = -(1e-3 + 2e-3 * time / 10e-9)
    start, stop = 0.0123e-9, 5.0123e-9
    expected = 0.7 * (1e-3 + 2e-3 * (start + stop) / 2 / 10e-9) * 1e3
    assert measure.average_power_mw(time, current, 0.7, start, stop) == pytest.approx(expected, rel=1e-12)


def test_power_weights_samples_by_time_step():
    busy = np.linspace(0, 1e-9, 1001)
    quiet = np.linspace(1e-9, 10e-9, 10)[1:]
    time = np.concatenate((busy, quiet))
    current = np.where(time <= 0.9e-9, -20e-3, 0.0)
    expected = 0.7 * 20e-3 * 0.9005e-9 / 10e-9 * 1e3
    assert measure.average_power_mw(time, current, 0.7, 0.0, 10e-9) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("change", [
    dict(vdd=0.0), dict(vdd=-0.7), dict(vdd=float("nan")), dict(vdd=None),
    dict(start=5e-9, stop=5e-9), dict(start=-1e-9), dict(stop=11e-9),
    dict(supply_current=[]), dict(supply_current=np.full(11, float("nan"))),
    dict(supply_current=np.zeros(10)), dict(time=np.linspace(10e-9, 0, 11)),
])
def test_power_rejects_garbled_input(change):
    arguments = dict(time=np.linspace(0, 10e-9, 11), supply_current=np.full(11, -1e-3),
                     vdd=0.7, start=1e-9, stop=9e-9)
    arguments.update(change)
    with pytest.raises(ValueError):
        measure.average_power_mw(**arguments)


# I/Q spacing

IQ_PERIOD = 1 / 3e9


def iq_edges(offsets_deg, swapped=False):
    """I edges and Q edges a quarter period plus offset ahead of them, or behind when swapped."""
    i_edges = 0.1e-9 + IQ_PERIOD * np.arange(len(offsets_deg))
    spacing = (90 + np.asarray(offsets_deg)) / 360 * IQ_PERIOD
    return i_edges, i_edges + spacing if swapped else i_edges - spacing


@pytest.mark.parametrize("offsets, worst", [
    ([1.0, -2.5, 2.0, 0.0], -2.5),
    ([0.0, 2.0, -2.5, 1.0], -2.5),
    ([-1.0, 2.5, -2.0], 2.5),
    ([-2.0, 2.5, -1.0], 2.5),
])
def test_spacing_error_keeps_the_worst_sign(offsets, worst):
    i_edges, q_edges = iq_edges(offsets)
    assert measure.spacing_error_deg(i_edges, q_edges, IQ_PERIOD) == pytest.approx(worst, abs=1e-9)


def test_spacing_error_of_exact_quadrature_is_zero():
    i_edges, q_edges = iq_edges([0.0] * 12)
    assert measure.spacing_error_deg(i_edges, q_edges, IQ_PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_spacing_error_pairs_across_the_record_start():
    i_edges, q_edges = iq_edges([1.0] * 12)
    assert measure.spacing_error_deg(i_edges[:-1], q_edges[1:], IQ_PERIOD) == pytest.approx(1.0, abs=1e-9)
    assert measure.spacing_error_deg(i_edges[1:], q_edges[:-1], IQ_PERIOD) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("offsets, worst", [([0.5, 1.5, -0.5], 179.5), ([-1.0, -2.0], -179.0), ([2.0, 3.0], 178.0)])
def test_spacing_error_of_a_swapped_pair_is_near_180(offsets, worst):
    i_edges, q_edges = iq_edges(offsets, swapped=True)
    assert measure.spacing_error_deg(i_edges, q_edges, IQ_PERIOD) == pytest.approx(worst, abs=1e-9)


def test_spacing_error_of_an_exactly_swapped_pair_is_180():
    i_edges, q_edges = iq_edges([0.0] * 6, swapped=True)
    assert abs(measure.spacing_error_deg(i_edges, q_edges, IQ_PERIOD)) == pytest.approx(180.0, abs=1e-9)


def test_spacing_error_accepts_a_period_within_two_percent():
    i_edges, q_edges = iq_edges([0.0] * 10)
    assert measure.spacing_error_deg(i_edges, q_edges, 1.015 * IQ_PERIOD) == \
        pytest.approx(360 * 0.25 / 1.015 - 90, abs=1e-9)


@pytest.mark.parametrize("scale", [1.03, 1 / 1.03, 2.0, 0.5])
def test_spacing_error_rejects_the_wrong_period(scale):
    i_edges, q_edges = iq_edges([1.0] * 10)
    with pytest.raises(ValueError):
        measure.spacing_error_deg(i_edges, q_edges, scale * IQ_PERIOD)


def test_spacing_error_rejects_a_clock_three_percent_slow():
    i_edges, q_edges = iq_edges([0.0] * 10)
    with pytest.raises(ValueError):
        measure.spacing_error_deg(i_edges, q_edges[0] + 1.03 * IQ_PERIOD * np.arange(10), IQ_PERIOD)
    with pytest.raises(ValueError):
        measure.spacing_error_deg(i_edges[0] + 1.03 * IQ_PERIOD * np.arange(10), q_edges, IQ_PERIOD)


def test_spacing_error_rejects_both_edges_of_q():
    i_edges, q_edges = iq_edges([0.0] * 10)
    both = np.sort(np.concatenate((q_edges, q_edges + IQ_PERIOD / 2)))
    with pytest.raises(ValueError):
        measure.spacing_error_deg(i_edges, both, IQ_PERIOD)


def test_spacing_error_rejects_q_that_jumps_sides():
    i_edges = IQ_PERIOD * np.arange(10)
    q_edges = i_edges + np.where(np.arange(10) < 5, 0.2, -0.2) * IQ_PERIOD
    with pytest.raises(ValueError):
        measure.spacing_error_deg(i_edges, q_edges, IQ_PERIOD)


@pytest.mark.parametrize("i_edges, q_edges, period", [
    ([], [1e-9, 2e-9], 1e-9),
    ([1e-9], [0.75e-9, 1.75e-9], 1e-9),
    ([1e-9, 2e-9], [1.25e-9, float("nan")], 1e-9),
    ([1e-9, 2e-9], [1.25e-9, 2.25e-9], 0.0),
    ([1e-9, 2e-9], [1.25e-9, 2.25e-9], -1e-9),
    ([1e-9, 2e-9], [1.25e-9, 2.25e-9], None),
    ([1e-9, 2e-9], [2.25e-9, 1.25e-9], 1e-9),
    ([1e-9, 2e-9], [21.25e-9, 22.25e-9], 1e-9),
    ([[1e-9, 2e-9]], [0.75e-9, 1.75e-9], 1e-9),
])
def test_spacing_error_rejects_garbled_input(i_edges, q_edges, period):
    with pytest.raises(ValueError):
        measure.spacing_error_deg(i_edges, q_edges, period)


# worst values

@pytest.mark.parametrize("values, worst", [
    ([1.0, -2.0], -2.0), ([-2.0, 1.0], -2.0),
    ([-1.0, 2.0], 2.0), ([2.0, -1.0], 2.0),
    ([0.3, -0.1, 0.2], 0.3),
])
def test_worst_abs_keeps_sign(values, worst):
    assert measure.worst_abs(values) == worst


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_worst_max_and_min_in_any_order(values):
    assert measure.worst_max(values) == 3.0
    assert measure.worst_min(values) == 1.0


@pytest.mark.parametrize("values", [[], None, [1.0, float("nan")], [float("nan"), 1.0], [[1.0, 2.0]], "12"])
@pytest.mark.parametrize("pick", [measure.worst_abs, measure.worst_max, measure.worst_min])
def test_worst_rejects_garbled_input(pick, values):
    with pytest.raises(ValueError):
        pick(values)


# phase spectrum

RING_PERIOD = 1 / 6e9


def walk_edges(count, step_rad, jitter_s=0.0, seed=3):
    """Crossings of a 6 GHz oscillator whose phase takes independent steps of step_rad rms each
    period and whose crossings carry white timing jitter of jitter_s rms."""
    rng = np.random.default_rng(seed)
    phase = np.concatenate(([0.0], np.cumsum(rng.normal(0.0, step_rad, count - 1))))
    return RING_PERIOD * np.arange(count) - phase * RING_PERIOD / (2 * math.pi) + rng.normal(0.0, jitter_s, count)


def test_phase_spectrum_of_a_random_walk():
    step = 0.01
    frequency, density, rate = measure.phase_spectrum(walk_edges(2 ** 17, step), 1024)
    # one-sided spectrum of a sampled random walk
    expected = step ** 2 / (2 * rate * np.sin(math.pi * frequency / rate) ** 2)
    for low, high in ((10e6, 30e6), (30e6, 100e6), (100e6, 300e6), (300e6, 1e9), (1e9, 3e9)):
        ratio = measure.band_mean(frequency, density, low, high) / measure.band_mean(frequency, expected, low, high)
        assert abs(10 * math.log10(ratio)) < 0.5


def test_phase_spectrum_of_white_timing_jitter():
    jitter = 50e-15
    frequency, density, rate = measure.phase_spectrum(walk_edges(2 ** 16, 0.0, jitter), 512)
    level = 2 * (2 * math.pi * 6e9 * jitter) ** 2 / rate
    assert measure.band_mean(frequency, density, 20e6, 2.9e9) == pytest.approx(level, rel=0.05)


def test_phase_spectrum_ignores_a_frequency_offset():
    frequency, density, rate = measure.phase_spectrum(1.001 * RING_PERIOD * np.arange(4096), 256)
    assert rate == pytest.approx(6e9 / 1.001, rel=1e-12)
    assert np.max(density) < 1e-28
    assert frequency[0] == pytest.approx(rate / 256, rel=1e-12)
    assert frequency[-1] == pytest.approx(rate / 2, rel=1e-12)


def test_phase_spectrum_rejects_a_record_shorter_than_a_segment():
    with pytest.raises(ValueError):
        measure.phase_spectrum(RING_PERIOD * np.arange(100), 128)


@pytest.mark.parametrize("segment", [0, 4, 64.0, True, None])
def test_phase_spectrum_rejects_a_bad_segment(segment):
    with pytest.raises(ValueError):
        measure.phase_spectrum(RING_PERIOD * np.arange(1000), segment)


@pytest.mark.parametrize("edges", [[], [1e-9, 1e-9, 2e-9], [0.0, float("nan"), 1e-9], [[0.0, 1e-9]]])
def test_phase_spectrum_rejects_garbled_edges(edges):
    with pytest.raises(ValueError):
        measure.phase_spectrum(edges, 8)


# band mean

def test_band_mean_includes_the_low_edge_only():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    spectrum = np.array([10.0, 20.0, 30.0, 40.0, 50.0])
    assert measure.band_mean(frequency, spectrum, 2.0, 4.0) == 25.0
    assert measure.band_mean(frequency, spectrum, 1.5, 10.0) == 35.0


@pytest.mark.parametrize("low, high", [(2.5, 2.9), (3.0, 3.0), (4.0, 2.0), (6.0, 7.0)])
def test_band_mean_rejects_an_empty_band(low, high):
    with pytest.raises(ValueError):
        measure.band_mean([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 1.0, 1.0, 1.0, 1.0], low, high)


@pytest.mark.parametrize("frequency, spectrum", [
    ([1.0, 2.0, 3.0], [1.0, 1.0]),
    ([2.0, 1.0, 3.0], [1.0, 1.0, 1.0]),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0]),
])
def test_band_mean_rejects_garbled_input(frequency, spectrum):
    with pytest.raises(ValueError):
        measure.band_mean(frequency, spectrum, 1.0, 3.0)
