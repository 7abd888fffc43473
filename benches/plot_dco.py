import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FINE_MAX = 63


def main(table_path, image_path):
    table = json.loads(open(table_path).read())
    if len(table) != 32:
        raise SystemExit(f"Error: {table_path} holds {len(table)} bands, not 32")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    code = np.arange(FINE_MAX + 1)
    colors = plt.cm.viridis(np.linspace(0, 1, len(table)))

    # Ends are measured; between them the period is taken as linear in the fine code
    for row, color in zip(table, colors):
        t0, t63 = 1 / row["f_fine0_hz"], 1 / row["f_fine63_hz"]
        frequency = 1 / (t0 + (t63 - t0) * code / FINE_MAX)
        axes.plot(code, frequency / 1e9, color=color, linewidth=0.9)
        axes.plot([0, FINE_MAX], [row["f_fine0_hz"] / 1e9, row["f_fine63_hz"] / 1e9], "o", color=color, markersize=2)

    axes.axhspan(3.5, 7.0, color="0.9", zorder=0)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, FINE_MAX)
    axes.set_title("DCO bands 0 (top) to 31, dco bench at tt, schematic", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 benches/plot_dco.py dco_bands.json image.png")
    main(sys.argv[1], sys.argv[2])
