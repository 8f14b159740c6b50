import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

NEEDED = round(loop.COMPARED * 1e9)
LOG = """grid_at = 1.84567E-08
 Reference value :  4.17000e-07\r1 : condition met: stop  when time > 4.18457E-07
doAnalyses: pause requested
checkpoint = 100
checkpoint = 200
checkpoint = 300
checkpoint = 400
"""


def test_a_record_that_ends_on_the_needed_checkpoint_covers_it():
    assert loop.reached_ns(LOG) == NEEDED


def test_the_last_checkpoint_sets_the_reach():
    assert loop.reached_ns(LOG + "checkpoint = 500\n") == 500


def test_a_run_stopped_before_the_needed_checkpoint_falls_short():
    stopped = LOG.replace("checkpoint = 400\n", "")
    assert loop.reached_ns(stopped) == 300 < NEEDED


def test_a_log_without_checkpoints_reaches_nothing():
    assert loop.reached_ns("grid_at = 1.84567E-08\n") == 0


def test_only_whole_echo_lines_count():
    assert loop.reached_ns("echo checkpoint = 400\nnext checkpoint = 400 ns\n") == 0
