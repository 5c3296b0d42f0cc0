#!/usr/bin/env python3
"""Lock transient plot from a loop bench trace."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(trace, picture):
    data = np.genfromtxt(trace, delimiter=",", names=True)
    if data.size < 8:
        raise SystemExit(f"{trace} holds too few cycles to plot")
    figure, (code, error) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    code.step(data["time_ns"], data["code"], where="post", color="tab:blue")
    code.set_ylabel("code (64 coarse + fine)")
    locked = data["time_ns"][data["lock"] > 0]
    if locked.size:
        code.axvspan(locked[0], data["time_ns"][-1], color="tab:green", alpha=0.12, label="LOCK high")
        code.legend(loc="best", fontsize=8)
    error.plot(data["time_ns"], data["quarter_error_ps"], ".", markersize=2, color="tab:red")
    error.axhline(0, color="grey", linewidth=0.5)
    error.set(ylabel="quarter error (ps)", xlabel="time (ns)")
    figure.suptitle("Closed loop on transistors, tt, 4.0 GHz, CLKB stepped by 4 ps", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py TRACE.csv PICTURE.png")
    main(*sys.argv[1:])
