"""Deck assembly and ngspice runs for the benches.

Under signoff the corner header and the cell netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it (design work, make targets) the same two files are
written here from the corner table and circuits/, so one bench serves both.
"""
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
KIT_CELLS = KIT / "netlist" / "asap7sc7p5t_28_R.sp"
OSCILLATOR_SOURCE = ROOT / "model" / "vco.va"
OSCILLATOR_LIBRARY = ROOT / "build" / "model" / "vco.osdi"

CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=-40, rscale=0.8, cscale=0.8),
}
CWIRE = 0.15e-15


class SimulationError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_vdd():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[corner_name()]["vdd"]


def corner_param(name):
    key = "SIGNOFF_" + name.upper()
    if key in os.environ:
        return float(os.environ[key])
    return CORNERS[corner_name()][name]


def longest_step():
    """Longest transient step in seconds for a run with the ring's edges in it.

    A longer step stops runs on "timestep too small" where a converter or divider edge makes a
    Newton iterate NaN, which every retry then starts from; at ff that happens at 2 ps, even with gear
    (design note "Why steps above 2 ps stop the clock-path runs")."""
    return 1.5e-12 if corner_name() == "ff" else 2e-12


def cpu_seconds():
    """CPU time of this process and its finished children (user and system), the figure that every
    bench prints as cpu_s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def workdir(bench):
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "dev" / bench / corner_name()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _own_header(folder, corner, cwire):
    spec = CORNERS[corner]
    # SIGNOFF_VDD, _TEMP, _RSCALE and _CSCALE cross the corner here as signoff's --at does
    text = (f"* {corner}\n"
            f".include {KIT}/models/ngspice/7nm_{spec['process']}.pm\n"
            f".option seed=1\n.temp {corner_param('temp'):g}\n.param vdd={corner_vdd():g}\n"
            f".param rscale={corner_param('rscale'):g}\n.param cscale={corner_param('cscale'):g}\n"
            f".param cwire={cwire}\n")
    path = folder / "header.spice"
    path.write_text(text)
    return path


def kit_subckt(name):
    """One cell's subcircuit from the kit's SPICE netlist, with its parasitic sub-blocks."""
    prefix = (f".subckt pm_{name.lower()}%", f".subckt {name.lower()} ")
    lines, inside, found = [], False, False
    with open(KIT_CELLS) as handle:
        for line in handle:
            low = line.lower()
            if not inside and low.startswith(prefix):
                inside = True
                found = found or low.startswith(prefix[1])
            if inside:
                if line[:1] in "Mm":
                    line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
                lines.append(line)
                if low.startswith(".ends"):
                    inside = False
                    if found:
                        break
    if not found:
        raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
    return "".join(lines)


def _own_netlist(folder, cells):
    parts = []
    for cell in cells:
        own = ROOT / "circuits" / f"{cell}.sp"
        parts.append(own.read_text() if own.exists() else kit_subckt(cell))
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def prepare(bench, cells, cwire=None):
    """Run folder, header and netlist paths for a bench over the given cells."""
    folder = workdir(bench)
    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        header = _own_header(folder, corner_name(), CWIRE if cwire is None else cwire)
        netlist = _own_netlist(folder, cells)
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {KIT}/models/osdi/bsimcmg.osdi\n")
    return folder, header, netlist


_FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters",
                    re.I | re.M)
DONE = "bench_run_complete"


def run(folder, name, deck, timeout=None):
    """Run one deck; its control block must echo DONE after the last analysis.

    Returns the log text. Raises SimulationError on any error line, a missing
    completion marker or a non-zero exit, and before the run on a joined netlist
    under mismatch (refuse_joined_mismatch).
    """
    refuse_joined_mismatch(deck, folder, name)
    # wrdata prints six digits by default, which merges time points a few fs apart near a hard edge
    deck = deck.replace("\n.control\n", "\n.control\nset numdgt=12\n", 1)
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = _FATAL.search(text)
    if proc.returncode != 0 or bad or DONE not in text:
        why = bad.group(0) if bad else f"exit {proc.returncode}, marker {'present' if DONE in text else 'missing'}"
        raise SimulationError(f"{name}: {why} (log {log})")
    return text


def oscillator_library():
    """The behavioural oscillator compiled by OpenVAF, rebuilt when its source is newer."""
    return compiled(OSCILLATOR_SOURCE, OSCILLATOR_LIBRARY)


def compiled(source, library=None):
    """A Verilog-A module compiled by OpenVAF into build/, rebuilt when its source is newer."""
    source = Path(source)
    library = Path(library) if library else ROOT / "build" / "va" / (source.stem + ".osdi")
    if not library.exists() or library.stat().st_mtime < source.stat().st_mtime:
        library.parent.mkdir(parents=True, exist_ok=True)
        # corners run at once, so each builds its own file and renames it into place
        partial = library.with_name(f"{library.stem}.{os.getpid()}.partial")
        subprocess.run(["openvaf", str(source), "-o", str(partial)], check=True,
                       stdout=subprocess.DEVNULL)
        os.replace(partial, library)
    return library


def read_table(path):
    """Columns written by ngspice wrdata: time, value pairs for each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} is empty")
    time = data[:, 0]

    # ngspice can write a breakpoint or the stop time twice, and the later copy is kept
    step = np.diff(time)
    if np.any(step < 0):
        raise SimulationError(f"{path}: time runs backwards")
    keep = np.append(step > 0, True)
    return time[keep], data[keep][:, 1::2]


def measures(text, names):
    """Values of named .meas results in a log; a missing or failed one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not found:
            raise SimulationError(f"measure {name} missing or failed")
        values[name] = float(found[-1])
    return values


_DEVICE = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)
# first line of every joined netlist, read back by refuse_joined_mismatch
JOINED_MARK = "* parallel devices joined by merge_parallel, valid at vtmm=0 only"


def merge_parallel(text):
    """Join devices of one subcircuit that share every terminal, model and length into one
    device with the summed fin count.

    Only for decks without mismatch (vtmm = 0): repeated instances then carry identical
    devices, and one device of n fins is the same BSIM-CMG instance as n devices of one fin
    each. It shortens the closed-loop run several times over.
    """
    out, groups, order = [], {}, []

    def flush():
        for key in order:
            first, fins = groups[key]
            out.append(first.replace("nfin=@", f"nfin={fins:g}"))
        groups.clear()
        order.clear()

    for line in text.splitlines():
        body = line.split(" $ ")[0].rstrip()
        match = _DEVICE.match(body)
        if match and "delvtrand={vtmm*agauss(0,1,1)}" in body:
            name, drain, gate, source, bulk, model, rest = match.groups()
            params = dict(item.split("=", 1) for item in rest.split())
            fins = float(params.pop("nfin", "1"))
            params.pop("delvtrand")
            key = (drain, gate, source, bulk, model, tuple(sorted(params.items())))
            if key not in groups:
                shape = " ".join(f"{k}={v}" for k, v in sorted(params.items()))
                groups[key] = [f"{name} {drain} {gate} {source} {bulk} {model} {shape} nfin=@", 0.0]
                order.append(key)
            groups[key][1] += fins
            continue
        if body.lower().startswith(".ends"):
            flush()
        out.append(line)
    flush()
    return JOINED_MARK + "\n" + "\n".join(out) + "\n"


def merged_netlist(folder, netlist):
    """Write the parallel-joined copy of a netlist beside the run and return its path."""
    merged = Path(folder) / "cells_merged.spice"
    merged.write_text(merge_parallel(Path(netlist).read_text()))
    return merged


_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(.*)$", re.I)
_VTMM = re.compile(r"\bvtmm\b", re.I)
_VTMM_SET = re.compile(r"\bvtmm\s*=\s*([^\s,;]*)", re.I)
_ZERO = re.compile(r"[-+]?(0+\.?0*|\.0+)(e[-+]?\d+)?[a-z]*", re.I)


def _spice_text(path, seen):
    """Lines of a file and of every file it includes, each file once."""
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"cannot read {path} to check it for joined devices: {error}") from error
    return _expand(text, path.parent, seen)


def _expand(text, base, seen):
    lines = text.splitlines()
    for line in list(lines):
        found = _INCLUDE.match(line)
        if not found:
            continue
        words = found.group(1).split()
        # a .lib line with one word opens a section and names no file
        if line.lstrip().lower().startswith(".lib") and len(words) < 2:
            continue
        target = Path(words[0].strip("'\""))
        lines += _spice_text(target if target.is_absolute() else base / target, seen)
    return lines


def _vtmm_problems(lines):
    """Every setting of vtmm that is not a plain zero, and the number of plain zeros."""
    problems, zeros = [], 0
    for line in lines:
        body = re.split(r"\s[$;]|//", line, maxsplit=1)[0]
        if body.lstrip().startswith("*"):
            continue
        for match in _VTMM.finditer(body):
            setting = _VTMM_SET.match(body, match.start())
            if setting:
                if _ZERO.fullmatch(setting.group(1)):
                    zeros += 1
                else:
                    problems.append(line.strip())
                continue
            # a read inside an expression draws from vtmm and sets nothing
            opened = body.count("{", 0, match.start()) - body.count("}", 0, match.start())
            quoted = body.count("'", 0, match.start()) % 2
            if opened <= 0 and not quoted:
                problems.append(line.strip())
    return problems, zeros


def refuse_joined_mismatch(deck, folder, name="deck"):
    """Raise SimulationError when a deck that holds a joined netlist, itself or through
    .include, may draw mismatch. Joined devices carry one draw for several, so vtmm must
    be set, and only ever to a plain zero."""
    lines = _expand(deck, Path(folder).resolve(), set())
    if not any(line.strip() == JOINED_MARK for line in lines):
        return
    problems, zeros = _vtmm_problems(lines)
    if problems:
        raise SimulationError(f"{name}: joined netlist with a vtmm that is not a plain zero: {problems[0]}")
    if not zeros:
        raise SimulationError(f"{name}: joined netlist and no vtmm setting to check")
