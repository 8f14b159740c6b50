import numpy as np
import pytest

from fellowphase import clockpath

PERIOD = 1 / 3e9


def trains(offsets_deg, rate=1):
    """Late edges at the I rate or a multiple of it, and early edges a quarter I period plus offset ahead."""
    late = 0.2e-9 + PERIOD / rate * np.arange(len(offsets_deg))
    early = late - (90 + np.asarray(offsets_deg)) / 360 * PERIOD
    return early, late


@pytest.mark.parametrize("offsets", [[0.0] * 5, [1.5, -2.0, 0.5], [-10.0, -10.1, -9.9, -10.0]])
def test_errors_follow_each_edge(offsets):
    early, late = trains(offsets)
    assert clockpath.quadrature_errors_deg(early, late, PERIOD) == pytest.approx(offsets, abs=1e-9)


def test_a_late_q_reads_negative():
    early, late = trains([-4.0] * 4)
    assert np.all(clockpath.quadrature_errors_deg(early, late, PERIOD) < 0)


def test_trains_at_twice_the_i_rate():
    early, late = trains([3.0, -1.0, 2.0, 0.0, 1.0, -2.0], rate=2)
    assert clockpath.quadrature_errors_deg(early, late, PERIOD) == \
        pytest.approx([3.0, -1.0, 2.0, 0.0, 1.0, -2.0], abs=1e-9)


def test_a_late_edge_without_a_partner_is_left_out():
    early, late = trains([1.0] * 6)
    errors = clockpath.quadrature_errors_deg(early[2:], late, PERIOD)
    assert errors == pytest.approx([1.0] * 4, abs=1e-9)


def test_a_single_early_edge_is_enough():
    early, late = trains([2.0])
    assert clockpath.quadrature_errors_deg(early, late, PERIOD) == pytest.approx([2.0], abs=1e-9)


@pytest.mark.parametrize("offset", [50.0, -50.0, 90.0, 180.0])
def test_edges_far_from_quadrature_find_no_partner(offset):
    early, late = trains([offset] * 4)
    with pytest.raises(ValueError):
        clockpath.quadrature_errors_deg(early, late, PERIOD)


@pytest.mark.parametrize("early, late, period", [
    ([], [1e-9], PERIOD),
    ([1e-9], [], PERIOD),
    ([1e-9, float("nan")], [1.1e-9], PERIOD),
    ([2e-9, 1e-9], [2.1e-9], PERIOD),
    ([1e-9], [1.1e-9, 1.1e-9], PERIOD),
    ([[1e-9]], [1.1e-9], PERIOD),
    ([1e-9], [1.1e-9], 0.0),
    ([1e-9], [1.1e-9], -PERIOD),
    ([1e-9], [1.1e-9], None),
    ([1e-9], [1.1e-9], float("inf")),
])
def test_garbled_input_raises(early, late, period):
    with pytest.raises(ValueError):
        clockpath.quadrature_errors_deg(early, late, period)
