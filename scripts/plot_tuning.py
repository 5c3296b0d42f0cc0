#!/usr/bin/env python3
"""Half-line tuning curves (rising delay against coarse code at fine 0) from the line bench's run logs."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def coarse_delays(log):
    found = {(edge, int(code)): float(value)
             for edge, code, value in re.findall(r"(?m)^(in|out)_rise_c(\d+)\s*=\s*(\S+)", Path(log).read_text())}
    if sorted(found) != sorted((edge, code) for edge in ("in", "out") for code in range(16)):
        raise SystemExit(f"{log}: the sixteen coarse measures are not all there")
    return [(found[("out", code)] - found[("in", code)]) * 1e12 for code in range(16)]


def main(folder, picture):
    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for corner in ("ff", "tt", "ss"):
        axis.plot(range(16), coarse_delays(Path(folder) / corner / "run.log"), "o-", markersize=3, label=corner)
    for limit in (45, 110):
        axis.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
    axis.set(xlabel="coarse code (fine 0)", ylabel="half-line delay (ps)")
    axis.set_title("Half-line tuning, transistors, line bench", fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py LINE_RUN_FOLDER PICTURE.png")
    main(*sys.argv[1:])
