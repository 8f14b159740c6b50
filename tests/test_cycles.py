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


CORE = """.subckt fellowphase_core ref fb ck vdd vss
+ vctrl
* phase detector
xpfd ref fb up dn vdd vss pfd
xlpf vctrl vc1 vss lpf
Cw_up up vss {cwire}
XDivN ck fb vdd vss divn
.ends
"""

METERED = """.subckt fellowphase_core ref fb ck vdd vss
+ vctrl
* phase detector
xpfd ref fb up dn vdd_pfd vss pfd
vdd_pfd vdd_pfd vdd 0
xlpf vctrl vc1 vss lpf
Cw_up up vss {cwire}
XDivN ck fb vdd_divn vss divn
vdd_divn vdd_divn vdd 0
.ends
"""


def test_each_block_gets_its_own_supply():
    text, blocks = cycles.metered_core(CORE)
    assert text == METERED
    assert blocks == ["pfd", "divn"]


def test_lines_outside_the_core_are_kept():
    other = ".subckt pfd a b vdd vss\nx1 a b vdd vss inv\n.ends\n"
    text, blocks = cycles.metered_core(other + CORE)
    assert text == other + METERED
    assert blocks == ["pfd", "divn"]


@pytest.mark.parametrize("line", [
    "xpfd ref fb up dn vdd vss pfd m=2",
    "xpfd ref fb up vdd dn vss pfd",
    "xpfd ref fb up dn vss vdd pfd",
    "xpfd vdd fb up dn vdd vss pfd",
    "xpfd ref fb up dn vdd vss pfd $ detector",
    "  xpfd ref fb up dn vdd vss pfd",
    "xpfd pfd",
    "xdivn ck fb vdd vss divn",
    "xpfd ref fb up dn vdd_divn vss pfd",
])
def test_garbled_instances_raise(line):
    with pytest.raises(ValueError):
        cycles.metered_core(CORE.replace("xpfd ref fb up dn vdd vss pfd", line))


def test_a_continued_instance_raises():
    with pytest.raises(ValueError):
        cycles.metered_core(CORE.replace("xlpf vctrl vc1 vss lpf", "xlpf vctrl vc1\n+ vss lpf"))


@pytest.mark.parametrize("text", [
    "",
    CORE.replace("fellowphase_core", "other_core"),
    CORE.replace(".ends\n", ""),
    ".subckt fellowphase_core a vss\nxlpf a b vss lpf\n.ends\n",
])
def test_a_core_without_blocks_raises(text):
    with pytest.raises(ValueError):
        cycles.metered_core(text)


def test_blocks_within_one_percent_pass():
    assert cycles.block_sum(1.0, {"pfd": 0.3, "ring": 0.695}) == pytest.approx(0.995)


@pytest.mark.parametrize("total, blocks", [
    (1.0, {"pfd": 0.3, "ring": 0.68}),
    (1.0, {"pfd": 0.3, "ring": 0.72}),
    (1.0, {}),
    (0.0, {"pfd": 0.0}),
    (float("nan"), {"pfd": 1.0}),
    (1.0, {"pfd": float("nan")}),
])
def test_blocks_that_miss_the_total_fail(total, blocks):
    with pytest.raises(cycles.spice.SimulationError):
        cycles.block_sum(total, blocks)
