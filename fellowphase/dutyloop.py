"""The duty loop of the logic (fp_duty), stepped on decisions that a caller supplies.

A decision is True when the detector says the duty is above 50 %, which moves the code down.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import expm

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "fp_pkg.sv"
REFERENCE_PERIOD = 4e-9
TOP_CODE = 63


def _package_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))


def _width(declaration):
    found = re.search(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", declaration)
    return abs(int(found.group(1)) - int(found.group(2))) + 1 if found else None


def _number(text, width, name, path):
    """Value of a plain decimal or a sized d, h or b literal.

    A sized literal that overflows its size or the declared width is refused, because the tools
    would truncate it with no more than a warning.
    """
    found = re.fullmatch(r"\s*(?:(\d+)\s*'\s*([dDhHbB])\s*([0-9a-fA-F_]+)|(\d+))\s*", text)
    unreadable = ValueError(f"{name} = {text.strip()} in {path} is not a number")
    if not found:
        raise unreadable
    size, base, digits, plain = found.groups()
    try:
        value = int(plain) if plain else int(digits.replace("_", ""), {"d": 10, "h": 16, "b": 2}[base.lower()])
    except ValueError:
        raise unreadable from None
    if size:
        _fit(value, int(size), name, path)
    return _fit(value, width, name, path)


def _fit(value, width, name, path):
    if width is not None and value >> width:
        raise ValueError(f"{name} = {value} in {path} does not fit in {width} bits")
    return value


def package_constant(name, path=PACKAGE):
    """A numeric localparam of the logic's package, so the models here keep the logic's numbers."""
    text = _package_text(path)
    found = re.findall(rf"\blocalparam\b([^;=]*)\b{re.escape(name)}\s*=\s*([^;]*);", text)
    if len(found) != 1:
        raise ValueError(f"{name} is declared {len(found)} times in {path}")
    declaration, value = found[0]
    return _number(value, _width(declaration), name, path)


def package_enum(name, path=PACKAGE):
    """Members of an enum type of the logic's package in their order of declaration, with their values."""
    text = _package_text(path)
    found = re.findall(rf"\btypedef\s+enum\b([^{{}};]*)\{{([^{{}}]*)\}}\s*{re.escape(name)}\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{name} is declared {len(found)} times in {path}")
    declaration, body = found[0]
    width = _width(declaration)

    members, value = {}, -1
    for item in body.split(","):
        member = re.fullmatch(r"\s*(\w+)\s*(?:=(.*))?", item, re.S)
        if not member or member.group(1) in members:
            raise ValueError(f"{name} in {path} has an unreadable or repeated member {item.strip()!r}")
        label = f"{name}::{member.group(1)}"
        if member.group(2) is None:
            value = _fit(value + 1, width, label, path)
        else:
            value = _number(member.group(2), width, label, path)
        if value in members.values():
            raise ValueError(f"{label} in {path} repeats the value {value}")
        members[member.group(1)] = value
    return members


START_CODE = package_constant("TRIM_START")
FIRST_STEP = package_constant("TRIM_STEP")
TIMEOUT = package_constant("DUTY_TIMEOUT")
# a decision every DUTY_WAIT reference cycles, and the code changes one cycle after it
DUTY_WAIT = package_constant("DUTY_WAIT")

# the detector's two-section averages, before rscale and cscale
AVERAGE_OHMS = (18e3, 180e3)
AVERAGE_FARADS = (1e-12, 100e-15)


@dataclass
class Phase:
    code: int
    failed: bool = False
    codes: list = field(default_factory=list)
    decisions: list = field(default_factory=list)


@dataclass
class Result:
    code: int
    failed: bool
    phases: list


def stepper(start=START_CODE):
    """One chop phase as a generator: it yields the code to decide at, takes the decision by send(),
    and returns the Phase when the phase ends."""
    if not 0 <= start <= TOP_CODE:
        raise ValueError(f"start code {start} lies outside 0 to {TOP_CODE}")
    code, step, last, turns = start, FIRST_STEP, None, 0
    phase = Phase(code)

    while len(phase.decisions) < TIMEOUT:
        high = bool((yield code))
        phase.codes.append(code)
        phase.decisions.append(high)

        # a reversal halves the step, and the second one at step 1 ends the phase where it stands
        if last is not None and high != last:
            if step == 1:
                turns += 1
                if turns == 2:
                    phase.code = code
                    return phase
            step = max(step // 2, 1)
        last = high

        # a move past either end stops there, and fails when the code is already there
        target = code - step if high else code + step
        if not 0 <= target <= TOP_CODE:
            end = 0 if high else TOP_CODE
            if code == end:
                phase.code = code
                phase.failed = True
                return phase
            target = end
        code = target

    phase.code = code
    phase.failed = True
    return phase


def converge(decide, start=START_CODE):
    """One chop phase from the start code. decide(code) gives the decision at that code."""
    steps = stepper(start)
    code = next(steps)
    while True:
        try:
            code = steps.send(decide(code))
        except StopIteration as end:
            return end.value


def final(phases):
    """The loop's result from its phases, the last of which may have failed."""
    if phases[-1].failed:
        return Result(phases[-1].code, True, phases)
    return Result((phases[0].code + phases[1].code + 1) >> 1, False, phases)


def trim(decide, start=START_CODE):
    """Both chop phases and the final code. decide(code, chop) gives the decision."""
    first = converge(lambda code: decide(code, 0), start)
    if first.failed:
        return final([first])
    return final([first, converge(lambda code: decide(code, 1), start)])


class Averages:
    """Differential level of one detector's two averaging ladders, stepped exactly for a constant input.

    Both ladders are ideal and equal, so the difference of their outputs obeys the same ladder
    driven by the difference of the two clocks' means.
    """

    def __init__(self, level, rscale=1.0, cscale=1.0):
        (first_r, second_r), (first_c, second_c) = ((value * rscale for value in AVERAGE_OHMS),
                                                    (value * cscale for value in AVERAGE_FARADS))
        self.matrix = np.array([[-1 / (first_r * first_c) - 1 / (second_r * first_c), 1 / (second_r * first_c)],
                                [1 / (second_r * second_c), -1 / (second_r * second_c)]])
        self.state = np.array([level, level], dtype=float)

    def advance(self, level, seconds):
        """Move the state on under a constant input level, and return the comparator side's level."""
        if seconds < 0:
            raise ValueError("time runs forwards only")
        self.state = expm(self.matrix * seconds) @ (self.state - level) + level
        return float(self.state[1])


def lagged(level_at, trips, start=START_CODE, rscale=1.0, cscale=1.0):
    """decide(code, chop) of a detector whose averages are sampled as the logic times its decisions,
    DUTY_WAIT - 1 cycles after each code change, rather than settled."""
    averages = Averages(level_at(start), rscale, cscale)

    def decide(code, chop):
        level = level_at(code)
        high = averages.advance(level, (DUTY_WAIT - 1) * REFERENCE_PERIOD) > trips[chop]
        averages.advance(level, REFERENCE_PERIOD)
        return high

    return decide


def window_mean(time, value, start, stop):
    """Mean of a sampled waveform between two instants, linear between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be one-dimensional and of one length, two points at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time and value must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the record")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(points, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))
