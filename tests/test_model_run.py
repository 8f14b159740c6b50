import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import run  # noqa: E402

LISTING = """
**** Results Data ****

Time or Step
ref_d
fb_d


0.000000000e+00    0s    0s
1.000000000e-09    1s    0s
1.200000000e-09    1s    1s
3.000000000e-09    0s    1s
3.200000000e-09    0s    Us
5.000000000e-09    1s    1s
5.300000000e-09    1s    0s
5.400000000e-09    1s    1s
"""


def write(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    return path


def test_rising_edges_by_column(tmp_path):
    path = write(tmp_path, LISTING)
    assert np.allclose(run.digital_edges(path, "ref_d"), [1.0e-9, 5.0e-9])
    assert np.allclose(run.digital_edges(path, "fb_d"), [1.2e-9, 5.4e-9])


def test_unknown_state_is_not_an_edge(tmp_path):
    path = write(tmp_path, LISTING)
    assert 5.0e-9 not in run.digital_edges(path, "fb_d")


def test_missing_node_fails(tmp_path):
    with pytest.raises(run.spice.SimulationError):
        run.digital_edges(write(tmp_path, LISTING), "up")


def test_garbled_listing_fails(tmp_path):
    with pytest.raises(run.spice.SimulationError):
        run.digital_edges(write(tmp_path, "ref_d fb_d\n1 2 3\n"), "ref_d")


def test_node_without_edges_fails(tmp_path):
    flat = LISTING.split("1.000000000e-09")[0]
    with pytest.raises(run.spice.SimulationError):
        run.digital_edges(write(tmp_path, flat), "ref_d")


def test_lock_voltage_moves_with_f0():
    assert run.LoopParameters().lock_voltage == pytest.approx(0.35)
    assert run.LoopParameters(f0=5.945e9).lock_voltage == pytest.approx(0.36)
    assert run.LoopParameters(f0=6.055e9).lock_voltage == pytest.approx(0.34)


def test_reference_advances_after_the_step():
    parameters = run.LoopParameters(run_time=40e-9, step_time=20e-9, phase_step=250e-12)
    edges = run.reference_edges(parameters)
    early, late = edges[edges < 20e-9], edges[edges >= 20e-9]
    assert early[0] == pytest.approx(parameters.first_feedback_edge)
    assert np.allclose(np.diff(early), 4e-9)
    assert late[0] - early[-1] == pytest.approx(4e-9 - 250e-12)


def test_hand_parameters_become_a_fit():
    parameters = run.LoopParameters(icp=40e-6, bias_pole=50e6)
    fit = parameters.fit()
    assert fit.icp == pytest.approx(40e-6)
    assert fit.ratio == 24
    assert fit.ring_hz == pytest.approx(6e9)
    assert fit.bias_share == 1.0
    assert fit.bias_slow == pytest.approx(1 / (2 * np.pi * 50e6))
    assert fit.ring_frequency(parameters.lock_voltage) == pytest.approx(6e9)
