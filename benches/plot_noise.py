import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

COLUMNS = ("f_hz", "dco_free", "dco", "tdc", "modulator", "reference", "total")
LABELS = {"dco_free": "DCO free-running", "dco": "DCO in loop", "tdc": "TDC quantization",
          "modulator": "fine-word modulator", "reference": "reference (-150 dBc/Hz flat)", "total": "total"}
BAND = (1e4, 1e8)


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


def main(run_folder, image_path, run_name):
    found = sorted(Path(run_folder).rglob("phase_noise.txt"))
    if len(found) != 1:
        raise SystemExit(f"{run_folder}: {len(found)} phase-noise tables, expected one")
    table = read_table(found[0])

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    f = table["f_hz"]
    axes.semilogx(f, table["dco_free"], color="0.6", linestyle="--", linewidth=0.9, label=LABELS["dco_free"])
    for name in ("dco", "tdc", "modulator", "reference"):
        axes.semilogx(f, table[name], linewidth=1.0, label=LABELS[name])
    axes.semilogx(f, table["total"], color="k", linewidth=1.4, label=LABELS["total"])
    axes.axvspan(*BAND, color="0.93", zorder=0)
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset from 6.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {run_name}\nestimate from simulated sensitivities, "
                   "BSIM-CMG default device noise", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    Path(image_path).parent.mkdir(parents=True, exist_ok=True)
    # A palette of 64 colours keeps the committed image small.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(image_path, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_noise.py RUN_FOLDER IMAGE RUN_NAME")
    main(*sys.argv[1:])
