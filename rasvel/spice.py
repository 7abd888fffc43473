"""ngspice runs for the benches: deck text in, checked log and data out."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from rasvel import slots

FAILURE = re.compile(
    r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"doanalyses: .*fail|no such command|unable to open input file|too (few|many) parameters for subcircuit|"
    r"^undefined parameter|can't evaluate|gmin stepping failed|source stepping failed|"
    r"(ic|nodeset) on non-existent node")
TIMESTEP = re.compile(r"(?i)timestep too small")


class SimulationError(RuntimeError):
    pass


# Slot priorities (rasvel/slots.py). The loop bench's settling and cycles runs set the sign-off's wall
# time, so their runs are served first. The tdc bench's records hold a slot for about ten minutes each,
# so they are served last, behind the short runs of the block benches.
LOW, NORMAL, HIGH = 100, 500, 900
_priority = NORMAL


def set_priority(priority):
    """The slot priority of this process's later runs that name none."""
    global _priority
    if not 0 <= priority < slots.PRIORITY_SPAN:
        raise SimulationError(f"priority {priority} outside 0 to {slots.PRIORITY_SPAN - 1}")
    _priority = priority


def get_priority():
    """The slot priority of this process's later runs that name none."""
    return _priority


def signoff_files():
    """The corner's model header and the cells' netlist that signoff hands a command bench."""
    found = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{name} is not set to a file; run the bench through 'signoff sim' or 'signoff run'")
        found.append(Path(path))
    return found


def corner():
    """Name and parameters of the corner this bench runs at."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise SimulationError("SIGNOFF_CORNER is not set")
    params = {key[8:].lower(): float(value) for key, value in os.environ.items()
              if key.startswith("SIGNOFF_") and key[8:].lower() in ("vdd", "temp", "rscale", "cscale", "cwire", "vtsigma")}
    params["name"] = name
    return params


def work_folder(*parts):
    base = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder = base.joinpath(*parts)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


REVERSAL = re.compile(r"(?m)^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$")


def run(deck, folder, name, timeout_s=None, reversal_s=0.0, priority=None):
    """Write deck as folder/name.sp, run ngspice in batch mode there and return the log text.

    The run waits for a slot of the simulator pool (rasvel/slots.py), taken at the given priority,
    else at the one set_priority last set (NORMAL unless it was called).
    ngspice can end an aborted transient with exit code 0, so the log is searched for
    the failure messages as well. reversal_s is how far back d_cosim may be asked to go
    when ngspice rejects a step after the logic has moved on; a longer reversal fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with slots.slot(_priority if priority is None else priority), open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=timeout_s)
    text = log.read_text(errors="replace")
    check_log(text, log, done.returncode, reversal_s)
    return text


def _failure_line(text):
    # A step too small is named whenever the log has one, since run_ladder retries on it
    bad = TIMESTEP.search(text) or FAILURE.search(text)
    if not bad:
        return None
    start = text.rfind("\n", 0, bad.start()) + 1
    return text[start:].lstrip().split("\n", 1)[0].strip()


def check_log(text, where="ngspice log", returncode=0, reversal_s=0.0):
    if returncode != 0:
        line = _failure_line(text)
        cause = f" ({line})" if line is not None else ""
        raise SimulationError(f"ngspice exited with code {returncode}{cause}; see {where}")
    for later, earlier in REVERSAL.findall(text):
        back = float(later) - float(earlier)
        if back > reversal_s:
            raise SimulationError(f"d_cosim went back {back * 1e12:.3g} ps, more than {reversal_s * 1e12:.3g} ps; see {where}")
    line = _failure_line(REVERSAL.sub("", text))
    if line is not None:
        raise SimulationError(f"ngspice failed ({line}); see {where}")


def run_ladder(make_deck, folder, name, limits, **run_kwargs):
    """Run the deck that make_deck(limit) returns for each step limit in turn, until one run finishes.

    Only a run that stopped with "timestep too small" goes on to the next limit. Any other error is
    raised at once, and after the last limit its error is raised. Returns the log text and the limit used.
    """
    limits = list(limits)
    if not limits:
        raise SimulationError(f"{name}: no step limits to run with")
    for limit in limits:
        try:
            return run(make_deck(limit), folder, name, **run_kwargs), limit
        except SimulationError as error:
            if not TIMESTEP.search(str(error)):
                raise
            last = error
    raise last


def read_wrdata(path, stop=None):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames set.

    With stop given, the data must reach that time, so a transient that ended early is caught.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().strip().split("\n")
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape} columns against {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds a value that is not a finite number")
    # ngspice can write one time twice at a breakpoint; the later sample is kept
    keep = np.append(data[1:, 0] != data[:-1, 0], True)
    data = data[keep]
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if stop is not None:
        end = columns[names[0]][-1]
        if end < stop * (1 - 1e-6):
            raise SimulationError(f"{path}: the run ended at {end:.4g} s, before {stop:.4g} s")
    return columns


def measures(text):
    """name = value lines of a log, as floats. A measure that failed is absent."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def cpu_seconds():
    """CPU time of this process and of every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime



COUNT_LINE = re.compile(r"(?m)^\s*Transient (iterations|timepoints) = (.*)$")


def iterations(text):
    """Newton iterations and time points of the transient, from `rusage traniter tranpoints` or `rusage all`.

    A log that reports them more than once (both forms) must agree with itself, and every such line must read.
    """
    found = {"iterations": set(), "timepoints": set()}
    for name, value in COUNT_LINE.findall(text):
        if not re.fullmatch(r"\d+", value.strip()):
            raise SimulationError(f"unreadable transient {name} count: {value.strip()!r}")
        found[name].add(int(value))
    for name, values in found.items():
        if len(values) != 1:
            raise SimulationError(f"the log reports {len(values)} different transient {name} counts")
    return found["iterations"].pop(), found["timepoints"].pop()
