#!/usr/bin/env python3
"""Detector bench: the phase detector on transistors, one run per rate."""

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
SETTLE_CYCLES = 1
DEAD_ZONE_ERRORS_PS = (0.05, 0.1, 0.25, 0.5, 1.0, 2.0)
REACH_ERRORS_PS = (1, 2, 3, 5, 8, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70)
REACH_ROW_PS = 55
# FB low time ahead of a +E cycle that follows a -E cycle, 10 ps over the precharge limit
REACH_FB_LOW_PS = 55
DEAD_ZONE_FAILED = 99.0
RATES_GHZ = (4.0, 2.5, 5.0)


class BenchError(RuntimeError):
    pass


def fail_if(condition, message):
    if condition:
        raise BenchError(message)


# Stimulus

def dead_zone_sequence(magnitudes=DEAD_ZONE_ERRORS_PS):
    # rising order, then each error right after the largest of the other sign
    largest = max(magnitudes)
    return [sign * size for size in magnitudes for sign in (1, -1)] + [
        value for size in magnitudes for sign in (1, -1) for value in (-sign * largest, sign * size)]


def reach_sequence(period, magnitudes=REACH_ERRORS_PS):
    # a zero cycle, not judged, wherever FB would stay low too briefly before the next +E
    sizes = sorted(magnitudes, reverse=True)
    sequence = []
    for size, following in zip(sizes, sizes[1:] + [None]):
        sequence += [size, -size]
        if following is not None and round(period / 2 / PS) - size - following < REACH_FB_LOW_PS:
            sequence.append(0.0)
    return sequence


def clock_edges(period, errors_ps, settle=SETTLE_CYCLES, rest=REST):
    errors = np.array([0.0] * settle + list(errors_ps))
    ref = rest + period / 2 + period * np.arange(errors.size)
    fb = ref - errors * PS
    fail_if(np.any(np.diff(fb) <= period / 2 + EDGE), "an FB edge would overlap the one before it")
    return ref, fb, errors


def pwl(rising, period, vdd, edge=EDGE):
    fail_if(rising[0] - period / 2 < edge, "the first rising edge leaves no room for the opening falling edge")
    points = [(0.0, vdd), (rising[0] - period / 2 - edge / 2, vdd), (rising[0] - period / 2 + edge / 2, 0.0)]
    for moment in rising:
        points += [(moment + shift, level) for shift, level in
                   ((-edge / 2, 0.0), (edge / 2, vdd), ((period - edge) / 2, vdd), ((period + edge) / 2, 0.0))]
    fail_if(any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])), "PWL times must rise")
    return " ".join(f"{time:.9e} {volts:g}" for time, volts in points)


def deck_text(title, header, netlist, period, ref, fb, vdd, stop):
    return "\n".join([
        f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
        f".param period={period:.6g} cycles={len(ref)} first_edge={ref[0]:.9e} stop_at={stop:.9e}",
        f'.include "{ROOT / "benches/detector.sp"}"',
        f"V_ref ref_source 0 PWL({pwl(ref, period, vdd)})", f"V_fb fb_source 0 PWL({pwl(fb, period, vdd)})", ".end", ""])


def cycle_rows(text, count):
    fail_if("detector_run_finished" not in text, "ngspice never reached the end of its control block")
    try:
        rows = spicerun.echoed(text, "cycle")
    except spicerun.SpiceError as problem:
        raise BenchError(str(problem)) from None
    fail_if([row[:1] + [len(row)] for row in rows] != [[index, 8] for index in range(count)],
            f"expected {count} cycle rows of 8 numbers from the deck")
    rows = np.array(rows)[:, 1:]
    fail_if(not np.all(np.isfinite(rows)), "the deck printed a number that is not finite")
    return rows


def run_rate(folder, rate_ghz, errors_ps, header, netlist, vdd):
    period = 1e-9 / rate_ghz
    ref, fb, errors = clock_edges(period, errors_ps)
    # the last decision is read a period after the last REF fall
    stop = ref[-1] + 1.5 * period + 50 * PS
    deck = deck_text(f"Detector bench at {rate_ghz:g} GHz", header, netlist, period, ref, fb, vdd, stop)
    try:
        text = spicerun.run(deck, folder, f"detector_{rate_ghz:g}ghz".replace(".", "g"), minutes=20)
    except spicerun.SpiceError as problem:
        raise BenchError(str(problem)) from None
    return dict(period=period, ref_edges=ref, errors=errors, rows=cycle_rows(text, len(ref)))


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


def sign_reach(errors_ps, signs, floor_ps=0.0):
    correct, magnitudes = right_signs(errors_ps, signs), np.abs(np.asarray(errors_ps, float))
    reach = 0.0
    for size in np.unique(magnitudes[magnitudes >= floor_ps]):
        if not np.all(correct[(magnitudes >= floor_ps) & (magnitudes <= size)]):
            break
        reach = float(size)
    return reach


# Timing

def precharge_time(run, vdd, largest_error_ps=max(DEAD_ZONE_ERRORS_PS)):
    # only cycles whose own and next error are near lock
    small = np.abs(run["errors"]) <= largest_error_ps
    near_lock = small & np.append(small[1:], True)
    fail_if(not np.any(near_lock), "no cycle near lock to time the precharge on")
    worst = run["rows"][near_lock, 1:3].max()
    fail_if(not 0 < worst < run["period"] / 2 / PS, f"a PFD block took {worst:.1f} ps to precharge")
    return worst * PS


def decision_timing(run, vdd, judged_ps=REACH_ROW_PS):
    rows, judged = run["rows"], np.abs(run["errors"]) <= judged_ps
    pairs = judged & np.append(judged[1:], False)
    fail_if(not np.any(pairs), "no cycle to time the decision on")
    select = np.minimum(rows[pairs, 5], rows[pairs, 6])
    return rows[:, 3].mean() * PS, rows[judged, 4].min() * PS, select.min() * PS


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


def main():
    try:
        env = spicerun.environment()
    except spicerun.SpiceError as problem:
        print(f"detector bench: {problem}", file=sys.stderr)
        return 2
    header, netlist, folder = (env[key].resolve() for key in ("header", "netlist", "folder"))
    vdd, small = env["vdd"], dead_zone_sequence()
    try:
        text = netlist.read_text() + (ROOT / "circuits/phase_detector.sp").read_text()
        figures = {"transistors": transistor_count(text, ["phase_detector"])}
        precharge = {}
        for rate in RATES_GHZ:
            reach = reach_sequence(1e-9 / rate) if rate == 5.0 else []
            run = run_rate(folder, rate, small + reach, header, netlist, vdd)
            signs = cycle_signs(run, vdd)[SETTLE_CYCLES:]
            zone = dead_zone(small, signs[:len(small)])
            figures[f"dead_zone_{rate:g}ghz_ps".replace(".", "g")] = DEAD_ZONE_FAILED if zone is None else zone
            precharge[rate] = precharge_time(run, vdd)
            if reach:
                fastest, judged = run, np.array(reach)
                decided = signs[len(small):][judged != 0]
                judged = judged[judged != 0]
        figures["dead_zone_ps"] = max(value for name, value in figures.items() if name.startswith("dead_zone_"))
        figures["sign_reach_ps"] = sign_reach(judged, decided, floor_ps=figures["dead_zone_5ghz_ps"])
        wrong = judged[~right_signs(judged, decided)]
        figures["precharge_ps"] = worst_of(precharge)[1] / PS
        timing = decision_timing(fastest, vdd)
        for name, value in zip(("saff_clock_delay_ps", "saff_clock_margin_ps", "select_margin_ps"), timing):
            figures[name] = value / PS
    except (BenchError, OSError) as problem:
        print(f"detector bench at {env['corner']} failed: {problem}", file=sys.stderr)
        return 1

    if figures["dead_zone_ps"] == DEAD_ZONE_FAILED:
        print(f"dead zone wider than the largest swept error, {max(DEAD_ZONE_ERRORS_PS):g} ps")
    if wrong.size:
        print("wrong decisions at 5 GHz for errors of " + ", ".join(f"{value:g}" for value in wrong) + " ps")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if name.endswith("_ps") and "dead_zone" not in name else f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
