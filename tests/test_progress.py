import pytest

from fellowphase import progress

LOG = ("Initial Transient Solution\n"
       " Reference value :  9.45229e-08\r Reference value :  2.11032e-07\r Reference value :  1.93408e-07\r")


def test_every_mark_the_run_has_passed_is_said_once():
    assert progress.marks_passed(LOG, 100e-9, 100e-9) == pytest.approx([100e-9, 200e-9])


def test_a_log_before_the_transient_has_no_marks():
    assert progress.marks_passed("Initial Transient Solution\n", 100e-9, 100e-9) == []


def test_a_mark_reached_exactly_counts():
    assert progress.marks_passed(" Reference value :  3.00000e-07\r", 100e-9, 100e-9) == pytest.approx(
        [100e-9, 200e-9, 300e-9])
