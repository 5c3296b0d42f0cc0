#!/usr/bin/env python3
"""Detector bench: the phase detector on transistors, one decision a frame, one run per rate."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
EDGE = 20 * PS
REST = 300 * PS
# WINDOW follows REF's rise by the divider's slowest first toggle
WINDOW_DELAY = 70 * PS
FRAME_CYCLES = 4
SETTLE_FRAMES = 1
MAX_STEP = 1 * PS
DEAD_ZONE_ERRORS_PS = (0.05, 0.1, 0.25, 0.5, 1.0, 2.0)
REACH_ERRORS_PS = (3, 10, 20, 30, 40, 45, 50, 55, 60, 65, 70)
REACH_ROW_PS = 55
# least FB low time, 10 ps over the precharge limit
FB_LOW_PS = 55
DEAD_ZONE_FAILED = 99.0
RATES_GHZ = (5.0, 2.5)
# The dead-zone row is judged at ss alone: there every error goes in at 5.0 GHz and the smallest
# at 2.5 GHz, and the other corners take the smallest only, for the EARLY timing.
PLANS = {"ss": {5.0: ("dead zone", "reach"), 2.5: ("smallest",)}}
OTHER_PLAN = {5.0: ("smallest", "reach")}
COLUMNS = ("early", "early_low", "early_high", "settle", "read_margin", "pre_up", "pre_dn", "clock_delay",
           "clock_margin", "swap_early", "swap_late", "swap_precharge", "release_before", "release_after", "missing")


class BenchError(RuntimeError):
    pass


def fail_if(condition, message):
    if condition:
        raise BenchError(message)


# Stimulus

def dead_zone_sequence(magnitudes=DEAD_ZONE_ERRORS_PS):
    # every error of both signs, each right after the largest of the other sign
    largest = max(magnitudes)
    return [value for size in magnitudes for sign in (1, -1) for value in (-sign * largest, sign * size)]


def reach_sequence(magnitudes=REACH_ERRORS_PS):
    # falling FB lead throughout, so FB's low time never shrinks between frames
    sizes = sorted(magnitudes, reverse=True)
    return sizes + [-size for size in sizes[::-1]]


def sequence(parts):
    smallest, largest = min(DEAD_ZONE_ERRORS_PS), max(DEAD_ZONE_ERRORS_PS)
    known = {"dead zone": dead_zone_sequence(), "smallest": [-largest, smallest, largest, -smallest],
             "reach": reach_sequence()}
    return [error for part in parts for error in known[part]]


def cycle_errors(frame_errors, frame_cycles=FRAME_CYCLES):
    # cycle 0 of each frame moves halfway, as FB does while line A has the new code and B not yet
    errors = np.array(frame_errors, float)
    before = np.concatenate([[0.0], errors[:-1]])
    return np.column_stack([(before + errors) / 2] + [errors] * (frame_cycles - 1)).ravel()


def clock_edges(period, frame_errors, frame_cycles=FRAME_CYCLES, settle=SETTLE_FRAMES, rest=REST):
    errors = np.array([0.0] * settle + list(frame_errors))
    cycles = cycle_errors(errors, frame_cycles)
    ref = rest + period / 2 + period * np.arange(cycles.size)
    fb = ref - cycles * PS
    fail_if(np.any(fb[1:] - fb[:-1] - period / 2 < FB_LOW_PS * PS), f"FB would stay low under {FB_LOW_PS} ps")
    return ref, fb, errors


def pwl(rising, period, vdd, edge=EDGE):
    fail_if(rising[0] - period / 2 < edge, "the first rising edge leaves no room for the opening falling edge")
    points = [(0.0, vdd), (rising[0] - period / 2 - edge / 2, vdd), (rising[0] - period / 2 + edge / 2, 0.0)]
    for moment in rising:
        points += [(moment + shift, level) for shift, level in
                   ((-edge / 2, 0.0), (edge / 2, vdd), ((period - edge) / 2, vdd), ((period + edge) / 2, 0.0))]
    return pwl_text(points)


def window_pwl(ref, frame_cycles, vdd, delay=WINDOW_DELAY, edge=EDGE):
    # high from the last cycle of each frame to the first of the next, and before frame 0
    points = [(0.0, vdd)]
    for first in ref[::frame_cycles]:
        points += [(first + delay - edge / 2, vdd), (first + delay + edge / 2, 0.0)]
        last = first + (frame_cycles - 1) * (ref[1] - ref[0])
        points += [(last + delay - edge / 2, 0.0), (last + delay + edge / 2, vdd)]
    return pwl_text(points)


def pwl_text(points):
    fail_if(any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])), "PWL times must rise")
    return " ".join(f"{time:.9e} {volts:g}" for time, volts in points)


def deck_text(title, header, netlist, period, ref, fb, vdd, frame_cycles, stop, max_step=MAX_STEP, core_edge=False):
    settings = (f"period={period:.6g} frames={len(ref) // frame_cycles} frame_cycles={frame_cycles} "
                f"first_edge={ref[0]:.9e} stop_at={stop:.9e} max_step={max_step:.3g} core_edge={int(core_edge)}")
    return "\n".join([
        f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f".param {settings}",
        f'.include "{ROOT / "benches/detector.sp"}"',
        f"V_ref ref_source 0 PWL({pwl(ref, period, vdd)})", f"V_fb fb_source 0 PWL({pwl(fb, period, vdd)})",
        f"V_window window_source 0 PWL({window_pwl(ref, frame_cycles, vdd)})", ".end", ""])


def frame_rows(text, count):
    fail_if("detector_run_finished" not in text, "ngspice never reached the end of its control block")
    try:
        rows = spicerun.echoed(text, "frame")
    except spicerun.SpiceError as problem:
        raise BenchError(str(problem)) from None
    width = len(COLUMNS) + 1
    fail_if([row[:1] + [len(row)] for row in rows] != [[index, width] for index in range(count)],
            f"expected {count} frame rows of {width} numbers from the deck")
    rows = np.array(rows)[:, 1:]
    fail_if(not np.all(np.isfinite(rows)), "the deck printed a number that is not finite")
    missing = rows[:, column("missing")]
    fail_if(np.any(missing != 0), f"the deck found no crossing for {int(missing.sum())} meas lines")
    return rows


def pin_edges(text):
    """REF's and FB's 20-80 % rise and FB's lag behind REF at the pins, in frame 0, in ps."""
    try:
        edges = spicerun.echoed(text, "edges")
    except spicerun.SpiceError as problem:
        raise BenchError(str(problem)) from None
    fail_if(len(edges) != 1 or len(edges[0]) != 3 or not all(0 < edge < 50 for edge in edges[0][:2])
            or abs(edges[0][2]) > 50, "the deck found no pin edges in frame 0")
    return edges[0]


def run_rate(folder, rate_ghz, errors_ps, header, netlist, vdd, frame_cycles=FRAME_CYCLES, name=None, core_edge=False):
    period = 1e-9 / rate_ghz
    ref, fb, errors = clock_edges(period, errors_ps, frame_cycles)
    # the last decision is read in the last frame's cycle 3
    stop = ref[-frame_cycles] + 3.5 * period + 50 * PS
    deck = deck_text(f"Detector bench at {rate_ghz:g} GHz", header, netlist, period, ref, fb, vdd, frame_cycles, stop,
                     core_edge=core_edge)
    name = name or f"detector_{rate_ghz:g}ghz".replace(".", "g")
    try:
        text = spicerun.run(deck, folder, name, minutes=20)
    except spicerun.SpiceError as problem:
        raise BenchError(str(problem)) from None
    return dict(period=period, errors=errors, rows=frame_rows(text, len(errors)), edges_ps=pin_edges(text))


# Decisions

def cycle_signs(run, vdd):
    early = run["rows"][:, 0]
    return np.where(early > 0.9 * vdd, 1, np.where(early < 0.1 * vdd, -1, 0))


def right_signs(errors_ps, signs):
    errors_ps, signs = np.asarray(errors_ps, float), np.asarray(signs)
    fail_if(errors_ps.shape != signs.shape or errors_ps.size == 0, "errors and decisions must pair up")
    fail_if(np.any(errors_ps == 0), "a zero error has no right sign")
    return np.sign(errors_ps) == signs


def dead_zone(errors_ps, signs):
    correct, magnitudes = right_signs(errors_ps, signs), np.abs(np.asarray(errors_ps, float))
    return next((float(size) for size in np.unique(magnitudes) if np.all(correct[magnitudes >= size])), None)


def flip_point(errors_ps, signs):
    # midway between the largest error called late and the smallest called early
    right_signs(errors_ps, signs)
    errors, signs = np.asarray(errors_ps, float), np.asarray(signs)
    late, early = errors[signs < 0], errors[signs > 0]
    fail_if(late.size == 0 or early.size == 0, "EARLY never took both levels")
    return (late.max() + early.min()) / 2


def sign_reach(errors_ps, signs, floor_ps=0.0):
    correct, magnitudes = right_signs(errors_ps, signs), np.abs(np.asarray(errors_ps, float))
    reach = 0.0
    for size in np.unique(magnitudes[magnitudes >= floor_ps]):
        if not np.all(correct[(magnitudes >= floor_ps) & (magnitudes <= size)]):
            break
        reach = float(size)
    return reach


def hold_faults(run, vdd):
    # frames whose EARLY left its level between the samplers' read and the next decision
    rows = run["rows"][SETTLE_FRAMES:]
    high = rows[:, 0] > vdd / 2
    return int(np.count_nonzero(np.where(high, rows[:, 1] < 0.9 * vdd, rows[:, 2] > 0.1 * vdd)))


# Timing

def column(name):
    return COLUMNS.index(name)


def precharge_time(run, vdd, largest_error_ps=max(DEAD_ZONE_ERRORS_PS)):
    # frames near lock whose cycle 0 is near lock too
    small = np.abs(run["errors"]) <= largest_error_ps
    near_lock = small & np.insert(small[:-1], 0, True)
    fail_if(not np.any(near_lock), "no frame near lock to time the precharge on")
    worst = run["rows"][near_lock][:, [column("pre_up"), column("pre_dn")]].max()
    fail_if(not 0 < worst < run["period"] / 2 / PS, f"a PFD block took {worst:.1f} ps to precharge")
    return worst * PS


def decision_timing(run, vdd, judged_ps=REACH_ROW_PS, near_ps=max(DEAD_ZONE_ERRORS_PS)):
    """SAFF clock delay (mean), and the least SAFF clock, swap and release margins over the judged
    frames, in ps; the swap margins also over the frames near lock. Frame 0 is left out."""
    rows, errors = run["rows"][SETTLE_FRAMES:], np.abs(run["errors"][SETTLE_FRAMES:])
    fail_if(not np.any(errors <= near_ps), "no frame to time the decision on")
    judged, near = rows[errors <= judged_ps], rows[errors <= near_ps]
    figures = dict(saff_clock_delay_ps=judged[:, column("clock_delay")].mean(),
                   saff_clock_margin_ps=judged[:, column("clock_margin")].min(),
                   release_margin_ps=judged[:, [column("release_before"), column("release_after")]].min())
    for name in ("swap_early", "swap_late", "swap_precharge"):
        figures[f"{name}_margin_ps"] = judged[:, column(name)].min()
        figures[f"{name}_margin_lock_ps"] = near[:, column(name)].min()
    return figures


def early_timing(run, vdd):
    """Worst REF fall (6.5T) to EARLY at 50 %, and least margin to the read at 7.5T, over the frames
    whose decision differs from the one before, in ps."""
    signs = cycle_signs(run, vdd)
    changed = np.flatnonzero((signs[1:] != signs[:-1]) & (signs[1:] != 0)) + 1
    changed = changed[changed >= SETTLE_FRAMES]
    fail_if(changed.size == 0, "EARLY never changed, so its settling can't be timed")
    settle, margin = run["rows"][changed, column("settle")], run["rows"][changed, column("read_margin")]
    fail_if(np.any(settle <= 0) or np.any(settle > run["period"] * 2 / PS), "EARLY's settling was not found")
    return settle.max(), margin.min()


def worst_of(figures):
    fail_if(not figures, "nothing to pick a worst from")
    key = max(figures, key=figures.get)
    fail_if(not math.isfinite(figures[key]), f"{key} is not finite")
    return key, figures[key]


def transistor_count(netlist_text, cells):
    bodies = {name: cell.lines for name, cell in spicerun.subcircuits(netlist_text).items()}

    def count(cell, depth=0):
        fail_if(cell not in bodies or depth > 20, f"the netlist holds no subcircuit {cell}, or it nests too deep")
        devices = sum(words[0][0] in "mn" and any(re.match(r"[np]mos_", word) for word in words)
                      for words in bodies[cell])
        children = [[word for word in words if "=" not in word][-1] for words in bodies[cell] if words[0][0] == "x"]
        return devices + sum(count(child, depth + 1) for child in children if child in bodies)

    return sum(count(cell.lower()) for cell in cells)


def measure(env):
    header, netlist, folder, vdd = env["header"], env["netlist"], env["folder"], env["vdd"]
    text = netlist.read_text() + (ROOT / "circuits/phase_detector.sp").read_text()
    figures, notes, precharge = {"transistors": transistor_count(text, ["phase_detector"])}, [], {}
    for rate, parts in PLANS.get(env["corner"], OTHER_PLAN).items():
        frame_errors = sequence(parts)
        run = run_rate(folder, rate, frame_errors, header, netlist, vdd)
        signs = cycle_signs(run, vdd)[SETTLE_FRAMES:]
        small = np.abs(frame_errors) <= max(DEAD_ZONE_ERRORS_PS)
        label = f"{rate:g}ghz".replace(".", "g")
        zone = dead_zone(np.array(frame_errors)[small], signs[small])
        figures[f"dead_zone_{label}_ps"] = DEAD_ZONE_FAILED if zone is None else zone
        figures[f"flip_point_{label}_ps"] = flip_point(np.array(frame_errors)[small], signs[small])
        figures[f"early_hold_faults_{label}"] = hold_faults(run, vdd)
        precharge[rate] = precharge_time(run, vdd)
        if rate == 5.0:
            figures["sign_reach_ps"] = sign_reach(frame_errors, signs, floor_ps=figures["dead_zone_5ghz_ps"])
            wrong = np.array(frame_errors)[~right_signs(frame_errors, signs)]
            notes += ["wrong decisions at 5 GHz for errors of " + ", ".join(f"{value:g}" for value in wrong) + " ps"
                      ] if wrong.size else []
            figures |= decision_timing(run, vdd)
            figures["early_settle_ps"], figures["early_read_margin_ps"] = early_timing(run, vdd)
    figures["dead_zone_ps"] = max(value for name, value in figures.items() if name.startswith("dead_zone_"))
    figures["precharge_ps"] = worst_of(precharge)[1] / PS
    fail_if("sign_reach_ps" not in figures, "no run at 5.0 GHz")
    return figures, notes


def main():
    try:
        env = spicerun.environment()
    except spicerun.SpiceError as problem:
        print(f"detector bench: {problem}", file=sys.stderr)
        return 2
    env = {key: value.resolve() if isinstance(value, Path) else value for key, value in env.items()}
    try:
        figures, notes = measure(env)
    except (BenchError, OSError) as problem:
        print(f"detector bench at {env['corner']} failed: {problem}", file=sys.stderr)
        return 1
    if figures["dead_zone_ps"] == DEAD_ZONE_FAILED:
        notes.append(f"dead zone wider than the largest swept error, {max(DEAD_ZONE_ERRORS_PS):g} ps")
    for line in notes:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if name.endswith("_ps") and "dead_zone" not in name else f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
