"""Progress lines on stderr for the long benches, kept apart from their judged stdout."""
import re
import sys
import threading
import time as clock
from contextlib import contextmanager
from pathlib import Path

from fellowphase import tuning

# ngspice in batch mode rewrites this line about once a second of wall time, separated by carriage
# returns. The start-up file of signoff sim sets norefvalue, so a transient says nothing there.
REFERENCE = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")
POLL_SECONDS = 2.0


def say(bench, text):
    print(f"{bench}: {text}", file=sys.stderr, flush=True)


def marks_passed(text, start, every):
    """Simulated times, from start in steps of every, that the transient reported in text has reached."""
    values = [float(value) for value in REFERENCE.findall(text)]
    if not values:
        return []
    reached = max(values)
    marks = []
    mark = start
    while mark <= reached * (1 + 1e-9):
        marks.append(mark)
        mark += every
    return marks


@contextmanager
def transient(bench, log, label, every, stop=None):
    """Say each time the ngspice run writing log passes another `every` seconds of simulated time.

    The log is removed first, because the run opens it afresh and a stale copy would be read as progress."""
    log = Path(log)
    log.unlink(missing_ok=True)
    done = threading.Event()
    started = clock.monotonic()
    said = []

    def follow():
        while True:
            finished = done.is_set()
            try:
                text = log.read_text(errors="replace")
            except FileNotFoundError:
                text = ""
            for mark in marks_passed(text, every, every)[len(said):]:
                said.append(mark)
                minutes = (clock.monotonic() - started) / 60
                total = "" if stop is None else f" of {stop * 1e9:.0f}"
                say(bench, f"{label} at {mark * 1e9:.0f}{total} ns, {minutes:.1f} min")
            if finished:
                return
            done.wait(POLL_SECONDS)

    watcher = threading.Thread(target=follow, daemon=True)
    watcher.start()
    try:
        yield
    finally:
        done.set()
        watcher.join()


class Runner(tuning.Runner):
    """A tuning runner that says each ring point as it is run."""

    def __init__(self, bench, folder=None, header=None, netlist=None):
        super().__init__(bench, folder, header, netlist)
        self.bench = bench

    def frequency(self, band, vctrl, search=False):
        result = super().frequency(band, vctrl, search)
        kind = "search point" if search else "settled point"
        say(self.bench, f"{kind} band {band} at {vctrl:.4f} V: {result[0]:.4f} GHz")
        return result
