import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cycles  # noqa: E402

TRANSISTOR = np.array([250.0, 240.0, 225.0, 205.0, 190.0]) * 1e-12


def test_identical_runs_agree():
    assert cycles.agreement_pct(TRANSISTOR, TRANSISTOR) == pytest.approx(0.0, abs=1e-9)


def test_a_constant_offset_does_not_count():
    assert cycles.agreement_pct(TRANSISTOR, TRANSISTOR + 30e-12) == pytest.approx(0.0, abs=1e-9)


def test_a_doubled_correction_is_one_hundred_percent():
    model = TRANSISTOR[0] + 2 * (TRANSISTOR - TRANSISTOR[0])
    assert cycles.agreement_pct(TRANSISTOR, model) == pytest.approx(100.0)


def test_the_transistor_run_sets_the_scale():
    halved = TRANSISTOR[0] + 0.5 * (TRANSISTOR - TRANSISTOR[0])
    assert cycles.agreement_pct(TRANSISTOR, halved) == pytest.approx(50.0)
    assert cycles.agreement_pct(halved, TRANSISTOR) == pytest.approx(100.0)


@pytest.mark.parametrize("transistor, model", [
    (TRANSISTOR, TRANSISTOR[:-1]),
    (np.full(5, 250e-12), TRANSISTOR),
    (TRANSISTOR, np.array([250e-12, np.nan, 220e-12, 200e-12, 190e-12])),
    (TRANSISTOR, "garbled"),
])
def test_unusable_runs_fail(transistor, model):
    with pytest.raises(ValueError):
        cycles.agreement_pct(transistor, model)


def test_charge_must_follow_the_error():
    charge = np.array([5e-15, 5e-15, -5e-15, -5e-15])
    errors = np.array([100e-12, -100e-12, -100e-12, 100e-12])
    assert list(cycles.wrong_signs(charge, errors)) == [False, True, False, True]


def test_charge_near_zero_is_wrong():
    assert list(cycles.wrong_signs([0.05e-15, 0.6e-15], [50e-12, 26e-12])) == [True, False]


def test_signs_need_one_charge_per_cycle():
    with pytest.raises(ValueError):
        cycles.wrong_signs([1e-15, 2e-15], [50e-12])


def test_clock_edges_are_counted_per_window():
    clock = np.arange(1, 40) * 1e-9
    counts = cycles.count_between(clock, np.array([0.5e-9, 12.5e-9]), np.array([12.5e-9, 23.5e-9]))
    assert list(counts) == [12, 11]
