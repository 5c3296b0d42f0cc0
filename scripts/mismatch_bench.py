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
# line term's sigma by more than 0.16 ps, and against 1 ps the offset's sigma by 0.064 ps. Four-
# cycle frames and a judged frame 0 gave the same decisions as eight-cycle frames and a frame 0
# left out. The environment settings below rerun those comparisons.
LINE_STEP_PS = float(os.environ.get("MISMATCH_LINE_STEP_PS", "2"))
DETECTOR_STEP_PS = float(os.environ.get("MISMATCH_DETECTOR_STEP_PS", "2"))

# detector search, lateness in ps
FRAME_CYCLES = int(os.environ.get("MISMATCH_FRAME_CYCLES", "4"))
STARTUP = int(os.environ.get("MISMATCH_STARTUP", "0"))
CENTER = 0.0
FIRST_STEP = 0.5
RESOLUTION = 0.25
FRAMES_MAX = 12
FIRST_EDGE = 200 * PS
WINDOW_DELAY = 45 * PS
WINDOW_RANGE_PS = (20, 70)


class MismatchError(RuntimeError):
    pass


def with_mismatch(text, fixed=()):
    """The netlist with an offset on every transistor outside the subcircuits named in fixed."""
    lines, cell, fixed = [], None, {name.lower() for name in fixed}
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] and words[0].startswith(".ends"):
            cell = None
        elif line[:1] in "MmNn" and re.search(r"\s[np]mos_", line) and cell not in fixed:
            # a kit cell's trailing layout comment ($) would swallow the parameter
            line = line.partition("$")[0].rstrip() + " delvtrand={agauss(0,delvt_sigma,1)}"
        lines.append(line)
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
    cells = env["varied"][bench]
    text = "\n".join([f"* mismatch bench, {folder.name}", f".option seed={seed}", f'.include "{env["header"]}"',
                      f'.include "{cells}"', f".param delvt_sigma={sigma} period={PERIOD}", *lines,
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
    distance = FIRST_STEP * 2 ** (len(tested) - 1)
    return CENTER + distance if ones else CENTER - distance


def read_frames(text, vdd):
    """Judged frames of a detector run: FB's lateness at the source, EARLY, the pins' mean lateness less
    the source's, and FB's lateness at the pins (mean of e5 and e6)."""
    rows = spicerun.echoed(text, "frame")
    if len(rows) <= STARTUP or any(len(row) != 5 for row in rows):
        raise MismatchError(f"the run printed {len(rows)} frame rows, none of them judged or some garbled")
    rows = np.array(rows)
    if not np.array_equal(rows[:, 0], np.arange(len(rows))):
        raise MismatchError("the frame rows are not numbered 0, 1, 2 ...")
    early = np.select([rows[:, 4] > 0.9 * vdd, rows[:, 4] < 0.1 * vdd], [1, 0], -1)
    if np.any(early < 0):
        raise MismatchError("EARLY sat between levels")

    # The flip is read at the pins, whose lateness must follow the source's order at e5 and at e6.
    # A failed measurement leaves -7 s. The pins' driver carries the detector's kickback and its
    # decision, so at ff a pin moved 0.04 ps for a 0.25 ps move of the source.
    skew = rows[:, 2:4] - rows[:, 1:2]
    moves = np.sign(np.diff(rows[:, 1:4], axis=0).round(6))
    if np.any(np.abs(skew) > 50) or np.any(moves[:, 1:] != moves[:, :1]):
        raise MismatchError("FB did not move at the pins as at its source")

    # the deck must have followed the search
    source, early = rows[STARTUP:, 1], early[STARTUP:]
    for count in range(len(source)):
        expected = next_lateness(source[:count], early[:count])
        if expected is None or abs(expected - source[count]) > 1e-3:
            raise MismatchError(f"frame {STARTUP + count} ran at {source[count]} ps, the search gives {expected}")
    if next_lateness(source, early) is not None:
        raise MismatchError(f"the search had not bracketed the flip to {RESOLUTION} ps in {len(rows)} frames")
    return source, early, skew.mean(), rows[STARTUP:, 2:4].mean(axis=1)


def flip(lateness, early):
    # midway between the latest lateness called early and the earliest called late
    ones, zeros = lateness[early == 1], lateness[early == 0]
    if not ones.size or not zeros.size or ones.max() >= zeros.min():
        raise MismatchError("EARLY does not turn from 1 to 0 once as FB gets later")
    return (ones.max() + zeros.min()) / 2


def detector_offset(env, seed):
    settings = dict(frame_cycles=FRAME_CYCLES, startup=STARTUP, center=CENTER, first_step=FIRST_STEP,
                    resolution=RESOLUTION, frames_max=FRAMES_MAX, first_edge=FIRST_EDGE,
                    window_delay=WINDOW_DELAY, max_step=DETECTOR_STEP_PS * PS)
    log = simulate(env, env["folder"] / f"detector_{seed}", "mismatch_detector.sp", seed, SIGMA_VOLTS,
                   [".param " + " ".join(f"{name}={value:g}" for name, value in settings.items())])
    _, early, skew, pins = read_frames(log, env["vdd"])
    found = figures(log, ["window_after_ref_ps", "drawn_mv"])
    if not WINDOW_RANGE_PS[0] <= found["window_after_ref_ps"] <= WINDOW_RANGE_PS[1]:
        raise MismatchError(f"WINDOW rose {found['window_after_ref_ps']:.1f} ps after e3, outside {WINDOW_RANGE_PS} ps")
    return dict(offset_ps=flip(pins, early), pin_skew_ps=skew, frames=len(pins) + STARTUP,
                detector_drawn_mv=found["drawn_mv"])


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
    # the detector deck's REF and FB drivers stand in for blocks that the line deck varies
    netlist, env["varied"] = env["netlist"].read_text(), {}
    for bench, fixed in (("mismatch_line.sp", ()), ("mismatch_detector.sp", ("receiver",))):
        text, kit = with_mismatch(netlist, fixed)
        env["varied"][bench] = env["folder"] / bench.replace(".sp", "_cells.spice")
        env["varied"][bench].write_text(text)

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
    print(f"detector_step_ps = {DETECTOR_STEP_PS:g}\nframe_cycles = {FRAME_CYCLES}\nframes_not_judged = {STARTUP}")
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
    print(f"detector_frames_total = {sum(row['frames'] for row in rows)}")
    columns = ["seed", *LINE_TERMS, "offset_ps", "pin_skew_ps", "frames", "quarter_error_ps", "strobe_error_ps"]
    errors = zip(rows, terms["quarter_error"], terms["strobe_error"])
    table = [",".join(columns)] + [",".join(
        [str(row["seed"]), *(f"{row[key]:.4f}" for key in [*LINE_TERMS, "offset_ps", "pin_skew_ps"]),
         str(row["frames"]), f"{error:.4f}", f"{strobe:.4f}"]) for row, error, strobe in errors]
    (env["folder"] / "mismatch_seeds.csv").write_text("\n".join(table) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, spicerun.SpiceError, OSError, ValueError) as failure:
        print(f"mismatch bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
