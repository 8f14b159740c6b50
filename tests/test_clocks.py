import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import clocks  # noqa: E402

PERIOD = 100e-12
REFERENCE = np.arange(40) * PERIOD


def test_clean_train_has_no_errors():
    assert clocks.edge_errors(REFERENCE, REFERENCE + 30e-12) == 0


def test_delay_longer_than_a_period():
    assert clocks.edge_errors(REFERENCE, np.arange(-3, 38) * PERIOD + 230e-12) == 0


def test_missed_edge_counts_once():
    edges = np.delete(REFERENCE + 30e-12, 17)
    assert clocks.edge_errors(REFERENCE, edges) == 1


def test_extra_edge_counts_once():
    edges = np.sort(np.append(REFERENCE + 30e-12, 17.6 * PERIOD))
    assert clocks.edge_errors(REFERENCE, edges) == 1


@pytest.mark.parametrize("phase", [0, 1])
def test_divided_train_in_either_phase(phase):
    edges = REFERENCE[phase::2] + 40e-12
    assert clocks.edge_errors(REFERENCE, edges, ratio=2) == 0


def test_undivided_train_fails_a_ratio_of_two():
    assert clocks.edge_errors(REFERENCE, REFERENCE + 40e-12, ratio=2) == 18


def test_train_divided_by_three_fails_a_ratio_of_two():
    assert clocks.edge_errors(REFERENCE, REFERENCE[::3] + 40e-12, ratio=2) > 5


def test_silent_output_counts_every_window():
    assert clocks.edge_errors(REFERENCE, []) == 39


@pytest.mark.parametrize("reference, edges, ratio", [
    (REFERENCE[:2], REFERENCE[:2], 1),
    (REFERENCE[::-1], REFERENCE, 1),
    (REFERENCE, [0.0, np.nan], 1),
    (REFERENCE, REFERENCE, 0),
    (REFERENCE, REFERENCE, True),
    (REFERENCE.reshape(4, 10), REFERENCE, 1),
])
def test_bad_input_fails(reference, edges, ratio):
    with pytest.raises(ValueError):
        clocks.edge_errors(reference, edges, ratio)


class FixedRunner:
    """Ring points with set I and Q frequencies, recording the points it is asked to run."""

    def __init__(self, answers):
        self.answers = answers
        self.points = []
        self.iq = {}
        self.asked = []

    def frequency(self, band, vctrl):
        self.asked.append((band, vctrl))
        ghz, iq = self.answers[(band, vctrl)]
        self.points.append((band, vctrl, ghz, 1.0, 1.0))
        self.iq[(band, vctrl)] = iq
        return ghz, 1.0, 1.0


def test_ring_points_at_half_rate_pass():
    runner = FixedRunner({(0, 0.2): (4.0, (2.0, 2.0)), (7, 0.5): (8.0, (4.0, 4.0))})
    assert clocks.ring_divide_errors(runner, [(0, 0.2), (7, 0.5)]) == []


def test_undivided_point_counts_i_and_q():
    runner = FixedRunner({(0, 0.2): (4.0, (4.0, 4.0)), (7, 0.5): (8.0, (4.0, 4.0))})
    assert len(clocks.ring_divide_errors(runner, [(0, 0.2), (7, 0.5)])) == 2


def test_silent_divider_is_an_error():
    runner = FixedRunner({(3, 0.2): (5.0, (float("nan"), 2.5))})
    assert len(clocks.ring_divide_errors(runner, [(3, 0.2)])) == 1


def test_point_already_run_is_not_run_again():
    runner = FixedRunner({(7, 0.5): (8.0, (4.0, 4.0)), (3, 0.2): (5.0, (2.5, 2.5))})
    runner.frequency(7, 0.5)
    clocks.ring_divide_errors(runner, [(7, 0.5), (3, 0.2)])
    assert runner.asked == [(7, 0.5), (3, 0.2)]
