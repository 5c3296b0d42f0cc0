#!/usr/bin/env python3
"""Mismatch bench: delvtrand on the receivers, half-lines and detector over fixed seeds."""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
PERIOD = 400 * PS
EDGE = 20 * PS
SIGMA_VOLTS = 0.02
TERMS = ("line_a_ps", "line_b_ps", "line_s_ps", "receiver_skew_ps", "offset_ps")

# FB lateness steps, each held three cycles
# The first cycle after a step is not judged, because the detector decides it differently.
FIRST_EDGE = 200 * PS
STARTUP = 3
DWELL = 3
COARSE_PS = np.arange(-9.0, 9.1, 3.0)
FINE_PS = 0.75


class MismatchError(RuntimeError):
    pass


def with_mismatch(text):
    # a kit cell's trailing layout comment ($) would swallow the parameter
    lines = [line.partition("$")[0].rstrip() + " delvtrand={agauss(0,delvt_sigma,1)}"
             if line[:1] in "MmNn" and re.search(r"\s[np]mos_", line) else line for line in text.splitlines()]
    kit = re.findall(r"(?im)^\.subckt\s+(\S+_asap7_\S+)", text)
    return "\n".join(lines) + "\n", sorted(name for name in kit if "%" not in name)


def figures(text, names):
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    try:
        values = {name: float(found[name]) for name in names}
    except (KeyError, ValueError):
        raise MismatchError(f"the run printed no readable {', '.join(names)}") from None
    if not np.all(np.isfinite(list(values.values()))):
        raise MismatchError("the run printed a non-finite figure")
    return values


# Runs

def simulate(env, folder, bench, seed, sigma, lines):
    text = "\n".join([f"* mismatch bench, {folder.name}", f".option seed={seed}", f'.include "{env["header"]}"',
                      f'.include "{env["varied"]}"', f".param delvt_sigma={sigma} period={PERIOD}", *lines,
                      f'.include "{ROOT / "benches" / bench}"', ".end", ""])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return spicerun.run(text, folder, bench.removesuffix(".sp"), minutes=20)
    except spicerun.SpiceError as failure:
        raise MismatchError(str(failure)) from None


def line_run(env, seed, sigma, coarse, fine):
    folder = env["folder"] / (f"line_{seed}" if sigma else f"nominal_{coarse}_{fine}")
    log = simulate(env, folder, "mismatch_line.sp", seed, sigma, [f".param coarse={coarse} fine={fine}"])
    return figures(log, TERMS[:4] + ("drawn_mv",))


def lock_code(env):
    # the controller's coarse search, then the fine code with the master closest to T/2
    master, target = {}, PERIOD / 2 / PS

    def delay(coarse, fine):
        if (coarse, fine) not in master:
            run = line_run(env, 1, 0, coarse, fine)
            master[coarse, fine] = run["line_a_ps"] + run["line_b_ps"]
        return master[coarse, fine]

    coarse = 0
    for bit in (8, 4, 2, 1):
        coarse += bit if delay(coarse + bit, 0) <= target else 0
    low, high = 0, 63
    if not delay(coarse, low) <= target <= delay(coarse, high):
        raise MismatchError(f"the fine range of coarse {coarse} does not reach T/2")
    while high - low > 1:
        guess = low + (target - delay(coarse, low)) / (delay(coarse, high) - delay(coarse, low)) * (high - low)
        fine = int(np.clip(round(guess), low + 1, high - 1))
        low, high = (fine, high) if delay(coarse, fine) <= target else (low, fine)
    fine = min((low, high), key=lambda code: abs(delay(coarse, code) - target))
    return coarse, fine, delay(coarse, fine)


def clock(rises):
    points = [(0, 0)] + [(rise + shift, level) for rise in rises for shift, level in
                         ((-EDGE / 2, 0), (EDGE / 2, 1), ((PERIOD - EDGE) / 2, 1), ((PERIOD + EDGE) / 2, 0))]
    return "PWL(" + " ".join(f"{time:.6e} {'{vdd}' if level else 0}" for time, level in points) + ")"


def sweep(env, folder, seed, steps_ps):
    # start-up cycles first, and a last one to read the decision before it
    lateness = np.concatenate([steps_ps[:1].repeat(STARTUP), np.repeat(steps_ps, DWELL), steps_ps[-1:]])
    rises = FIRST_EDGE + PERIOD * np.arange(lateness.size)
    log = simulate(env, folder, "mismatch_detector.sp", seed, SIGMA_VOLTS, [
        f"V_ref ref_source 0 {clock(rises)}", f"V_fb fb_source 0 {clock(rises + lateness * PS)}",
        f".param cycles={lateness.size - 1} first_edge={FIRST_EDGE} stop_at={rises[-1] + PERIOD / 2 + 50 * PS}"])
    rows = np.array(spicerun.echoed(log, "cycle")).reshape(-1, 3)
    if not np.array_equal(rows[:, 0], np.arange(lateness.size - 1)):
        raise MismatchError(f"{folder.name} printed {rows.shape[0]} cycles of {lateness.size - 1}")
    early = np.select([rows[:, 2] > 0.9 * env["vdd"], rows[:, 2] < 0.1 * env["vdd"]], [1, 0], -1)
    if np.any(early < 0):
        raise MismatchError(f"{folder.name}: EARLY sat between levels")
    judged = (np.arange(rows.shape[0]) >= STARTUP) & ((np.arange(rows.shape[0]) - STARTUP) % DWELL > 0)
    return rows[judged, 1], early[judged], rows[judged, 0] % 2, figures(log, ["drawn_mv"])["drawn_mv"]


def flip(lateness, early):
    # the lateness with as many cycles below it as EARLY called FB early
    order = np.argsort(lateness, kind="stable")
    if early[order[0]] != 1 or early[order[-1]] != 0:
        raise MismatchError(f"EARLY is not 1 at {lateness.min():.1f} ps and 0 at {lateness.max():.1f} ps of lateness")
    ones = int(early.sum())
    return (lateness[order[ones - 1]] + lateness[order[ones]]) / 2


def detector_offset(env, seed):
    pins, early, _, drawn = sweep(env, env["folder"] / f"detector_{seed}", seed, COARSE_PS)
    flip(pins, early)

    # fine steps across the flip, less the drivers' own skew
    skew = np.mean(pins - np.repeat(COARSE_PS, DWELL - 1))
    spacing = COARSE_PS[1] - COARSE_PS[0]
    low, high = pins[early == 0].min() - spacing, pins[early == 1].max() + spacing
    steps = np.arange(low - skew, high - skew + FINE_PS / 2, FINE_PS)
    pins, early, parity, again = sweep(env, env["folder"] / f"detector_{seed}_fine", seed, steps)
    if again != drawn:
        raise MismatchError(f"seed {seed} drew {again} mV in its second run, {drawn} mV in its first")

    # the integrator halves take turns, each with its own offset
    return dict(offsets_ps=[flip(pins[parity == half], early[parity == half]) for half in (0, 1)],
                detector_drawn_mv=drawn)


# Statistics

def statistics(rows):
    if len(rows) < 2:
        raise MismatchError("a sigma needs two seeds or more")
    terms = {name: np.array([row[key] for row in rows]) for name, key in zip(("a", "b", "s", "skew", "offset"), TERMS)}
    terms["quarter_error"] = terms["s"] - (terms["a"] + terms["b"]) / 2 + (terms["skew"] + terms["offset"]) / 2
    result = {}
    for name, values in terms.items():
        result[f"{name}_mean_ps"], result[f"{name}_sigma_ps"] = values.mean(), values.std(ddof=1)
    result["quarter_error_3sigma_ps"] = 3 * result["quarter_error_sigma_ps"]
    return terms["quarter_error"], result


def worst_half(rows):
    # the loop balances one half, chosen by the divider's start
    halves = [statistics([dict(row, offset_ps=row["offsets_ps"][half]) for row in rows]) for half in (0, 1)]
    return sorted(halves, key=lambda half: -half[1]["quarter_error_3sigma_ps"])


def main():
    env = spicerun.environment()
    seeds = range(1, int(os.environ.get("MISMATCH_SEEDS", "8")) + 1)
    text, kit = with_mismatch(env["netlist"].read_text())
    env["varied"] = env["folder"] / "mismatch_cells.spice"
    env["varied"].write_text(text)

    # two workers, so at most two ngspice runs at once
    rows, failures = [], []
    with ThreadPoolExecutor(2) as pool:
        code = pool.submit(lock_code, env)
        detectors = [pool.submit(detector_offset, env, 2000 + seed) for seed in seeds]
        if code.exception():
            for detector in detectors:
                detector.cancel()
        coarse, fine, master = code.result()
        lines = [pool.submit(line_run, env, 1000 + seed, SIGMA_VOLTS, coarse, fine) for seed in seeds]
        for seed, line, detector in zip(seeds, lines, detectors):
            try:
                rows.append(dict(seed=seed, **line.result(), **detector.result()))
            except (MismatchError, spicerun.SpiceError) as failure:
                failures.append(f"seed {seed}: {failure}")
    drawn = [row[key] for key in ("drawn_mv", "detector_drawn_mv") for row in rows]
    if len(set(drawn)) < len(drawn) or 0 in drawn:
        failures.append("two runs drew the same delvtrand, so the seeds did not take")
    if failures:
        raise MismatchError("; ".join(failures))

    (quarter, result), (other, _) = worst_half(rows)
    _, averaged = statistics([dict(row, offset_ps=np.mean(row["offsets_ps"])) for row in rows])
    columns = ["seed", *TERMS[:4], "offset_even_ps", "offset_odd_ps", "quarter_error_ps", "quarter_error_other_half_ps"]
    table = [",".join(columns)] + [f"{row['seed']}," + ",".join(
        f"{value:.4f}" for value in [*map(row.get, TERMS[:4]), *row["offsets_ps"], error, error_other])
        for row, error, error_other in zip(rows, quarter, other)]
    (env["folder"] / "mismatch_seeds.csv").write_text("\n".join(table) + "\n")
    print("kit cells in the netlist, varied like the rest: " + (", ".join(kit) or "none"))
    print(f"sigma_mv = {SIGMA_VOLTS * 1e3:g}\nseeds = {len(rows)}")
    print(f"lock_coarse = {coarse}\nlock_fine = {fine}\nmaster_nominal_ps = {master:.3f}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    split = [row["offsets_ps"][0] - row["offsets_ps"][1] for row in rows]
    print(f"offset_split_sigma_ps = {np.std(split, ddof=1):.4f}")
    print(f"quarter_error_halves_averaged_3sigma_ps = {averaged['quarter_error_3sigma_ps']:.4f}")
    print(f"cpu_s = {sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2]):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, spicerun.SpiceError, OSError, ValueError) as failure:
        print(f"mismatch bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
