#!/usr/bin/env python3
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# the generated-table reader of the characterisation plot
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "char"))
from plot_ft_fmax import read_rows


def main(table, picture):
    rows = read_rows(table)
    if not rows:
        sys.exit(f"{table}: no search results")
    figure, axes = plt.subplots(figsize=(7, 4.5))
    styles = {"spec": ("o", "the spec's leads: CB base 0-5 pH, tie 5 pH, ground 2 pH"),
              "budget": ("^", "the layout budget: CB base 0-1 pH, tie 2 pH, ground 1 pH")}
    for lead_range, (marker, label) in styles.items():
        found = [r for r in rows if r["range"] == lead_range]
        if not found:
            sys.exit(f"{table}: no rows of the {lead_range} range")
        least = [min(float(r["mu_dm"]), float(r["mu_cm"])) for r in found]
        axes.scatter(least, [float(r["gmax_db"]) for r in found], marker=marker, label=label, alpha=0.7)
    for r in rows:
        if r["chosen"] == "1":
            axes.scatter([min(float(r["mu_dm"]), float(r["mu_cm"]))], [float(r["gmax_db"])], s=160,
                         facecolors="none", edgecolors="black", label="chosen")
    # the targets of the design review (DR11)
    axes.axhline(9.0, color="0.5", linestyle="--", linewidth=0.8)
    axes.axvline(1.05, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("least mu of dm and cm over 1-200 GHz at the five corners, every lead case of the range")
    axes.set_ylabel("dm Gmax at 135 GHz at slow_hot, worst lead case (dB)")
    axes.set_title("cascode135: the best of each search")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py SEARCH_CSV PICTURE")
    main(sys.argv[1], sys.argv[2])
