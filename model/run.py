#!/usr/bin/env python3
"""Behavioural loop from lock with a reference phase step."""
import argparse
import dataclasses
import resource
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fellowphase import measure, spice  # noqa: E402

MODEL = ROOT / "model"
BUILD = ROOT / "build" / "model"

# the divider starts so that its output rises on the fourth I edge, and the
# oscillator starts a quarter cycle before its first rising crossing
FIRST_EDGE_COUNT = 4
DIVIDER_DELAY = 2e-12
CLOCK_HIGH = 0.7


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
    edge_time: float = option(20e-12, "reference rise and fall time (s)")
    max_step: float = option(2e-12, "largest time step (s), which is also the edge resolution")
    limit: float = option(50e-12, "settling limit on the phase error (s)")
    hold_cycles: int = option(40, "reference cycles that must stay within the limit")

    @property
    def lock_voltage(self):
        return self.v0 + (2 * self.divide * self.reference - self.f0) / self.kvco

    @property
    def first_feedback_edge(self):
        return (FIRST_EDGE_COUNT - 0.75) / (self.divide * self.reference) + DIVIDER_DELAY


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


def reference_waveform(parameters, edges):
    half_period = 0.5 / parameters.reference
    ramp = 0.5 * parameters.edge_time
    points = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + half_period
        points += [(edge - ramp, 0.0), (edge + ramp, CLOCK_HIGH),
                   (fall - ramp, CLOCK_HIGH), (fall + ramp, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def write_deck(parameters):
    lock = parameters.lock_voltage
    fields = dict(
        icp=parameters.icp, r2=parameters.r2, c1=parameters.c1, c3=parameters.c3,
        bias_pole=parameters.bias_pole,
        reference=reference_waveform(parameters, reference_edges(parameters)),
        threshold=CLOCK_HIGH / 2,
        f0=parameters.f0, v0=parameters.v0, kvco=parameters.kvco,
        divide=parameters.divide, high_cycles=parameters.divide // 2,
        first_count=parameters.divide + 1 - FIRST_EDGE_COUNT, divider_delay=DIVIDER_DELAY,
        vctrl_start=lock, vc1_start=lock + parameters.c1_offset,
        output_step=1e-10, run_time=parameters.run_time, max_step=parameters.max_step,
        edges_file="edges.txt", wave_file="control.txt",
    )
    return Template((MODEL / "loop.cir").read_text()).substitute(fields)


def digital_edges(path, node):
    """Rising-edge times of one node in an ngspice eprint listing."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    if "Time or Step" not in lines:
        raise spice.SimulationError(f"{path} has no event listing")
    start = lines.index("Time or Step") + 1
    names = []
    while start < len(lines) and lines[start]:
        names.append(lines[start])
        start += 1
    if node not in names:
        raise spice.SimulationError(f"{node} missing from {path}")
    column = names.index(node) + 1

    edges, previous = [], None
    for line in lines[start:]:
        fields = line.split()
        if len(fields) != len(names) + 1:
            continue
        state = fields[column][0]
        if previous == "0" and state == "1":
            edges.append(float(fields[0]))
        previous = state
    if not edges:
        raise spice.SimulationError(f"{node} has no rising edge in {path}")
    return np.array(edges)


def run_loop(parameters, folder=None):
    folder = Path(folder) if folder else BUILD / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {spice.oscillator_library()}\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(folder, "loop", write_deck(parameters))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    reference = digital_edges(folder / "edges.txt", "ref_d")
    feedback = digital_edges(folder / "edges.txt", "fb_d")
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
    return LoopResult(reference, feedback, times, errors, settled, cpu, folder)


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
    result = run_loop(parameters, folder)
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
