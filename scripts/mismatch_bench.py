#!/usr/bin/env python3
"""Mismatch bench: delvtrand on the receivers, half-lines, output buffer and detector over fixed seeds."""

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
SIGMA_VOLTS = 0.02
LINE_TERMS = ("line_a_ps", "line_b_ps", "line_s_ps", "receiver_skew_ps", "buffer_ps")
NAMES = {"a": "line_a_ps", "b": "line_b_ps", "s": "line_s_ps", "skew": "receiver_skew_ps",
         "buffer": "buffer_ps", "offset": "offset_ps"}

# A sigma over seeds is a difference of delays. Against a 0.5 ps step, a 2 ps step moved no
# term's sigma by more than 0.16 ps at any corner, and MISMATCH_LINE_STEP_PS=0.5 reruns that
# comparison. The detector deck keeps 1 ps, because at 2 ps the drivers' skew wandered by up
# to 0.08 ps from frame to frame.
LINE_STEP_PS = float(os.environ.get("MISMATCH_LINE_STEP_PS", "2"))
DETECTOR_STEP_PS = 1.0

# detector search, lateness in ps
FRAME_CYCLES = 8
STARTUP = 1
CENTER = 0.0
FIRST_STEP = 1.0
RESOLUTION = 0.25
FRAMES_MAX = 14
FIRST_EDGE = 200 * PS
WINDOW_DELAY = 45 * PS
WINDOW_RANGE_PS = (20, 70)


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
    log = simulate(env, folder, "mismatch_line.sp", seed, sigma,
                   [f".param coarse={coarse} fine={fine} max_step={LINE_STEP_PS}p"])
    return figures(log, LINE_TERMS + ("drawn_mv",))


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


# Detector

def next_lateness(tested, early):
    """The deck's search, replayed: the lateness of the next judged frame, or None once bracketed."""
    if not len(tested):
        return CENTER
    ones = [value for value, call in zip(tested, early) if call]
    zeros = [value for value, call in zip(tested, early) if not call]
    if ones and zeros:
        low, high = max(ones), min(zeros)
        return None if high - low <= RESOLUTION else (low + high) / 2
    step = FIRST_STEP * 2 ** (len(tested) - 1)
    return ones[-1] + step if ones else zeros[-1] - step


def read_frames(text, vdd):
    """Judged frames of a detector run: FB's lateness at the source and at the pins, and EARLY."""
    rows = spicerun.echoed(text, "frame")
    if len(rows) <= STARTUP or any(len(row) != 5 for row in rows):
        raise MismatchError(f"the run printed {len(rows)} frame rows, none of them judged or some garbled")
    rows = np.array(rows)
    if not np.array_equal(rows[:, 0], np.arange(len(rows))):
        raise MismatchError("the frame rows are not numbered 0, 1, 2 ...")
    early = np.select([rows[:, 4] > 0.9 * vdd, rows[:, 4] < 0.1 * vdd], [1, 0], -1)
    if np.any(early < 0):
        raise MismatchError("EARLY sat between levels")

    # e5 and e6 must see the same lateness, and the drivers the same skew in every frame
    # A failed measurement keeps its last value, which shows up here as a jump of at least
    # half the resolution. The 1 ps step alone moves the skew by up to 0.06 ps at ff.
    source, pins = rows[STARTUP:, 1], rows[STARTUP:, 2]
    if np.max(np.abs(rows[STARTUP:, 3] - pins)) > 0.05:
        raise MismatchError("FB's lateness moved between e5 and e6")
    if np.ptp(pins - source) > 0.1:
        raise MismatchError("the drivers' skew moved between frames")

    # the deck must have followed the search
    for count in range(len(source)):
        expected = next_lateness(source[:count], early[STARTUP:][:count])
        if expected is None or abs(expected - source[count]) > 1e-3:
            raise MismatchError(f"frame {STARTUP + count} ran at {source[count]} ps, the search gives {expected}")
    if next_lateness(source, early[STARTUP:]) is not None:
        raise MismatchError(f"the search had not bracketed the flip to {RESOLUTION} ps in {len(rows)} frames")
    return pins, early[STARTUP:]


def flip(lateness, early):
    # the lateness with as many frames below it as EARLY called FB early
    order = np.argsort(lateness, kind="stable")
    if early[order[0]] != 1 or early[order[-1]] != 0:
        raise MismatchError(f"EARLY is not 1 at {lateness.min():.2f} ps and 0 at {lateness.max():.2f} ps of lateness")
    ones = int(early.sum())
    return (lateness[order[ones - 1]] + lateness[order[ones]]) / 2


def detector_offset(env, seed):
    settings = dict(frame_cycles=FRAME_CYCLES, startup=STARTUP, center=CENTER, first_step=FIRST_STEP,
                    resolution=RESOLUTION, frames_max=FRAMES_MAX, first_edge=FIRST_EDGE,
                    window_delay=WINDOW_DELAY, max_step=DETECTOR_STEP_PS * PS)
    log = simulate(env, env["folder"] / f"detector_{seed}", "mismatch_detector.sp", seed, SIGMA_VOLTS,
                   [".param " + " ".join(f"{name}={value:g}" for name, value in settings.items())])
    pins, early = read_frames(log, env["vdd"])
    found = figures(log, ["window_after_ref_ps", "drawn_mv"])
    if not WINDOW_RANGE_PS[0] <= found["window_after_ref_ps"] <= WINDOW_RANGE_PS[1]:
        raise MismatchError(f"WINDOW rose {found['window_after_ref_ps']:.1f} ps after e3, outside {WINDOW_RANGE_PS} ps")
    return dict(offset_ps=flip(pins, early), frames=len(pins) + STARTUP, detector_drawn_mv=found["drawn_mv"])


# Statistics

def statistics(rows):
    if len(rows) < 2:
        raise MismatchError("a sigma needs two seeds or more")
    terms = {name: np.array([row[key] for row in rows]) for name, key in NAMES.items() if key in rows[0]}
    if "offset" in terms:
        terms["quarter_error"] = terms["s"] - (terms["a"] + terms["b"]) / 2 + (terms["skew"] + terms["offset"]) / 2
        # the buffer's insertion delay is matched in the data path, its spread is not
        terms["strobe_error"] = terms["quarter_error"] + terms["buffer"] - terms["buffer"].mean()
    result = {}
    for name, values in terms.items():
        result[f"{name}_mean_ps"], result[f"{name}_sigma_ps"] = values.mean(), values.std(ddof=1)
    for name in ("quarter_error", "strobe_error"):
        if name in terms:
            result[f"{name}_3sigma_ps"] = 3 * result[f"{name}_sigma_ps"]
    return terms, result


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
            rows.append(dict(seed=seed))
            for part in (line, detector):
                try:
                    rows[-1].update(part.result())
                except (MismatchError, spicerun.SpiceError) as failure:
                    failures.append(f"seed {seed}: {failure}")
    drawn = [row[key] for row in rows for key in ("drawn_mv", "detector_drawn_mv") if key in row]
    if len(set(drawn)) < len(drawn) or 0 in drawn:
        failures.append("two runs drew the same delvtrand, so the seeds did not take")

    # the line terms are printed even when a detector run failed
    print("kit cells in the netlist, varied like the rest: " + (", ".join(kit) or "none"))
    print(f"sigma_mv = {SIGMA_VOLTS * 1e3:g}\nseeds = {len(rows)}\nline_step_ps = {LINE_STEP_PS:g}")
    print(f"lock_coarse = {coarse}\nlock_fine = {fine}\nmaster_nominal_ps = {master:.3f}")
    print(f"cpu_s = {sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2]):.0f}")
    if failures:
        lines_only = [{key: row[key] for key in LINE_TERMS} for row in rows if "line_a_ps" in row]
        for name, value in (statistics(lines_only)[1] if len(lines_only) > 1 else {}).items():
            print(f"{name} = {value:.4f}")
        print("\n".join(f"failed: {failure}" for failure in failures))
        raise MismatchError(f"{len(failures)} failures, the first {failures[0]}")
    terms, result = statistics(rows)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print(f"detector_frames_max = {max(row['frames'] for row in rows)}")
    columns = ["seed", *LINE_TERMS, "offset_ps", "frames", "quarter_error_ps", "strobe_error_ps"]
    errors = zip(rows, terms["quarter_error"], terms["strobe_error"])
    table = [",".join(columns)] + [",".join(
        [str(row["seed"]), *(f"{row[key]:.4f}" for key in [*LINE_TERMS, "offset_ps"]), str(row["frames"]),
         f"{error:.4f}", f"{strobe:.4f}"]) for row, error, strobe in errors]
    (env["folder"] / "mismatch_seeds.csv").write_text("\n".join(table) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, spicerun.SpiceError, OSError, ValueError) as failure:
        print(f"mismatch bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
