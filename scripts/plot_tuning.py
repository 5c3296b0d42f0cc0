#!/usr/bin/env python3
"""Half-line tuning curves (rising delay against coarse code at fine 0) from the line bench's run logs."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("ff", "tt", "ss")


def coarse_delays(log):
    """Rising delay in ps at each coarse code, from the in_rise_cK and out_rise_cK measures of one run."""
    text = Path(log).read_text()
    found = {}
    for edge in ("in", "out"):
        for code, value in re.findall(rf"(?m)^{edge}_rise_c(\d+)\s*=\s*(\S+)", text):
            found[(edge, int(code))] = float(value)
    codes = sorted(code for edge, code in found if edge == "out")
    if codes != list(range(16)) or any(("in", code) not in found for code in codes):
        raise SystemExit(f"{log}: the sixteen coarse measures are not all there")
    return [(found[("out", code)] - found[("in", code)]) * 1e12 for code in codes]


def main(folder, picture):
    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for corner in CORNERS:
        delays = coarse_delays(Path(folder) / corner / "run.log")
        axis.plot(range(16), delays, "o-", markersize=3, label=corner)
    axis.axhline(45, color="grey", linestyle=":", linewidth=0.8)
    axis.axhline(110, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("coarse code (fine 0)")
    axis.set_ylabel("half-line delay (ps)")
    axis.set_title("Half-line tuning, transistors, line bench", fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py LINE_RUN_FOLDER PICTURE.png")
    main(sys.argv[1], sys.argv[2])
