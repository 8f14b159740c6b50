import math
import re

import numpy as np
import pytest

from fellowphase import logicloop, loopmodel, spice

PERIOD = logicloop.PERIOD


def fit(**changes):
    values = dict(corner="tt", vdd=0.7, band=6, vlock=0.32, model_vlock=0.32, f0=6e9, v0=0.32, kvco=8e9,
                  kvco2=0.0, vref=0.25, icp_code=9, icp_up=55e-6, icp_dn=55e-6, reset_width=57e-12,
                  pump_ripple=40e-9, r2=1e3, c1=240e-12, c3=4e-12, bias_slow=1.4e-9, bias_fast=80e-12,
                  bias_share=0.2, divider_delay=22e-12, bias_gain=2.0, bias_hold=16e-6)
    values.update(changes)
    return loopmodel.LoopFit(**values)


def closed(**changes):
    values = dict(fit=fit(), middle_hz=np.array([3.6, 4.0, 4.4, 4.8, 5.3, 5.7, 6.2, 6.7]) * 1e9,
                  vbn=np.linspace(0.209, 0.243, 8), load_gain=-20.0, taps=np.array([0.2, 0.35, 0.5]),
                  preset=np.array([[[1e-10, 0.0], [0.0, 1.6e-3]]] * 3), trim_step=0.002, trim_error=-0.001,
                  window=160e-12, release=315e-9, boost=-1.5e-3, opening=-0.06e-3, bypass_lag=5e-9, hold=16e-6)
    values.update(changes)
    return logicloop.ClosedLoop(**values)


def run_of(events, reference=(), feedback=(), time=(0.0, 1e-6), waves=None):
    events = {name: (np.array(times, dtype=float), np.array(values)) for name, (times, values) in events.items()}
    return logicloop.LogicRun(reference=np.array(reference, dtype=float), feedback=np.array(feedback, dtype=float),
                              events=events, time=np.array(time), waves=waves or {}, cpu_seconds=0.0)


LISTING = """
**** Results Data ****

Time or Step
locked
ready


0.000000000e+00    0s    0s
1.000000000e-06    1s    0s
1.500000000e-06    1s    Us
2.000000000e-06    0s    1s


**** Messages ****
"""


# constants of the logic

def test_logic_constants_come_from_the_package():
    assert logicloop.STATES == ("IDLE", "BIAS", "SEARCH", "EDGE", "WAIT_LOCK", "TRIM", "READY", "FAIL")
    assert (logicloop.BIAS_STATE, logicloop.EDGE_STATE, logicloop.READY, logicloop.FAIL) == (1, 3, 6, 7)
    assert (logicloop.TARGET_COUNT, logicloop.COUNT_CYCLES, logicloop.LOCK_CYCLES) == (64, 64, 64)
    assert (logicloop.CTRL, logicloop.STATUS, logicloop.ICP_LO, logicloop.ICP_HI, logicloop.TRIM,
            logicloop.COUNT) == (0, 1, 2, 3, 4, 5)
    assert logicloop.CTRL_RESET == 0x0106
    assert logicloop.FIRST_BAND == 4
    assert logicloop.STEP_TIME == pytest.approx(16 * PERIOD)
    addresses = {logicloop.CTRL, logicloop.STATUS, logicloop.ICP_LO, logicloop.ICP_HI, logicloop.TRIM, logicloop.COUNT}
    assert logicloop.UNKNOWN_ADDRESS not in addresses


# event listings

def test_read_events_gives_each_node_with_unknown_as_minus_one(tmp_path):
    path = tmp_path / "status.txt"
    path.write_text(LISTING)
    events = logicloop.read_events(path)
    assert list(events) == ["locked", "ready"]
    times, values = events["ready"]
    assert times.tolist() == [0.0, 1e-6, 1.5e-6, 2e-6]
    assert values.tolist() == [0, 0, -1, 1]
    assert events["locked"][1].tolist() == [0, 1, 1, 0]


def test_read_events_without_listing_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("no simulation\n")
    with pytest.raises(spice.SimulationError):
        logicloop.read_events(path)


def test_levels_words_and_rises_of_a_run():
    run = run_of({"band0": ([0, 1e-6, 2e-6, 3e-6], [0, 1, 1, 0]), "band1": ([0, 1e-6, 2e-6, 3e-6], [0, 0, 1, 1]),
                  "band2": ([0, 1e-6, 2e-6, 3e-6], [1, 1, 1, 1])})
    assert run.word("band", 3, 0.5e-6) == 4
    assert run.word("band", 3, 1.5e-6) == 5
    assert run.word("band", 3, 2.5e-6) == 7
    assert run.word("band", 3, 3.5e-6) == 6
    assert run.rises("band0").tolist() == [1e-6]
    assert run.changes("band0").tolist() == [1e-6, 3e-6]
    assert run.rises("band2").size == 0
    assert run.level("band0", -1.0) == 0


# edges

def test_edge_errors_pair_the_nearest_feedback_edge():
    reference = 10e-9 + PERIOD * np.arange(6)
    feedback = np.delete(reference + np.array([30e-12, -20e-12, 0.0, 150e-12, 0.0, 1.0e-9]), 4)
    _, errors = logicloop.edge_errors(reference, feedback, 0.0, 1.0)
    assert errors[[0, 1, 2, 3, 5]] == pytest.approx([30e-12, -20e-12, 0.0, 150e-12, 1.0e-9], abs=1e-15)
    assert math.isnan(errors[4])


def test_edge_errors_mark_a_missing_edge():
    reference = 10e-9 + PERIOD * np.arange(3)
    feedback = np.array([reference[0], reference[2]])
    _, errors = logicloop.edge_errors(reference, feedback, 0.0, 1.0)
    assert errors[0] == 0.0 and errors[2] == 0.0
    assert math.isnan(errors[1])


def test_window_count_takes_each_edge_within_half_a_period():
    reference = 10e-9 + PERIOD * np.arange(100)
    end = reference[90] + 10e-12
    for error in (-1.5e-9, -30e-12, 0.0, 30e-12, 1.5e-9):
        run = run_of({}, reference, reference + error)
        assert logicloop.window_count(run, end) == logicloop.COUNT_CYCLES
    slow = reference[0] + np.arange(100) * PERIOD * 1.02
    assert logicloop.window_count(run_of({}, reference, slow), end) == 63


def test_lock_claim_reads_the_worst_error_and_the_count():
    reference = 10e-9 + PERIOD * np.arange(200)
    feedback = reference + 20e-12
    feedback[150] += 100e-12
    claim = reference[180] + 1e-9
    run = run_of({"locked": ([0.0, claim], [0, 1])}, reference, feedback)
    [(moment, worst, count)] = logicloop.lock_claims(run)
    assert moment == claim
    assert worst == pytest.approx(120e-12, abs=1e-15)
    assert count == logicloop.COUNT_CYCLES
    assert logicloop.bad_claims(run, 100e-12) == [(claim, worst)]
    assert logicloop.bad_claims(run, 160e-12) == []


# bus and control sources

def test_bus_rows_release_reset_and_strobe_from_a_falling_edge():
    rows = logicloop.bus_rows([(1.0e-6, logicloop.CTRL, 0x0105), (1.1e-6, logicloop.STATUS, None)], 2e-6)
    assert rows[0] == (0.0, [0] * len(logicloop.BUS_PORTS))
    assert rows[1][0] == logicloop.RESET_RELEASE and rows[1][1][0] == 1
    moment, values = rows[2]
    assert math.remainder(moment - logicloop.FIRST_EDGE - PERIOD / 2, PERIOD) == pytest.approx(0, abs=1e-15)
    assert 1.0e-6 <= moment < 1.0e-6 + PERIOD
    named = dict(zip(logicloop.BUS_PORTS, values))
    assert named["bus_en"] == 1 and named["bus_we"] == 1
    assert sum(named[f"addr{k}"] << k for k in range(4)) == logicloop.CTRL
    assert sum(named[f"wdata{k}"] << k for k in range(16)) == 0x0105
    assert rows[3][0] == pytest.approx(moment + PERIOD) and rows[3][1][1] == 0
    read = dict(zip(logicloop.BUS_PORTS, rows[4][1]))
    assert read["bus_we"] == 0 and sum(read[f"addr{k}"] << k for k in range(4)) == logicloop.STATUS


def test_bus_rows_refuse_an_access_past_the_end():
    with pytest.raises(ValueError):
        logicloop.bus_rows([(1.999e-6, 0, 1)], 2e-6)


def test_bus_moment_is_the_next_falling_edge():
    falling = logicloop.FIRST_EDGE + 10.5 * PERIOD
    assert logicloop.bus_moment(falling) == pytest.approx(falling)
    assert logicloop.bus_moment(falling - 0.3 * PERIOD) == pytest.approx(falling)
    assert logicloop.bus_moment(falling + 0.1 * PERIOD) == pytest.approx(falling + PERIOD)


def test_control_rows_keep_earlier_values_and_refuse_unknown_ports():
    rows = logicloop.control_rows([(0.0, {"band1": 1, "pre": 1}), (1e-6, {"band1": 0, "en": 1})])
    first, second = (dict(zip(logicloop.OUT_PORTS, values)) for _, values in rows)
    assert first["band1"] == 1 and first["pre"] == 1 and first["en"] == 0
    assert second["band1"] == 0 and second["pre"] == 1 and second["en"] == 1
    with pytest.raises(ValueError):
        logicloop.control_rows([(0.0, {"vctrl": 1})])


def test_ports_match_the_vectors_of_the_wrapper():
    assert len(logicloop.IN_PORTS) == 28 and len(logicloop.OUT_PORTS) == 55
    assert logicloop.IN_PORTS[-1] == "ref" and logicloop.IN_PORTS[0] == "wdata15"
    assert logicloop.OUT_PORTS[-1] == "en" and logicloop.OUT_PORTS[0] == "bus_err"
    assert logicloop.OUT_PORTS.index("state0") == 54 - 34
    assert logicloop.OUT_PORTS.index("trim_i0") == 54 - 15


def test_band_select_picks_each_band():
    values = [10.0 * (band + 1) for band in range(8)]
    expression = logicloop._select(values)
    for band in range(8):
        bits = {f"band{k}_a": (band >> k) & 1 for k in range(3)}
        assert _evaluate(expression, bits) == values[band]


def test_tap_select_takes_tap_two_for_pre_sel_three():
    expression = logicloop._tap_select([0.2, 0.35, 0.5], "{:.3f}")
    for pre_sel, expected in ((0, 0.2), (1, 0.35), (2, 0.5), (3, 0.5)):
        bits = {"pre_sel0_a": pre_sel & 1, "pre_sel1_a": pre_sel >> 1}
        assert _evaluate(expression, bits) == expected


def _evaluate(text, bits):
    """Value of the deck's nested (v(node) > 0.5 ? high : low) for digital levels of the nodes."""
    choice = re.compile(r"\(v\((\w+)\) > 0\.5 \? ")

    def parse(position):
        found = choice.match(text, position)
        if not found:
            number = re.compile(r"[-+0-9.e]+").match(text, position)
            return float(number.group(0)), number.end()
        high, position = parse(found.end())
        assert text.startswith(" : ", position)
        low, position = parse(position + 3)
        assert text[position] == ")"
        return (high if bits[found.group(1)] else low), position + 1

    value, end = parse(0)
    assert end == len(text)
    return value


# closed-loop figures

def test_shape_is_one_at_the_window_middle():
    loop = closed()
    assert loop.shape(0.35) == pytest.approx(1.0)
    assert loop.shape(0.40) == pytest.approx((6e9 + 8e9 * 0.08) / (6e9 + 8e9 * 0.03))


def test_held_load_bias_gives_the_bias_gain():
    loop = closed()
    slope = loop.vbn_slope()
    step = 1e-4

    def frequency(vctrl, vbl):
        target = loop.vbn[5] + slope * math.log(loop.shape(vctrl))
        return loop.middle_hz[5] * loop.shape(vctrl) * (1 + loop.load_gain * (vbl - target))

    settled = loop.vbn[5] + slope * math.log(loop.shape(0.35))
    held = (frequency(0.35 + step, settled) - frequency(0.35, settled)) / step
    static = loop.middle_hz[5] * 8e9 / (6e9 + 8e9 * 0.03)
    assert held == pytest.approx(loop.fit.bias_gain * static, rel=1e-3)


def test_settled_lock_meets_the_target():
    loop = closed()
    for band in (5, 6):
        voltage = loop.settled_lock(band)
        assert loop.middle_hz[band] * loop.shape(voltage) == pytest.approx(6e9, rel=1e-9)


def test_count_and_scale_for_a_held_vctrl():
    loop = closed()
    count = loop.middle_hz[6] / 24 * logicloop.COUNT_CYCLES * PERIOD
    assert logicloop.count_of_band(loop, 6, 0.35) == pytest.approx(count)
    scale = logicloop.scale_for(loop, 0, 66.0, 0.35)
    assert logicloop.count_of_band(loop, 0, 0.35, scale) == pytest.approx(66.0)
    assert logicloop.count_of_band(loop, 1, 0.35, mode=0) == pytest.approx(4.0e9 / 16 * 256e-9)


def test_duty_error_from_the_codes():
    loop = closed()
    events = {f"trim_i{k}": ([0.0], [(40 >> k) & 1]) for k in range(6)}
    events.update({f"trim_q{k}": ([0.0], [(30 >> k) & 1]) for k in range(6)})
    errors, codes = logicloop.duty_error(loop, logicloop.Case("x", 1e-6), run_of(events), 0.5e-6)
    assert codes == (40, 30)
    assert errors == pytest.approx([-0.001 + 8 * 0.002, -0.001 - 2 * 0.002])


def test_loop_close_reads_the_tap():
    moment = logicloop.FIRST_EDGE + 300 * PERIOD
    events = {"pump_en": ([0.0, moment], [0, 1]), "pre_sel0": ([0.0], [0]), "pre_sel1": ([0.0], [1])}
    assert logicloop.loop_close(run_of(events)) == (moment, 2)
    assert logicloop.loop_close(run_of(events), after=moment) == (None, None)


def test_band_change_controls_boost_only_when_asked():
    for boosted in (False, True):
        rows = dict(logicloop.control_rows(logicloop.band_change_controls(boosted)))
        change = logicloop.BAND_CHANGES[0]
        named = dict(zip(logicloop.OUT_PORTS, rows[change]))
        assert named["bias_fast"] == int(boosted)
        assert sum(named[f"band{k}"] << k for k in range(3)) == 7
        assert named["pre"] == 1 and named["pre_sel0"] == 1 and named["div_sel1"] == 1
        assert sum(named[f"trim_i{k}"] << k for k in range(6)) == sum(named[f"trim_q{k}"] << k for k in range(6)) == 32
        back = dict(zip(logicloop.OUT_PORTS, rows[logicloop.BAND_CHANGES[1]]))
        assert back["bias_fast"] == 1


# load-bias release

def test_release_delay_scales_with_rc(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    delay, boost, opening = loopmodel.load_release()
    assert delay == pytest.approx(458e-9)
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.44")
    assert loopmodel.load_release()[0] == pytest.approx(458e-9 * 1.2)
    assert loopmodel.bypass_lag() == pytest.approx(100 * 50e-12 * 1.2)


def test_point_level_reads_the_ring_log(tmp_path):
    (tmp_path / "b5_v3500_search.log").write_text("vbnavg              =  2.323767e-01 from=  8.0e-10 to=  2.0e-09\n")

    class Runner:
        folder, seed = tmp_path, None

    assert loopmodel.point_level(Runner, 5, 0.35, "vbnavg", search=True) == pytest.approx(0.2323767)
    with pytest.raises(spice.SimulationError):
        loopmodel.point_level(Runner, 5, 0.35, "vbnavg")
