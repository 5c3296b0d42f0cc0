#!/usr/bin/env python3
"""Detector bench: phase_detector on transistors (benches/detector.sp), one run per rate."""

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
# both clocks are held high from rest before the opening falling edge
REST = 300 * PS
SETTLE_CYCLES = 1
DEAD_ZONE_ERRORS_PS = (0.05, 0.1, 0.25, 0.5, 1.0, 2.0)
REACH_ERRORS_PS = (1, 2, 3, 5, 8, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70)
REACH_ROW_PS = 55
# FB low time before a +E cycle that directly follows a -E cycle, 10 ps over the precharge limit
REACH_FB_LOW_PS = 55
DEAD_ZONE_FAILED = 99.0
RATES_GHZ = (4.0, 2.5, 5.0)


class BenchError(RuntimeError):
    """A run or a trace that can't give a trustworthy figure."""


# Stimulus

def dead_zone_sequence(magnitudes=DEAD_ZONE_ERRORS_PS):
    """Every small error twice: in rising order, and right after the largest error of the other sign."""
    largest = max(magnitudes)
    sequence = [sign * size for size in magnitudes for sign in (1, -1)]
    for size in magnitudes:
        for sign in (1, -1):
            sequence += [-sign * largest, sign * size]
    return sequence


def reach_sequence(period, magnitudes=REACH_ERRORS_PS):
    """Largest error first, each sign, with a zero-error cycle (not judged) wherever FB would be low
    for less than REACH_FB_LOW_PS between a -E cycle and the next pair's +E'."""
    sizes = sorted(magnitudes, reverse=True)
    sequence = []
    for size, following in zip(sizes, sizes[1:] + [None]):
        sequence += [size, -size]
        if following is not None and round(period / 2 / PS) - size - following < REACH_FB_LOW_PS:
            sequence.append(0.0)
    return sequence


def clock_edges(period, errors_ps, settle=SETTLE_CYCLES, rest=REST):
    """Rising-edge times (50 % points) of REF and FB. FB leads REF by the cycle's error."""
    errors = np.array([0.0] * settle + list(errors_ps))
    ref = rest + period / 2 + period * np.arange(errors.size)
    fb = ref - errors * PS
    if np.any(np.diff(fb) <= period / 2 + EDGE):
        raise BenchError("an FB edge would overlap the one before it; reorder the error sequence")
    return ref, fb, errors


def pwl(rising, period, vdd, edge=EDGE):
    """PWL points of a clock high from rest, then high for half a period from each rising 50 % point."""
    if rising[0] - period / 2 < edge:
        raise BenchError("the first rising edge leaves no room for the opening falling edge")
    points = [(0.0, vdd), (rising[0] - period / 2 - edge / 2, vdd), (rising[0] - period / 2 + edge / 2, 0.0)]
    for moment in rising:
        points += [(moment - edge / 2, 0.0), (moment + edge / 2, vdd),
                   (moment + period / 2 - edge / 2, vdd), (moment + period / 2 + edge / 2, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BenchError("PWL times must rise")
    return " ".join(f"{time:.9e} {volts:g}" for time, volts in points)


def deck_text(title, header, netlist, period, ref, fb, vdd, stop):
    return "\n".join([
        f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
        f".param period={period:.6g} cycles={len(ref)} first_edge={ref[0]:.9e} stop_at={stop:.9e}",
        f'.include "{ROOT / "benches/detector.sp"}"',
        f"V_ref ref_source 0 PWL({pwl(ref, period, vdd)})", f"V_fb fb_source 0 PWL({pwl(fb, period, vdd)})", ".end", ""])


def cycle_rows(text, count):
    """The deck's row for every cycle: EARLY (V), then in ps the UP and DN block precharge, REF falling to
    the SAFF clock, and the SAFF clock and select margins after the later pulse, and the next pulse's margin."""
    if "detector_run_finished" not in text:
        raise BenchError("ngspice never reached the end of its control block")
    try:
        rows = spicerun.echoed(text, "cycle")
    except spicerun.SpiceError as problem:
        raise BenchError(str(problem)) from None
    if [row[:1] + [len(row)] for row in rows] != [[index, 8] for index in range(count)]:
        raise BenchError(f"expected {count} cycle rows of 8 numbers from the deck")
    rows = np.array(rows)[:, 1:]
    if not np.all(np.isfinite(rows)):
        raise BenchError("the deck printed a number that is not finite")
    return rows


def run_rate(folder, rate_ghz, errors_ps, header, netlist, vdd):
    period = 1e-9 / rate_ghz
    ref, fb, errors = clock_edges(period, errors_ps)
    # the last decision is read a period after the last REF falling edge
    stop = ref[-1] + 1.5 * period + 50 * PS
    name = f"detector_{rate_ghz:g}ghz".replace(".", "g")
    try:
        text = spicerun.run(deck_text(f"Detector bench at {rate_ghz:g} GHz", header, netlist, period, ref, fb, vdd,
                                      stop), folder, name, minutes=20)
    except spicerun.SpiceError as problem:
        raise BenchError(str(problem)) from None
    return dict(period=period, ref_edges=ref, errors=errors, rows=cycle_rows(text, len(ref)))


# Decisions

def cycle_signs(run, vdd):
    """+1 or -1 for a clean EARLY level in each cycle, 0 where it sat between 10 % and 90 %."""
    early = run["rows"][:, 0]
    return np.where(early > 0.9 * vdd, 1, np.where(early < 0.1 * vdd, -1, 0))


def right_signs(errors_ps, signs):
    """True where EARLY is 1 for a positive error (FB leads) and 0 for a negative one."""
    errors_ps, signs = np.asarray(errors_ps, float), np.asarray(signs)
    if errors_ps.shape != signs.shape or errors_ps.size == 0:
        raise BenchError("errors and decisions must pair up")
    if np.any(errors_ps == 0):
        raise BenchError("a zero error has no right sign")
    return np.sign(errors_ps) == signs


def dead_zone(errors_ps, signs):
    """Smallest swept magnitude E with every error of magnitude E or more decided right; None if none is."""
    correct, magnitudes = right_signs(errors_ps, signs), np.abs(np.asarray(errors_ps, float))
    return next((float(size) for size in np.unique(magnitudes) if np.all(correct[magnitudes >= size])), None)


def sign_reach(errors_ps, signs, floor_ps=0.0):
    """Largest swept magnitude E with every error from floor_ps up to E decided right; 0 if the first fails."""
    correct, magnitudes = right_signs(errors_ps, signs), np.abs(np.asarray(errors_ps, float))
    reach = 0.0
    for size in np.unique(magnitudes[magnitudes >= floor_ps]):
        if not np.all(correct[(magnitudes >= floor_ps) & (magnitudes <= size)]):
            break
        reach = float(size)
    return reach


# Timing

def precharge_time(run, vdd, largest_error_ps=max(DEAD_ZONE_ERRORS_PS)):
    """Worst precharge time of the two PFD blocks, in seconds, over cycles whose error and next error
    are within largest_error_ps."""
    small = np.abs(run["errors"]) <= largest_error_ps
    near_lock = small & np.append(small[1:], True)
    if not np.any(near_lock):
        raise BenchError("no cycle near lock to time the precharge on")
    worst = run["rows"][near_lock, 1:3].max()
    if not 0 < worst < run["period"] / 2 / PS:
        raise BenchError(f"a PFD block took {worst:.1f} ps to precharge")
    return worst * PS


def decision_timing(run, vdd, judged_ps=REACH_ROW_PS):
    """REF falling to the SAFF clock (mean), and the least margins over cycles with errors up to judged_ps:
    SAFF clock minus the later pulse end, and the select edge against the pulses on either side of it."""
    rows, judged = run["rows"], np.abs(run["errors"]) <= judged_ps
    pairs = judged & np.append(judged[1:], False)
    if not np.any(pairs):
        raise BenchError("no cycle to time the decision on")
    select = np.minimum(rows[pairs, 5], rows[pairs, 6])
    return rows[:, 3].mean() * PS, rows[judged, 4].min() * PS, select.min() * PS


def worst_of(figures):
    """The largest value and its key."""
    if not figures:
        raise BenchError("nothing to pick a worst from")
    key = max(figures, key=figures.get)
    if not math.isfinite(figures[key]):
        raise BenchError(f"{key} is not finite")
    return key, figures[key]


def transistor_count(netlist_text, cells):
    """Transistors in the named subcircuits, with their own subcircuit instances expanded."""
    bodies, current = {}, None
    for words in (line.lower().split() for line in netlist_text.splitlines()):
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = bodies.setdefault(words[1], [])
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None:
            current.append(words)

    def count(cell, depth=0):
        if cell not in bodies or depth > 20:
            raise BenchError(f"the netlist holds no subcircuit {cell}, or it nests too deep")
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
    vdd = env["vdd"]
    small = dead_zone_sequence()
    try:
        text = netlist.read_text() + (ROOT / "circuits/phase_detector.sp").read_text()
        figures = {"transistors": transistor_count(text, ["phase_detector"])}
        zones, precharge = {}, {}
        for rate in RATES_GHZ:
            reach = reach_sequence(1e-9 / rate) if rate == 5.0 else []
            run = run_rate(folder, rate, small + reach, header, netlist, vdd)
            signs = cycle_signs(run, vdd)[SETTLE_CYCLES:]
            zones[rate] = dead_zone(small, signs[:len(small)])
            precharge[rate] = precharge_time(run, vdd)
            if reach:
                fastest, judged = run, np.array(reach)
                decided = signs[len(small):][judged != 0]
                judged = judged[judged != 0]
        for rate, zone in zones.items():
            figures[f"dead_zone_{rate:g}ghz_ps".replace(".", "g")] = DEAD_ZONE_FAILED if zone is None else zone
        figures["dead_zone_ps"] = max(figures[f"dead_zone_{rate:g}ghz_ps".replace(".", "g")] for rate in zones)
        floor = figures["dead_zone_5ghz_ps"]
        figures["sign_reach_ps"] = sign_reach(judged, decided, floor_ps=floor)
        wrong = judged[~right_signs(judged, decided)]
        figures["precharge_ps"] = worst_of(precharge)[1] / PS
        delay, clock_margin, select_margin = decision_timing(fastest, vdd)
        figures |= {"saff_clock_delay_ps": delay / PS, "saff_clock_margin_ps": clock_margin / PS,
                    "select_margin_ps": select_margin / PS}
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
