import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fellowphase import spice  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("asap7") / "fellowphase" / "base"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
UNIT = re.compile(r"^time_unit (\S+)\s*$", re.M)
NANOSECONDS = {"ps": 1e-3, "ns": 1.0}
ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
KIND = re.compile(r"^\s*violation type: \S", re.M)
BOX = re.compile(r"^\s*bbox = .* on Layer \S+\s*$", re.M)


class BenchError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{Path(path).name}: {error.strerror}") from error


def worst_slack_ns(text, label):
    units = UNIT.findall(text)
    if len(units) != 1 or units[0] not in NANOSECONDS:
        raise BenchError(f"{label} gives no single time unit of ps or ns")
    slacks = [float(value) for value in SLACK.findall(text)]
    if not slacks:
        raise BenchError(f"{label} holds no path slack")
    return min(slacks) * NANOSECONDS[units[0]]


def electrical_violations(text, label):
    total = 0
    for name in ELECTRICAL:
        found = re.findall(rf"^{name} (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{label} has no single {name} line")
        total += int(found[0])
    return total


def route_violations(text, label):
    # the detailed router leaves its report empty when the routing is clean
    if not text.strip():
        return 0
    kinds = len(KIND.findall(text))
    if kinds == 0 or kinds != len(BOX.findall(text)):
        raise BenchError(f"{label} is not a detailed-route DRC report")
    return kinds


def run_flow(folder):
    log = folder / "flow.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run([str(SCRIPT), str(folder)], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"{SCRIPT.name}: {error}") from error
    if result.returncode != 0:
        tail = "\n".join(read(log).splitlines()[-20:])
        raise BenchError(f"{SCRIPT.name} exited with {result.returncode}\n{tail}")


def figures(reports):
    """Worst setup and hold slack over the slow and fast sessions, and the violation count."""
    setup, hold, violations = {}, {}, route_violations(read(reports / "5_route_drc.rpt"), "5_route_drc.rpt")
    for corner in ("slow", "fast"):
        name = f"slack_{corner}.rpt"
        text = read(reports / name)
        setup[corner] = worst_slack_ns(text, name)
        violations += electrical_violations(text, name)
        name = f"hold_{corner}.rpt"
        hold[corner] = worst_slack_ns(read(reports / name), name)
    return setup, hold, violations


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "dev" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(folder)
        setup, hold, violations = figures(folder / "reports" / DESIGN)
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)

    # the rows take the worse corner, because input paths meet hold tighter at the slow one
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"violations = {violations}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
