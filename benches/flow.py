import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rasvel.spice import cpu_seconds, work_folder  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
STAGE = Path("asap7") / "rasvel_ctrl" / "base"

TIMING_KEYS = ["corner", "setup_slack_ns", "hold_slack_ns", "derate_pct", "cells", "area_um2"]
NO_PATH_NS = 1e3
BBOX = re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+\s*$")


class ReportError(ValueError):
    pass


# REPORTS
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(path):
    """Violations the detailed router left, counted from its report."""
    text = read_text(path)
    count, placed = 0, True
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            if not placed:
                raise ReportError(f"{path}:{number}: the violation before has no bbox line")
            count, placed = count + 1, False
        elif line[:1].isspace() and count:
            placed |= BBOX.match(line) is not None
        elif line.strip():
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
    if not placed:
        raise ReportError(f"{path}: the last violation has no bbox line")
    return count


def drc_count(path):
    """KLayout DRC markers, as the flow counts them after 'make drc'."""
    text = read_text(path).strip()
    if not text.isdigit():
        raise ReportError(f"{path}: expected one count, read {text[:40]!r}")
    return int(text)


def read_timing(path, corner):
    """Figures that flow/timing.tcl printed for one corner, one 'key value' line each."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in TIMING_KEYS or fields[0] in figures:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        key, value = fields
        if key == "corner":
            if value != corner:
                raise ReportError(f"{path}:{number}: timed at {value}, expected {corner}")
            figures[key] = value
            continue
        try:
            figures[key] = float(value)
        except ValueError:
            raise ReportError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(figures[key]):
            raise ReportError(f"{path}:{number}: {value!r} is not a finite number")
        # OpenSTA gives an infinite slack, printed as about 1e30, where no path is timed.
        if "slack" in key and abs(figures[key]) > NO_PATH_NS:
            raise ReportError(f"{path}:{number}: no path is timed for {key}")
    missing = [key for key in TIMING_KEYS if key not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return figures


def summarize(timing, routing, drc):
    """The bench's figures from each corner's timing, with the worst slack of each check over the corners."""
    figures = {"violations": routing + drc, "route_violations": routing, "drc_violations": drc}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = timing[corner][f"{check}_slack_ns"]
        figures[f"{check}_slack_ns"] = min(timing[corner][f"{check}_slack_ns"] for corner in CORNERS)
    figures["derate_pct"] = min(timing[corner]["derate_pct"] for corner in CORNERS)
    figures["cells"] = int(timing[CORNERS[0]]["cells"])
    figures["area_um2"] = timing[CORNERS[0]]["area_um2"]
    return figures


# FLOW
def make(folder, log, *targets, environment=None, **variables):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", *targets, *(f"{key}={value}" for key, value in variables.items())]
    # Yosys's abc can hang when TMPDIR is a long path and TERM is unset, as under CI, so TMPDIR is /tmp.
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env={**os.environ, "TMPDIR": "/tmp", **(environment or {})})
    if done.returncode != 0:
        raise RuntimeError(f"'make {' '.join(targets)}' exited {done.returncode}, see {log}")


def run(folder):
    results = folder / "results" / STAGE
    reports = folder / "reports" / STAGE

    make(folder, folder / "flow.log", "finish", "drc")

    spef = results / "6_final.spef"
    if not spef.is_file():
        raise ReportError(f"missing {spef}: the flow did not extract the routed design")
    timing = {}
    for corner in CORNERS:
        report = folder / f"timing_{corner}.rpt"
        paths = {"FLOW_ODB": results / "6_final.odb", "FLOW_SPEF": spef, "FLOW_SDC": CONSTRAINTS, "FLOW_REPORT": report}
        make(folder, folder / f"timing_{corner}.log", "run", RUN_SCRIPT=TIMING, RUN_LOG_NAME_STEM=f"7_timing_{corner}",
             environment={"FLOW_CORNER": corner, **{key: str(path) for key, path in paths.items()}})
        timing[corner] = read_timing(report, corner)

    return summarize(timing, route_violations(reports / "5_route_drc.rpt"), drc_count(reports / "6_drc_count.rpt"))


def main():
    folder = work_folder("flow").resolve()

    # A run left in the folder would let make skip steps.
    for name in ("logs", "objects", "reports", "results", *(f"timing_{corner}.rpt" for corner in CORNERS)):
        path = folder / name
        if path.is_dir():
            shutil.rmtree(path)
        elif path.exists():
            path.unlink()

    try:
        figures = run(folder)
    except (OSError, RuntimeError, ReportError) as error:
        print(error, file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
