import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tdc  # noqa: E402
from rasvel import spice  # noqa: E402

COPIES = (1, 2, 4, 8, 16)
CODES = 3
ERROR = 30e-12
WORD = 7                 # the trim word at tt in the CI run of commit 06d94a0
MAX_STEP = 4e-12
ITERATIONS = re.compile(r"(?m)^Transient iterations = (\d+)")


def held_deck():
    """One held TDC record at the bench's settings, with its Newton iterations printed."""
    ref_edges = [tdc.FIRST_EDGE + k * tdc.PERIOD for k in range(CODES + 1)]
    ckv_edges = [edge + ERROR for edge in ref_edges]
    stop = ref_edges[-1] + tdc.SAMPLE_DELAY + tdc.LATE_EDGES
    deck = tdc.tdc_deck("tdc held record, throughput", ref_edges, ckv_edges, stop, WORD, "normal", MAX_STEP)
    return deck.replace("\nquit\n.endc", "\nrusage traniter\nquit\n.endc")


def batch(folder, copies):
    """Start every copy at once, each its own ngspice in its own folder, and wait for all.

    This runs on purpose outside the simulator slots: it measures what the machine does when
    more runs than cores share it.
    """
    deck = held_deck()
    runs = {}
    start = time.monotonic()
    for index in range(copies):
        where = folder / f"copies_{copies:02d}" / f"run_{index:02d}"
        where.mkdir(parents=True, exist_ok=True)
        (where / "held.sp").write_text(deck)
        stream = open(where / "held.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "held.sp"], cwd=where, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        runs[process.pid] = (where, stream)
    cpu, iterations = [], []
    while runs:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in runs:
            continue
        where, stream = runs.pop(pid)
        stream.close()
        text = (where / "held.log").read_text(errors="replace")
        spice.check_log(text, where / "held.log", os.waitstatus_to_exitcode(status))
        found = ITERATIONS.search(text)
        if not found:
            raise spice.SimulationError(f"{where / 'held.log'}: no transient iteration count")
        iterations.append(int(found.group(1)))
        cpu.append(usage.ru_utime + usage.ru_stime)
    wall = time.monotonic() - start
    return {"copies": copies, "wall_s": wall, "machine_iterations_per_s": sum(iterations) / wall,
            "cpu_ms_per_iteration": [1e3 * c / i for c, i in zip(cpu, iterations)],
            "iterations": iterations}


def main():
    folder = spice.work_folder()
    print(f"cores = {os.cpu_count()}")
    rows = []
    for copies in COPIES:
        row = batch(folder, copies)
        rows.append(row)
        per_run = row["cpu_ms_per_iteration"]
        print(f"copies_{copies}_machine_iterations_per_s = {row['machine_iterations_per_s']:.0f}")
        print(f"copies_{copies}_cpu_ms_per_iteration_min = {min(per_run):.2f}")
        print(f"copies_{copies}_cpu_ms_per_iteration_max = {max(per_run):.2f}")
        print(f"copies_{copies}_wall_s = {row['wall_s']:.1f}")
    (folder / "throughput.json").write_text(json.dumps(rows, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
