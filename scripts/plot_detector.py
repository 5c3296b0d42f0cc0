#!/usr/bin/env python3
"""Detector characteristic (EARLY and SAFF clock margin against phase error) from detector bench run folders."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector_bench as bench  # noqa: E402


def plan(folder):
    """The rates and sequences that the detector bench ran in a run folder named after its corner."""
    return bench.PLANS.get(Path(folder).name, bench.OTHER_PLAN)


def cycles(folder, rate_ghz):
    """Phase error in ps, EARLY in V and SAFF clock margin in ps for every judged frame of one rate."""
    log = Path(folder) / (f"detector_{rate_ghz:g}ghz".replace(".", "g") + ".log")
    if not log.is_file():
        raise SystemExit(f"{log} is missing")
    errors = np.array(bench.sequence(plan(folder)[rate_ghz]))
    try:
        rows = bench.frame_rows(log.read_text(), bench.SETTLE_FRAMES + errors.size)[bench.SETTLE_FRAMES:]
    except bench.BenchError as problem:
        raise SystemExit(f"{log}: {problem}") from None
    return errors, rows[:, bench.column("early")], rows[:, bench.column("clock_margin")]


def main(picture, *folders):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.5), dpi=100)
    markers = dict(zip(bench.RATES_GHZ, "ovs"))
    for folder, color in zip(folders, ("C0", "C3", "C2", "C1")):
        corner = Path(folder).name
        upper.plot([], [], "-", color=color, label=corner)
        for rate in plan(folder):
            errors, early, margin = cycles(folder, rate)
            upper.plot(errors, early, markers[rate], color=color, markersize=3, fillstyle="none")
            if rate == 5.0:
                lower.plot(errors, margin, markers[rate], color=color, markersize=3, fillstyle="none")
    for rate in bench.RATES_GHZ:
        upper.plot([], [], markers[rate], color="black", markersize=3, fillstyle="none", label=f"{rate:g} GHz")
    lower.axhline(15, color="grey", linestyle=":", linewidth=0.8)
    ticks = [-50, -10, -1, -0.1, 0.1, 1, 10, 50]
    upper.set_xscale("symlog", linthresh=0.05)
    lower.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    lower.set_xticks([], minor=True)
    upper.set(ylabel="EARLY (V)")
    lower.set(xlabel="phase error, FB ahead of REF (ps)", ylabel="SAFF margin\nat 5 GHz (ps)")
    corners = ", ".join(Path(folder).name for folder in folders)
    upper.set_title(f"Detector characteristic, detector bench on transistors, {corners}", fontsize=9)
    upper.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_detector.py PICTURE.png DETECTOR_RUN_FOLDER...")
    main(*sys.argv[1:])
