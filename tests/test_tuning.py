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


class CurveRunner:
    """A ring whose settled frequency follows one quadratic per band, with search points read
    a set share fast, as short runs after a kick are."""

    def __init__(self, lowest_ghz, search_error=0.01, kvco=5.0, kvco2=-8.0):
        self.lowest_ghz, self.search_error = lowest_ghz, search_error
        self.kvco, self.kvco2 = kvco, kvco2
        self.settle_ns = tuning.SETTLE_NS
        self.points, self.search, self.asked = [], [], []

    def settled_ghz(self, band, vctrl):
        offset = vctrl - tuning.WINDOW_MID_V
        return self.lowest_ghz * tuning.BAND_STEP ** band + self.kvco * offset + self.kvco2 * offset ** 2

    def frequency(self, band, vctrl, search=False):
        self.asked.append((band, vctrl, search))
        ghz = self.settled_ghz(band, vctrl) * (1 + self.search_error if search else 1)
        (self.search if search else self.points).append((band, vctrl, ghz, 1.0, 1.0))
        return ghz, 1.0, 1.0


@pytest.mark.parametrize("lowest_ghz", [2.2, 2.6, 3.3, 4.5, 6.5])
def test_band_search_finds_the_nearest_band(lowest_ghz):
    runner = CurveRunner(lowest_ghz)
    band, seen = tuning.find_band(runner, 6.0)
    at_mid = [runner.settled_ghz(b, tuning.WINDOW_MID_V) for b in range(8)]
    assert band == min(range(8), key=lambda b: abs(at_mid[b] - 6.0))
    assert runner.points == [] and len(runner.search) == len(seen) <= 4


def test_band_search_goes_straight_to_the_predicted_band():
    runner = CurveRunner(2.2)
    band, seen = tuning.find_band(runner, 6.0)
    assert band == 7 and sorted(seen) == [3, 7]


def test_band_search_stops_at_the_top_band():
    band, _ = tuning.find_band(CurveRunner(1.0), 6.0)
    assert band == 7


def test_band_search_fails_on_a_band_that_does_not_rise():
    class Falling(CurveRunner):
        def settled_ghz(self, band, vctrl):
            return 9.0 - 0.5 * band

    with pytest.raises(spice.SimulationError):
        tuning.find_band(Falling(1.0), 6.0)


@pytest.mark.parametrize("search_error", [-0.02, 0.0, 0.02])
def test_lock_voltage_lies_on_the_settled_curve(search_error):
    runner = CurveRunner(3.0, search_error)
    band, vlock, points = tuning.lock_point(runner, 6.0)
    assert runner.settled_ghz(band, vlock) == pytest.approx(6.0, rel=tuning.LOCK_TOLERANCE)
    assert len(points) >= 2 and all(not search for b, v, search in runner.asked[-len(points):])
    assert [(v, ghz) for b, v, ghz, _, _ in runner.points] == points
    assert runner.settle_ns == tuning.LOCK_SETTLE_NS


def test_a_first_hit_still_runs_a_second_point_for_the_slope():
    runner = CurveRunner(3.0)
    vlock, points = tuning.secant_lock(runner, 5, runner.settled_ghz(5, 0.40), 0.40, runner.kvco)
    assert len(points) == 2 and vlock == 0.40
    assert abs(points[1][0] - 0.40) == pytest.approx(tuning.SLOPE_STEP_V)


def test_secant_gives_up_on_a_flat_curve():
    runner = CurveRunner(3.0, kvco=0.0, kvco2=0.0)
    with pytest.raises(spice.SimulationError):
        tuning.secant_lock(runner, 5, 7.0, 0.35, 5.0)


def test_search_points_guide_the_next_plan():
    runner = tuning.Runner("nobench", folder=Path("."), header=None, netlist=None)
    runner.search.append((5, 0.35, 6.0, 1.0, 1.0))
    assert runner.estimate_ghz(6, 0.35) == pytest.approx(6.0 * tuning.BAND_STEP)


def test_probe_above_a_point_keeps_its_periods():
    runner = tuning.Runner("nobench", folder=Path("."), header=None, netlist=None)
    runner.search.append((2, 0.35, 4.0, 1.0, 1.0))
    step, window = runner.plan(2, 0.39, tuning.SEARCH_PERIODS, tuning.FIRST_SEARCH_NS, tuning.LONGEST_STEP_PS)
    assert window * 4.0 >= tuning.SEARCH_PERIODS
    assert step <= 1e3 / (1.5 * 4.0 * tuning.POINTS_PER_CYCLE) + 0.05


def test_a_second_search_reuses_the_first_ones_points():
    runner = CurveRunner(3.0)
    tuning.lock_point(runner, 6.0)
    first = [(b, v) for b, v, search in runner.asked if search and v == tuning.WINDOW_MID_V]
    tuning.lock_point(runner, 4.0)
    again = [(b, v) for b, v, search in runner.asked if search and v == tuning.WINDOW_MID_V]
    assert len(set(again)) == len(again) and set(first) <= set(again)
