#!/usr/bin/env python3
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "char"))
from plot_ft_fmax import read_rows

CORNERS = ["tt", "slow_hot", "fast_cold", "sf_res_bcs", "fs_res_wcs"]


def main(table, picture):
    rows = read_rows(table)
    figure, panels = plt.subplots(1, 2, figsize=(10, 4.2), sharey=False)
    for panel, deck in zip(panels, ["bandgap", "betamult"]):
        found = [r for r in rows if r["deck"] == deck]
        if len(found) != 15:
            sys.exit(f"{table}: {len(found)} rows of {deck}, not 15")
        for corner in CORNERS:
            points = sorted((float(r["temp_c"]), float(r["error_pct"])) for r in found if r["corner"] == corner)
            panel.plot([t for t, _ in points], [e for _, e in points], marker="o", label=corner)
        for limit, style in ((15, ":"), (20, "--")):
            panel.axhline(limit, color="grey", linestyle=style)
            panel.axhline(-limit, color="grey", linestyle=style)
        panel.set_title(deck)
        panel.set_xlabel("temperature (C)")
        panel.set_ylabel("core current error (%)")
        panel.grid(True, alpha=0.3)
    panels[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py RESULTS_CSV PICTURE")
    main(sys.argv[1], sys.argv[2])
