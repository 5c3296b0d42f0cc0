"""Waveform reading and edge timing for the command benches."""

import math
from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    """A waveform file or trace that can't give a trustworthy answer."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds fewer than two samples")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveError(f"{path}:{number} has {len(words)} columns, the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number} is not numeric") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path} holds a non-finite sample")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, linearly interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise WaveError("a trace needs equal time and value arrays of two samples or more")
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_after(edges, moment):
    """The first edge at or after moment."""
    later = edges[edges >= moment]
    if later.size == 0:
        raise WaveError(f"no edge after {moment:.4g} s")
    return later[0]


def paired_delays(starts, ends, longest):
    """For each start edge, the delay to the first end edge after it, if that comes within longest."""
    delays = []
    for start in starts:
        later = ends[ends >= start]
        if later.size and later[0] - start <= longest:
            delays.append(later[0] - start)
    return np.array(delays)


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply whose source current is current (ngspice sign: into the + node)."""
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise WaveError("the power window holds fewer than two samples")
    charge = np.trapezoid(current[inside], time[inside])
    power = -volts * charge / (time[inside][-1] - time[inside][0])
    if not math.isfinite(power):
        raise WaveError("power is not finite")
    return power
