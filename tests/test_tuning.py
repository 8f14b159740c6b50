import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice, tuning  # noqa: E402


def curve(volts, f0=6.0e9, v0=0.39, kvco=6.0e9, kvco2=-8.0e9):
    return [(v, (f0 + kvco * (v - v0) + kvco2 * (v - v0) ** 2) / 1e9) for v in volts]


def test_fit_recovers_a_quadratic():
    f0, kvco, kvco2 = tuning.fit_tuning(curve([0.35, 0.37, 0.39, 0.41]), 0.39)
    assert f0 == pytest.approx(6.0e9, rel=1e-9)
    assert kvco == pytest.approx(6.0e9, rel=1e-6)
    assert kvco2 == pytest.approx(-8.0e9, rel=1e-6)


def test_fit_is_taken_about_the_given_voltage():
    f0, kvco, _ = tuning.fit_tuning(curve([0.35, 0.37, 0.39, 0.41]), 0.37)
    assert f0 == pytest.approx(6.0e9 - 6.0e9 * 0.02 - 8.0e9 * 0.02 ** 2, rel=1e-9)
    assert kvco == pytest.approx(6.0e9 + 2 * 8.0e9 * 0.02, rel=1e-6)


def test_two_points_give_a_line():
    f0, kvco, kvco2 = tuning.fit_tuning([(0.30, 5.0), (0.40, 5.6)], 0.30)
    assert (f0, kvco, kvco2) == pytest.approx((5.0e9, 6.0e9, 0.0))


def test_falling_curve_fails():
    with pytest.raises(spice.SimulationError):
        tuning.fit_tuning([(0.30, 5.6), (0.40, 5.0)], 0.35)


@pytest.mark.parametrize("points", [[(0.3, 5.0)], [(0.3, 5.0), (0.3, 5.1)], [(0.3, float("nan")), (0.4, 5.0)],
                                    [(0.3,), (0.4,)], "garbled"])
def test_bad_points_fail(points):
    with pytest.raises(ValueError):
        tuning.fit_tuning(points, 0.35)


def test_lock_voltage_on_the_quadratic():
    volts = tuning.model_lock_voltage(5.9e9, 6.0e9, -8.0e9, 0.39, 6.0e9)
    assert 5.9e9 + 6.0e9 * (volts - 0.39) - 8.0e9 * (volts - 0.39) ** 2 == pytest.approx(6.0e9)
    assert volts == pytest.approx(0.39 + (6 - (36 - 3.2) ** 0.5) / 16, abs=1e-6)


def test_lock_voltage_on_a_line():
    assert tuning.model_lock_voltage(5.94e9, 6.0e9, 0.0, 0.39, 6.0e9) == pytest.approx(0.40)
    assert tuning.model_lock_voltage(6.06e9, 6.0e9, 0.0, 0.39, 6.0e9) == pytest.approx(0.38)


def test_lock_voltage_out_of_reach_fails():
    with pytest.raises(spice.SimulationError):
        tuning.model_lock_voltage(5.0e9, 1.0e9, -1.0e10, 0.39, 6.0e9)


def test_local_slope_uses_the_nearest_points_in_either_order():
    points = [(0.35, 5.70), (0.39, 5.97), (0.394, 6.00), (0.414, 6.10)]
    assert tuning.local_kvco(points, 0.394) == pytest.approx((5.97 - 6.00) / (0.39 - 0.394))
    assert tuning.local_kvco(points[::-1], 0.394) == pytest.approx((5.97 - 6.00) / (0.39 - 0.394))


def test_local_slope_needs_two_voltages():
    with pytest.raises(spice.SimulationError):
        tuning.local_kvco([(0.39, 6.0), (0.39, 6.0)], 0.39)


@pytest.mark.parametrize("kvco, code", [(5.5e9, 5), (11.0e9, 2), (2.75e9, 12), (1.0e9, 15), (50e9, 0)])
def test_pump_code_holds_the_loop_gain(kvco, code):
    assert tuning.pump_code(kvco) == code
