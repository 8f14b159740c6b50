import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow_bench)

PATH = """Startpoint: fbcount.second[3]$_DFF_NN0_
            (rising edge-triggered flip-flop clocked by clk')
Endpoint: fbcount.delta[3]$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
-----------------------------------------------------------------------------
                               4081.73   data required time
                               -2723.01   data arrival time
-----------------------------------------------------------------------------
                               {slack}   slack ({verdict})

"""

COUNTS = "max_slew_violations {}\nmax_capacitance_violations {}\nmax_fanout_violations {}\n"

ROUTE = """violation type: Lef58SpacingEndOfLine
	srcs: net:_2210_ net:_2253_
	bbox = (7.0070, 8.2440) - (7.0330, 8.2620) on Layer M2
violation type: Short
	srcs: net:_0997_ net:_1071_
	bbox = (20.2910, 19.0080) - (20.3170, 19.0260) on Layer M3
"""


def report(*slacks, unit="ps", counts=(0, 0, 0)):
    paths = "".join(PATH.format(slack=f"{slack:.2f}", verdict="MET" if slack >= 0 else "VIOLATED")
                    for slack in slacks)
    return paths + f"time_unit {unit}\n" + COUNTS.format(*counts)


def test_known_report():
    text = report(1358.73, counts=(2, 1, 0))
    assert flow_bench.worst_slack_ns(text, "slow") == pytest.approx(1.35873)
    assert flow_bench.electrical_violations(text, "slow") == 3
    assert flow_bench.route_violations(ROUTE, "route") == 2


def test_clean_route_report_is_empty():
    assert flow_bench.route_violations("", "route") == 0


@pytest.mark.parametrize("slacks", [(19.43, -12.5), (-12.5, 19.43)])
def test_worst_slack_in_either_order(slacks):
    assert flow_bench.worst_slack_ns(report(*slacks), "fast") == pytest.approx(-0.0125)


def test_nanoseconds_are_taken_as_given():
    assert flow_bench.worst_slack_ns(report(0.25, unit="ns"), "fast") == pytest.approx(0.25)


def test_figures_from_a_run_folder(tmp_path):
    (tmp_path / "slack_slow.rpt").write_text(report(1402.05, 1358.73))
    (tmp_path / "slack_fast.rpt").write_text(report(2811.2, counts=(0, 0, 1)))
    (tmp_path / "hold_slow.rpt").write_text(report(28.5, 31.0))
    (tmp_path / "hold_fast.rpt").write_text(report(19.43, 24.04))
    (tmp_path / "5_route_drc.rpt").write_text(ROUTE)
    setup, hold, violations = flow_bench.figures(tmp_path)
    assert setup == pytest.approx({"slow": 1.35873, "fast": 2.8112})
    assert hold == pytest.approx({"slow": 0.0285, "fast": 0.01943})
    assert violations == 3


def test_missing_report_fails(tmp_path):
    (tmp_path / "slack_slow.rpt").write_text(report(1358.73))
    (tmp_path / "slack_fast.rpt").write_text(report(2811.2))
    (tmp_path / "hold_slow.rpt").write_text(report(28.5))
    (tmp_path / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow_bench.BenchError, match="hold_fast.rpt"):
        flow_bench.figures(tmp_path)


@pytest.mark.parametrize("text, message", [
    (report(1358.73).replace("slack (MET)", "slack MET"), "no path slack"),
    (report(1358.73).replace("time_unit ps\n", ""), "time unit"),
    (report(1358.73, unit="us"), "time unit"),
])
def test_garbled_slack_report_fails(text, message):
    with pytest.raises(flow_bench.BenchError, match=message):
        flow_bench.worst_slack_ns(text, "slow")


def test_missing_count_fails():
    text = report(1358.73).replace("max_fanout_violations 0\n", "")
    with pytest.raises(flow_bench.BenchError, match="max_fanout_violations"):
        flow_bench.electrical_violations(text, "slow")


@pytest.mark.parametrize("text", ["[ERROR DRT-0001] routing stopped\n", ROUTE.replace(" on Layer M3", "")])
def test_garbled_route_report_fails(text):
    with pytest.raises(flow_bench.BenchError, match="not a detailed-route DRC report"):
        flow_bench.route_violations(text, "route")
