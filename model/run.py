#!/usr/bin/env python3
"""Behavioural loop from lock with a reference phase step, from parameters given by hand."""
import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fellowphase import loopmodel, measure, spice  # noqa: E402

BUILD = ROOT / "build" / "model"

# the divider starts so that its output rises on the fourth I edge, and the
# oscillator starts a quarter cycle before its first rising crossing
FIRST_EDGE_COUNT = 4
DIVIDER_DELAY = 2e-12
RESET_WIDTH = 45e-12

digital_edges = loopmodel.digital_edges


def option(default, text):
    return dataclasses.field(default=default, metadata={"help": text})


@dataclasses.dataclass
class LoopParameters:
    f0: float = option(6.0e9, "ring frequency at v0 (Hz)")
    v0: float = option(0.35, "control voltage for f0 (V)")
    kvco: float = option(5.5e9, "ring gain (Hz/V)")
    icp: float = option(33e-6, "pump current (A)")
    divide: int = option(12, "feedback divider from I, half the total ratio")
    r2: float = option(3.0e3, "filter zero resistor (ohm)")
    c1: float = option(160e-12, "filter integrating capacitor (F)")
    c3: float = option(4.0e-12, "filter shunt capacitor (F)")
    bias_pole: float = option(100e6, "bias-loop pole between vctrl and the oscillator (Hz)")
    phase_step: float = option(250e-12, "reference advance at step_time (s), positive makes feedback lag")
    run_time: float = option(1e-6, "transient length (s)")
    reference: float = option(250e6, "reference frequency (Hz)")
    step_time: float = option(20e-9, "time of the phase step (s)")
    c1_offset: float = option(0.0, "C1 start above the lock voltage (V)")
    max_step: float = option(10e-12, "largest time step (s)")
    limit: float = option(50e-12, "settling limit on the phase error (s)")
    hold_cycles: int = option(40, "reference cycles that must stay within the limit")

    @property
    def lock_voltage(self):
        return self.v0 + (2 * self.divide * self.reference - self.f0) / self.kvco

    @property
    def first_feedback_edge(self):
        return (FIRST_EDGE_COUNT - 0.75) / (self.divide * self.reference) + DIVIDER_DELAY

    def fit(self):
        """The parameters as a fitted loop with an ideal pump and a single bias pole."""
        return loopmodel.LoopFit(
            corner="hand", vdd=0.7, band=0, vlock=self.lock_voltage, model_vlock=self.lock_voltage,
            f0=self.f0, v0=self.v0, kvco=self.kvco, kvco2=0.0, vref=0.25, icp_code=5,
            icp_up=self.icp, icp_dn=self.icp, reset_width=RESET_WIDTH, pump_ripple=0.0,
            r2=self.r2, c1=self.c1, c3=self.c3, bias_slow=1 / (2 * math.pi * self.bias_pole),
            bias_fast=1e-12, bias_share=1.0, divider_delay=DIVIDER_DELAY,
            reference_hz=self.reference, divide=self.divide, ring_hz=2 * self.divide * self.reference)


@dataclasses.dataclass
class LoopResult:
    reference_edges: np.ndarray
    feedback_edges: np.ndarray
    cycle_times: np.ndarray
    errors: np.ndarray
    settled: float
    cpu_seconds: float
    folder: Path


def reference_edges(parameters):
    period = 1.0 / parameters.reference
    count = int((parameters.run_time - parameters.first_feedback_edge) / period)
    edges = parameters.first_feedback_edge + period * np.arange(count)
    edges[edges >= parameters.step_time] -= parameters.phase_step
    return edges


def run_loop(parameters, folder=None):
    folder = Path(folder) if folder else BUILD / "loop"
    lock = parameters.lock_voltage
    result = loopmodel.run(parameters.fit(), folder, "loop", lock, lock + parameters.c1_offset,
                           reference_edges(parameters), parameters.first_feedback_edge,
                           parameters.run_time, parameters.max_step)
    reference, feedback = result.reference_edges, result.feedback_edges
    np.savetxt(folder / "reference_edges.txt", reference)
    np.savetxt(folder / "feedback_edges.txt", feedback)

    times, errors = measure.phase_errors(reference, feedback)
    np.savetxt(folder / "phase_error.txt", np.column_stack([times, errors]))
    after = times >= parameters.step_time
    try:
        settled = measure.settled_time(times[after], errors[after], parameters.limit,
                                       parameters.hold_cycles, origin=parameters.step_time)
    except ValueError:
        settled = None
    return LoopResult(reference, feedback, times, errors, settled, result.cpu_seconds, folder)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Run the behavioural loop from lock with a phase step.")
    defaults = LoopParameters()
    for field in dataclasses.fields(LoopParameters):
        default = getattr(defaults, field.name)
        parser.add_argument("--" + field.name.replace("_", "-"), type=type(default), default=default,
                            help=f"{field.metadata['help']}, default {default:g}")
    parser.add_argument("--folder", type=Path, default=None, help="run folder, default build/model/loop")
    arguments = vars(parser.parse_args(argv))
    folder = arguments.pop("folder")
    return LoopParameters(**arguments), folder


def main(argv=None):
    parameters, folder = parse_arguments(argv)
    try:
        result = run_loop(parameters, folder)
    except (spice.SimulationError, ValueError) as error:
        print(f"model run failed: {error}", file=sys.stderr)
        return 1
    after = result.cycle_times >= parameters.step_time
    errors = result.errors[after]

    print(f"lock_voltage = {parameters.lock_voltage:.4f}")
    print(f"first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"peak_error_ps = {np.max(np.abs(errors)) * 1e12:.1f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.1f}")
    print(f"settled_ns = {result.settled * 1e9:.1f}" if result.settled is not None else "settled_ns = nan")
    print(f"cpu_s = {result.cpu_seconds:.2f}")
    print(f"edges = {result.folder}")
    return 0 if result.settled is not None else 1


if __name__ == "__main__":
    sys.exit(main())
