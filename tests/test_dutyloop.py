import math

import numpy as np
import pytest

from fellowphase import dutybench, dutyloop


def linear(crossing, offsets=(0.0, 0.0), slope=0.2):
    """Decisions of a detector on a duty of 50 % + slope * (code - crossing), tripping at offsets[chop] %."""
    return lambda code, chop: 50 + slope * (code - crossing) > 50 + offsets[chop]


def steps(codes):
    return [later - earlier for earlier, later in zip(codes, codes[1:])]


# zero offset

@pytest.mark.parametrize("crossing", [3.4, 17.5, 20.75, 31.1, 32.2, 34.25, 40.9, 55.6])
def test_zero_offset_ends_on_a_code_next_to_the_crossing(crossing):
    result = dutyloop.trim(linear(crossing))
    assert not result.failed
    assert result.code in (math.floor(crossing), math.ceil(crossing))


def test_zero_offset_ends_beyond_the_crossing_seen_from_the_start():
    # the second reversal at step 1 is taken on the far side, so the nearer code is not always chosen
    assert dutyloop.trim(linear(34.25)).code == 35
    assert dutyloop.trim(linear(20.75)).code == 20


def test_both_phases_agree_without_offset():
    result = dutyloop.trim(linear(27.6))
    assert [phase.code for phase in result.phases] == [27, 27]
    assert result.code == 27


# offsets

@pytest.mark.parametrize("crossing, offset", [(34.5, 0.6), (34.5, -0.6), (29.3, 1.0), (29.3, -1.0), (40.2, 2.2)])
def test_opposite_offsets_cancel_in_the_mean(crossing, offset):
    plain = dutyloop.trim(linear(crossing))
    chopped = dutyloop.trim(linear(crossing, (offset, -offset)))
    phase_a, phase_b = chopped.phases
    shift = offset / 0.2
    assert abs(phase_a.code - (crossing + shift)) <= 1
    assert abs(phase_b.code - (crossing - shift)) <= 1
    assert abs(chopped.code - plain.code) <= 1
    assert not chopped.failed


def test_mean_rounds_half_up():
    result = dutyloop.trim(lambda code, chop: code > (30.5, 34.5)[chop])
    assert [phase.code for phase in result.phases] == [30, 35]
    assert result.code == 33


def test_one_sided_offset_is_not_cancelled():
    plain = dutyloop.trim(linear(30.0))
    shifted = dutyloop.trim(linear(30.0, (1.0, 1.0)))
    assert shifted.code - plain.code in (4, 5, 6)


# step

def test_step_halves_at_each_reversal():
    phase = dutyloop.converge(lambda code: code > 44.3)
    moves = steps(phase.codes)
    assert moves[0] == 8
    size = 8
    for earlier, later in zip(moves, moves[1:]):
        if (earlier > 0) != (later > 0):
            size = max(size // 2, 1)
        assert abs(later) == size
    assert [abs(move) for move in moves] == [8, 8, 4, 2, 1, 1, 1]


def test_phase_ends_on_the_second_reversal_at_step_one():
    phase = dutyloop.converge(lambda code: code > 44.3)
    assert phase.codes == [32, 40, 48, 44, 46, 45, 44, 45]
    assert phase.code == 45
    assert phase.decisions == [False, False, True, False, True, True, False, True]


# limits and time-out

@pytest.mark.parametrize("crossing, codes", [(70.0, [32, 40, 48, 56, 63]), (-5.0, [32, 24, 16, 8, 0])])
def test_limit_gives_duty_fail(crossing, codes):
    result = dutyloop.trim(linear(crossing))
    assert result.failed
    assert result.phases[0].codes == codes
    assert result.code == codes[-1]
    assert len(result.phases) == 1


def test_move_past_the_end_stops_there_and_can_turn():
    result = dutyloop.trim(linear(60.4))
    assert result.phases[0].codes[:6] == [32, 40, 48, 56, 63, 59]
    assert not result.failed
    assert result.code in (60, 61)


def test_limit_in_the_second_phase_fails_with_its_code():
    result = dutyloop.trim(linear(30.0, (0.0, -7.0)))
    assert result.failed
    assert [phase.failed for phase in result.phases] == [False, True]
    assert result.code == 0


def test_time_out_gives_duty_fail():
    # three reversals bring the step to 1, the code then walks down to 2 and turns once, and every later
    # decision says low, so it climbs one code a decision and cannot reach the top within the limit
    script = iter([False, True, False, True] + [True] * 35 + [False] * 100)
    phase = dutyloop.converge(lambda code: next(script))
    assert phase.failed
    assert len(phase.decisions) == dutyloop.TIMEOUT
    assert 0 < phase.code < dutyloop.TOP_CODE


def test_constants_come_from_the_package():
    assert (dutyloop.START_CODE, dutyloop.FIRST_STEP, dutyloop.TIMEOUT) == (32, 8, 64)
    assert dutyloop.DUTY_WAIT == dutyloop.package_constant("DUTY_WAIT")


def test_package_constants_of_the_logic():
    assert dutyloop.package_constant("CTRL_RESET") == 0x0106
    assert dutyloop.package_constant("ADDR_STATUS") == 1
    assert dutyloop.package_constant("TARGET") == 64
    with pytest.raises(ValueError, match="0 times"):
        dutyloop.package_constant("NO_SUCH_CONSTANT")


def test_package_constant_reads_sized_and_plain_literals(tmp_path):
    path = tmp_path / "fp_pkg.sv"
    path.write_text("package fp_pkg;\n  // localparam int DUTY_WAIT = 7;\n  localparam int DUTY_WAIT = 16;\n"
                    "  localparam logic [5:0] TRIM_START = 6'd32;\n  localparam logic [15:0] CTRL_RESET = 16'h01_06;\n"
                    "  localparam logic [1:0] TAP_HIGH = 2'b10;\nendpackage\n")
    assert dutyloop.package_constant("DUTY_WAIT", path) == 16
    assert dutyloop.package_constant("TRIM_START", path) == 32
    assert dutyloop.package_constant("CTRL_RESET", path) == 0x0106
    assert dutyloop.package_constant("TAP_HIGH", path) == 2


@pytest.mark.parametrize("body, message", [
    ("localparam int DUTY_WAIT = 16;\n  localparam int DUTY_WAIT = 32;", "2 times"),
    ("localparam int DUTY_TIMEOUT = 64;", "0 times"),
    ("localparam int DUTY_WAIT = DUTY_TIMEOUT / 2;", "not a number"),
    ("localparam logic [5:0] DUTY_WAIT = 6'd3f;", "not a number"),
    ("localparam int DUTY_WAIT = 4'h10;", "does not fit in 4 bits"),
    ("localparam logic [3:0] DUTY_WAIT = 8'd32;", "does not fit in 4 bits"),
])
def test_package_constant_fails_on_a_garbled_package(tmp_path, body, message):
    path = tmp_path / "fp_pkg.sv"
    path.write_text(f"package fp_pkg;\n  {body}\nendpackage\n")
    with pytest.raises(ValueError, match=message):
        dutyloop.package_constant("DUTY_WAIT", path)


def test_missing_package_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        dutyloop.package_constant("DUTY_WAIT", tmp_path / "fp_pkg.sv")
    with pytest.raises(ValueError, match="cannot read"):
        dutyloop.package_enum("state_t", tmp_path / "fp_pkg.sv")


def test_package_enum_of_the_logic():
    states = dutyloop.package_enum("state_t")
    assert list(states) == ["IDLE", "BIAS", "SEARCH", "EDGE", "WAIT_LOCK", "TRIM", "READY", "FAIL"]
    assert states["READY"] == 6
    with pytest.raises(ValueError, match="0 times"):
        dutyloop.package_enum("mode_t")


def test_package_enum_counts_on_from_the_last_value(tmp_path):
    path = tmp_path / "fp_pkg.sv"
    path.write_text("package fp_pkg;\n  typedef enum logic [2:0] {\n    A,\n    B = 3'd4,\n    C\n  } step_t;\n"
                    "endpackage\n")
    assert dutyloop.package_enum("step_t", path) == {"A": 0, "B": 4, "C": 5}


@pytest.mark.parametrize("members, message", [
    ("A = 2'd1, B = 2'd1", "repeats the value 1"),
    ("A = 2'd3, B", "does not fit in 2 bits"),
    ("A, A", "repeated member"),
    ("A = 2'd1 + 1", "not a number"),
])
def test_package_enum_fails_on_a_garbled_type(tmp_path, members, message):
    path = tmp_path / "fp_pkg.sv"
    path.write_text(f"package fp_pkg;\n  typedef enum logic [1:0] {{{members}}} step_t;\nendpackage\n")
    with pytest.raises(ValueError, match=message):
        dutyloop.package_enum("step_t", path)


def test_start_outside_the_range_fails():
    with pytest.raises(ValueError, match="start code"):
        dutyloop.converge(lambda code: True, start=64)


# the stepper driven from outside, as a testbench that decides both outputs in one run does

def test_stepper_follows_the_same_path_as_converge():
    decide = lambda code: code > 21.4
    steps = dutyloop.stepper()
    codes = [next(steps)]
    try:
        while True:
            codes.append(steps.send(decide(codes[-1])))
    except StopIteration as end:
        phase = end.value
    assert codes == phase.codes
    assert phase == dutyloop.converge(decide)


# averages over a window

def trapezoid(time, period, duty, edge, high=0.7):
    """Clock with linear edges whose mid-level crossings sit at k * period and (k + duty) * period."""
    starts = period * np.arange(-1, int(time[-1] / period) + 2)
    corners = np.column_stack((starts - edge / 2, starts + edge / 2,
                               starts + duty * period - edge / 2, starts + duty * period + edge / 2))
    levels = np.tile([0.0, high, high, 0.0], (starts.size, 1))
    return np.interp(time, corners.ravel(), levels.ravel())


def uneven(stop, seed=3):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3e-12, 2e-12, int(stop / 0.3e-12) + 10))))
    return np.append(time[time < stop], stop)


@pytest.mark.parametrize("duty, offset", [(0.43, 0.0), (0.5, 0.17e-9), (0.571, 0.29e-9)])
def test_mean_of_a_clock_over_one_period_is_its_duty(duty, offset):
    period = 1 / 3e9
    time = uneven(4 * period)
    value = trapezoid(time, period, duty, 15e-12)
    assert dutyloop.window_mean(time, value, offset, offset + period) == pytest.approx(0.7 * duty, abs=1e-4)


def test_mean_of_a_ramp_is_half_its_end():
    time = np.linspace(0.0, 1.0, 11)
    assert dutyloop.window_mean(time, time, 0.0, 1.0) == pytest.approx(0.5, abs=1e-12)
    assert dutyloop.window_mean(time, time, 0.25, 0.75) == pytest.approx(0.5, abs=1e-12)
    assert dutyloop.window_mean(time, time, 0.0, 0.5) == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(0.6, 0.4), (0.5, 0.5), (-0.1, 0.5), (0.2, 1.2)])
def test_mean_over_a_bad_window_fails(start, stop):
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="window"):
        dutyloop.window_mean(time, time, start, stop)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [2.0, 3.0]]),
])
def test_mean_of_a_garbled_record_fails(time, value):
    with pytest.raises(ValueError):
        dutyloop.window_mean(time, value, 0.1, 0.9)


# averages

def step_left(seconds, slow, fast):
    """Part of a step still to come at the output of a two-pole ladder, from its two time constants."""
    return (slow * np.exp(-seconds / slow) - fast * np.exp(-seconds / fast)) / (slow - fast)


@pytest.mark.parametrize("scale, slow, fast", [(1.0, 24.64e-9, 13.15e-9), (1.2, 35.48e-9, 18.94e-9)])
def test_averages_follow_a_step_with_their_two_poles(scale, slow, fast):
    for seconds in (10e-9, 60e-9, 256e-9):
        averages = dutyloop.Averages(0.0, scale, scale)
        assert averages.advance(1.0, seconds) == pytest.approx(1 - step_left(seconds, slow, fast), abs=2e-3)


def test_averages_add_up_over_split_intervals():
    whole, split = dutyloop.Averages(0.2), dutyloop.Averages(0.2)
    split.advance(-0.1, 13e-9)
    assert split.advance(-0.1, 47e-9) == pytest.approx(whole.advance(-0.1, 60e-9), abs=1e-12)


def test_averages_hold_a_settled_level():
    averages = dutyloop.Averages(0.03)
    assert averages.advance(0.03, 1e-6) == pytest.approx(0.03, abs=1e-15)
    with pytest.raises(ValueError):
        averages.advance(0.03, -1e-9)


def test_lagged_decisions_match_settled_ones_for_a_slow_loop(monkeypatch):
    monkeypatch.setattr(dutyloop, "DUTY_WAIT", 1000)
    level = lambda code: 0.003 * (code - 29.6)
    settled = dutyloop.trim(lambda code, chop: level(code) > 0.0)
    slow = dutyloop.trim(dutyloop.lagged(level, (0.0, 0.0)))
    assert slow == settled


def test_lagged_decisions_overshoot_at_half_the_logic_rate(monkeypatch):
    # at ss the averages trail the steps of 8 by about four codes after 15 cycles, so a flip level at
    # code 53 is passed and the code runs to the top before it turns, while 31 cycles are nearly settled
    level = lambda code: 0.003 * (code - 53.0)
    settled = dutyloop.trim(lambda code, chop: level(code) > 0.0)
    paced = dutyloop.trim(dutyloop.lagged(level, (0.0, 0.0), rscale=1.2, cscale=1.2))
    monkeypatch.setattr(dutyloop, "DUTY_WAIT", 16)
    rushed = dutyloop.trim(dutyloop.lagged(level, (0.0, 0.0), rscale=1.2, cscale=1.2))
    assert settled.phases[0].codes[:5] == paced.phases[0].codes[:5] == [32, 40, 48, 56, 52]
    assert rushed.phases[0].codes[:6] == [32, 40, 48, 56, 63, 59]
    assert settled.code == paced.code == rushed.code == 54


# end gate of the clock path runs

@pytest.mark.parametrize("output", dutybench.OUTPUTS)
@pytest.mark.parametrize("count", [0, 5, 13])
def test_edge_end_closes_the_divider_clock_edge(output, count):
    # the deck rounds the clock timing to a few digits, which moves the edge by well under 1 fs
    end = dutybench.edge_end(output, count)
    assert end == pytest.approx(dutybench.divider_edge(output, count) + dutybench.EDGE / 2, abs=1e-15)


def test_edge_end_puts_q_half_a_ck_period_after_i():
    assert dutybench.edge_end("q", 4) - dutybench.edge_end("i", 4) == pytest.approx(dutybench.CK_PERIOD / 2, abs=1e-15)
    assert dutybench.edge_end("i", 5) - dutybench.edge_end("i", 4) == pytest.approx(dutybench.CK_PERIOD, abs=1e-15)
