import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("cycle", "phase_error_ps", "error_lsb", "valid", "lock")
CODE_AXIS = (-12, 12)


def read_table(path):
    lines = Path(path).read_text().strip().split("\n")
    names = lines[0].split()
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SystemExit(f"{path}: expected {len(names)} columns")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(missing)}")
    return {name: rows[:, index] for index, name in enumerate(names)}


def main(run_folder, image_path):
    found = sorted(Path(run_folder).rglob("settle/settle_cycles.txt"))
    if len(found) != 1:
        raise SystemExit(f"{run_folder}: {len(found)} settling-run tables, expected one")
    table = read_table(found[0])

    figure, (phase, code) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    phase.plot(table["cycle"], table["phase_error_ps"], ".-", linewidth=0.8, markersize=3)
    phase.axhline(0, color="0.5", linewidth=0.5)
    phase.set_ylabel("CKV - REF (ps)")
    phase.set_title("Settling run at tt: transistor TDC, behavioural DCO, 20 ps step", fontsize=10)

    # Dropped codes are drawn at the axis limit, since the realigned first conversion reads far off.
    dropped = table["valid"] < 0.5
    code.plot(table["cycle"], np.where(dropped, np.nan, table["error_lsb"]), ".-", linewidth=0.8, markersize=3,
              label="code error")
    code.plot(table["cycle"][dropped], np.clip(table["error_lsb"][dropped], *CODE_AXIS), "x", color="C3",
              markersize=4, label="code dropped")
    code.set_ylim(*CODE_AXIS)
    code.plot(table["cycle"], 2 * table["lock"], linewidth=0.8, label="lock (2 = asserted)")
    code.axhspan(-2, 2, color="0.9", zorder=0)
    code.set_ylabel("LSB")
    code.set_xlabel("reference cycle")
    code.legend(fontsize=8, loc="upper right")
    for axes in (phase, code):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(image_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER IMAGE")
    main(sys.argv[1], sys.argv[2])
