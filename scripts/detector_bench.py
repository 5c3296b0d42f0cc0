#!/usr/bin/env python3
"""Detector bench: pfd, pulse_integrator and saff on transistors, driven by real clocks."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from waveform import WaveError, crossings, read_wrdata  # noqa: E402

PS = 1e-12
EDGE = 20 * PS
# The clocks are held high from rest for 300 ps before the opening falling edge. At 5.0 GHz
# precharge_time also times that edge, and at tt it gives the slowest precharge (25.45 ps
# against 25.11 ps in the stimulus), so a shorter rest would move the figure.
REST = 300 * PS
# one zero-error cycle, which also gives each rate its slowest precharge in the stimulus
SETTLE_CYCLES = 1
DEAD_ZONE_ERRORS_PS = (0.25, 0.5, 1.0, 2.0)
REACH_ERRORS_PS = (1, 2, 3, 5, 8, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70)
REACH_ROW_PS = 55
# FB low time before a +E cycle that directly follows a -E cycle, 10 ps over the precharge limit
REACH_FB_LOW_PS = 55
DEAD_ZONE_FAILED = 99.0
PRECHARGED_FRACTION = 0.1
MAX_STEP = 0.5 * PS
RATES_GHZ = (4.0, 2.5, 5.0)
PROBES = ("ref", "fb", "up", "dn", "early", "x_pfd.up_seen", "x_pfd.dn_seen", "x_pfd.up_ended",
          "x_pfd.dn_ended", "x_saff.ck")


class BenchError(RuntimeError):
    """A run or a trace that can't give a trustworthy figure."""


# Error sequences

def dead_zone_sequence(magnitudes=DEAD_ZONE_ERRORS_PS):
    """Every small error twice: once in rising order, once right after the largest error of the other sign."""
    largest = max(magnitudes)
    sequence = [sign * size for size in magnitudes for sign in (1, -1)]
    for size in magnitudes:
        for sign in (1, -1):
            sequence += [-sign * largest, sign * size]
    return sequence


def reach_sequence(period, magnitudes=REACH_ERRORS_PS):
    """Largest error first, each sign, with a cycle at zero error (not judged) where FB needs one.

    Going from -E to the next pair's +E' moves FB earlier by E + E', which takes that much off
    its low time. Where less than REACH_FB_LOW_PS would be left, a zero-error cycle goes between
    the pairs, so FB loses no edge and the PFD has precharged before the next judged cycle."""
    sizes = sorted(magnitudes, reverse=True)
    sequence = []
    for size, following in zip(sizes, sizes[1:] + [None]):
        sequence += [size, -size]
        if following is not None and round(period / 2 / PS) - size - following < REACH_FB_LOW_PS:
            sequence.append(0.0)
    return sequence


# Stimulus

def clock_edges(period, errors_ps, settle=SETTLE_CYCLES, rest=REST):
    """Rising-edge times (50 % points) of REF and FB. FB leads REF by the cycle's error."""
    errors = [0.0] * settle + list(errors_ps)
    start = rest + period / 2
    ref = np.array([start + index * period for index in range(len(errors))])
    fb = ref - np.array(errors) * PS
    if np.any(np.diff(fb) <= period / 2 + EDGE):
        raise BenchError("an FB edge would overlap the one before it; reorder the error sequence")
    return ref, fb, np.array(errors)


def pwl(rising, period, vdd, edge=EDGE):
    """PWL points of a clock with the given rising 50 % points and a half-period high time."""
    if rising[0] - period / 2 < edge:
        raise BenchError("the first rising edge leaves no room for the opening falling edge")
    # Start high so the SAFF begins in precharge and the operating point has no floating latch node
    first_fall = rising[0] - period / 2
    points = [(0.0, vdd), (first_fall - edge / 2, vdd), (first_fall + edge / 2, 0.0)]
    for moment in rising:
        for centre, low, high in ((moment, 0.0, vdd), (moment + period / 2, vdd, 0.0)):
            points += [(centre - edge / 2, low), (centre + edge / 2, high)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("PWL times must rise")
    return " ".join(f"{time:.9e} {volts:g}" for time, volts in points)


# Deck

DRIVER = """\
.subckt bench_driver IN OUT VDD VSS
Nmp1 mid IN VDD VDD pmos_rvt l=20n nfin=2
Nmn1 mid IN VSS VSS nmos_rvt l=20n nfin=2
Nmp2 OUT mid VDD VDD pmos_rvt l=20n nfin=4
Nmn2 OUT mid VSS VSS nmos_rvt l=20n nfin=4
Cw_mid mid VSS {cwire*cap_scale}
.ends bench_driver
"""


def deck_text(title, header, netlist, period, ref, fb, vdd, stop, data_file):
    probes = " ".join(f"v({name})" for name in PROBES)
    return f"""* {title}
.include "{header}"
.include "{netlist}"
{DRIVER}
V_supply vdd 0 {{vdd}}
V_ref ref_source 0 PWL({pwl(ref, period, vdd)})
V_fb fb_source 0 PWL({pwl(fb, period, vdd)})
R_ref ref_source ref_in {{50*res_scale}}
R_fb fb_source fb_in {{50*res_scale}}
X_ref_driver ref_in ref vdd 0 bench_driver
X_fb_driver fb_in fb vdd 0 bench_driver

X_pfd ref fb up dn vdd 0 pfd
X_int up dn ref su sd vdd 0 pulse_integrator
X_saff su sd ref early vdd 0 saff

* REF also feeds the integrator and SAFF, so FB carries an idle copy of each to match
X_fb_dummy_int 0 0 fb dummy_su dummy_sd vdd 0 pulse_integrator
X_fb_dummy_saff dummy_su dummy_sd fb dummy_early vdd 0 saff
* EARLY drives one sampler D pin
Nmp_load early_load early vdd vdd pmos_rvt l=20n nfin=1
Nmn_load early_load early 0 0 nmos_rvt l=20n nfin=1

Cw_ref ref 0 {{cwire*cap_scale}}
Cw_fb fb 0 {{cwire*cap_scale}}
Cw_up up 0 {{cwire*cap_scale}}
Cw_dn dn 0 {{cwire*cap_scale}}
Cw_su su 0 {{cwire*cap_scale}}
Cw_sd sd 0 {{cwire*cap_scale}}
Cw_early early 0 {{cwire*cap_scale}}
Cw_early_load early_load 0 {{cwire*cap_scale}}

* The kit's models often find no DC operating point for the latches, so the run starts from
* rest (uic) with the clocks high, the SAFF in precharge and the sense nodes charged
.ic v(vdd)={{vdd}} v(su)={{vdd}} v(sd)={{vdd}} v(dummy_su)={{vdd}} v(dummy_sd)={{vdd}}
.options method=trap
.save {probes}
.tran {MAX_STEP:.3e} {stop:.9e} 0 {MAX_STEP:.3e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data_file} {probes}
echo detector_run_finished
.endc
.end
"""


LOG_PROBLEM = re.compile(r"(?im)^\s*(error|fatal)\b|error:|aborted|timestep too small|interrupted|"
                         r"unable to open|undefined parameter|no such (vector|command)|can't find")


def check_log(text, stop, data):
    """Raise unless ngspice reached the end of its analysis cleanly."""
    if problem := LOG_PROBLEM.search(text):
        raise BenchError(f"ngspice reported: {problem.group(0).strip()}")
    if "detector_run_finished" not in text:
        raise BenchError("ngspice never reached the end of its control block")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")


def run_rate(folder, rate_ghz, errors_ps, header, netlist, vdd):
    period = 1e-9 / rate_ghz
    ref, fb, errors = clock_edges(period, errors_ps)
    # the last decision is read a period after the last REF falling edge, which lags by the driver
    stop = ref[-1] + 1.5 * period + 50 * PS
    name = f"detector_{rate_ghz:g}ghz".replace(".", "g")
    data_file = folder / f"{name}.data"
    data_file.unlink(missing_ok=True)
    try:
        text = spicerun.run(deck_text(f"Detector bench at {rate_ghz:g} GHz", header, netlist, period, ref, fb, vdd, stop,
                                      data_file.name), folder, name, minutes=20)
    except spicerun.SpiceError as problem:
        raise BenchError(str(problem)) from None
    try:
        data = read_wrdata(data_file)
    except WaveError as problem:
        raise BenchError(str(problem)) from None
    check_log(text, stop, data)
    missing = [probe for probe in PROBES if f"v({probe})" not in data and probe not in data]
    if missing:
        raise BenchError(f"the data file lacks {', '.join(missing)}")
    traces = {probe: data.get(f"v({probe})", data.get(probe)) for probe in PROBES}
    return dict(period=period, ref_edges=ref, errors=errors, time=data["time"], traces=traces)


# Figure extraction

def edge_times(time, values, level, rising, count_at_least=1):
    found = crossings(time, values, level, rising)
    if found.size < count_at_least:
        raise BenchError(f"expected at least {count_at_least} edges, found {found.size}")
    return found


def cycle_falls(time, values, vdd, first_rise, count):
    """The first count falling 50 % crossings after first_rise."""
    falls = crossings(time, values, vdd / 2, False)
    falls = falls[falls > first_rise][:count]
    if falls.size != count:
        raise BenchError(f"expected {count} falling edges, found {falls.size}")
    return falls


def level_at(time, values, moments, vdd):
    """+1 or -1 for a clean logic level at each moment, 0 where the trace sits between 10 % and 90 %."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    moments = np.asarray(moments, float)
    if moments.size == 0 or np.any(moments < time[0]) or np.any(moments > time[-1]):
        raise BenchError("a sampling moment lies outside the trace")
    sampled = np.interp(moments, time, values)
    return np.where(sampled > 0.9 * vdd, 1, np.where(sampled < 0.1 * vdd, -1, 0))


def cycle_signs(run, vdd):
    """EARLY for each cycle, read where the samplers read it: at the next REF falling edge.

    The SAFF decides on REF falling, so the decision on cycle k is read at the falling edge
    of cycle k + 1, just before the SAFF is clocked again."""
    time, traces = run["time"], run["traces"]
    count = len(run["ref_edges"])
    # the run starts from rest, so REF rises once before the stimulus begins
    ref_rising = edge_times(time, traces["ref"], vdd / 2, True, count)
    ref_rising = ref_rising[ref_rising > run["ref_edges"][0] - run["period"] / 2]
    if ref_rising.size != count:
        raise BenchError(f"REF shows {ref_rising.size} rising edges, the stimulus has {count}")
    falls = cycle_falls(time, traces["ref"], vdd, ref_rising[0], count)
    moments = np.append(falls[1:], falls[-1] + run["period"]) - 2 * PS
    return level_at(time, traces["early"], moments, vdd)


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
    correct = right_signs(errors_ps, signs)
    magnitudes = np.abs(np.asarray(errors_ps, float))
    for size in np.unique(magnitudes):
        if np.all(correct[magnitudes >= size]):
            return float(size)
    return None


def sign_reach(errors_ps, signs, floor_ps=0.0):
    """Largest swept magnitude E with every error from floor_ps up to E decided right; 0 if the first fails."""
    correct = right_signs(errors_ps, signs)
    magnitudes = np.abs(np.asarray(errors_ps, float))
    reach = 0.0
    for size in np.unique(magnitudes[magnitudes >= floor_ps]):
        if not np.all(correct[(magnitudes >= floor_ps) & (magnitudes <= size)]):
            break
        reach = float(size)
    return reach


def settle_delays(starts, time, values, level, rising, longest):
    """For each start, the time until the trace next crosses level in the given direction."""
    ends = crossings(time, values, level, rising)
    delays = []
    for start in np.asarray(starts, float):
        later = ends[ends >= start]
        if later.size == 0 or later[0] - start > longest:
            raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V within "
                             f"{longest / PS:.0f} ps of {start:.4g} s")
        delays.append(later[0] - start)
    return np.array(delays)


def precharge_time(run, vdd, largest_error_ps=max(DEAD_ZONE_ERRORS_PS)):
    """Worst precharge time of the two PFD blocks, in seconds.

    Each block's dynamic node (seen) precharges low once both inputs are low, and the two
    inverters behind it (ended) must follow before the block can evaluate again. The time
    runs from the later of REF and FB falling (50 % at the pins) to the ended node coming
    within 10 % of VDD of its precharged level, which always lies after the seen node's."""
    time, traces = run["time"], run["traces"]
    count = len(run["ref_edges"])
    first = run["ref_edges"][0] - REACH_ERRORS_PS[-1] * PS - EDGE
    ref_falls = cycle_falls(time, traces["ref"], vdd, first, count)
    fb_falls = cycle_falls(time, traces["fb"], vdd, first, count)
    # Only cycles where both neighbours are near lock count. With a large error the both-low
    # window is shorter than the precharge time, which is the blind zone and not this figure.
    small = np.abs(run["errors"]) <= largest_error_ps
    both_low = np.maximum(ref_falls, fb_falls)[small & np.append(small[1:], True)]
    if both_low.size == 0:
        raise BenchError("no cycle near lock to time the precharge on")
    level, longest = PRECHARGED_FRACTION * vdd, run["period"] / 2
    worst = [settle_delays(both_low, time, traces[node], level, False, longest).max()
             for node in ("x_pfd.up_seen", "x_pfd.dn_seen", "x_pfd.up_ended", "x_pfd.dn_ended")]
    return max(worst)


def saff_clock_timing(run, vdd, judged_ps=REACH_ROW_PS):
    """Delay from REF falling to the SAFF clock, and the least margin from the later pulse's end to it."""
    time, traces = run["time"], run["traces"]
    count = len(run["ref_edges"])
    ref_falls = cycle_falls(time, traces["ref"], vdd, run["ref_edges"][0], count)
    clock = edge_times(time, traces["x_saff.ck"], vdd / 2, True, count)
    delays = settle_delays(ref_falls, time, traces["x_saff.ck"], vdd / 2, True, run["period"] / 2)
    up_ends = crossings(time, traces["up"], vdd / 2, False)
    dn_ends = crossings(time, traces["dn"], vdd / 2, False)
    margins = []
    ref_rising = run["ref_edges"]
    for index, error in enumerate(run["errors"]):
        if abs(error) > judged_ps:
            continue
        window_start = ref_rising[index] - judged_ps * PS - EDGE
        edge = clock[clock > ref_rising[index]][0]
        ends = [ends[(ends > window_start) & (ends < edge + run["period"] / 2)] for ends in (up_ends, dn_ends)]
        if any(found.size == 0 for found in ends):
            raise BenchError(f"cycle {index} lacks an UP or DN pulse")
        margins.append(edge - max(found[0] for found in ends))
    return float(np.mean(delays)), float(min(margins))


def worst_of(figures):
    """The largest value and its key."""
    if not figures:
        raise BenchError("nothing to pick a worst from")
    key = max(figures, key=lambda name: figures[name])
    if not math.isfinite(figures[key]):
        raise BenchError(f"{key} is not finite")
    return key, figures[key]


# Netlist bookkeeping

def transistor_count(netlist_text, cells):
    """Transistors in the named subcircuits, with their own subcircuit instances expanded."""
    bodies, current = {}, None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif head.startswith(".ends"):
            current = None
        elif current is not None and not head.startswith("*"):
            bodies[current].append(words)

    def count(cell, depth=0):
        if cell not in bodies:
            raise BenchError(f"the netlist holds no subcircuit {cell}")
        if depth > 20:
            raise BenchError("subcircuits nest too deep")
        total = 0
        for words in bodies[cell]:
            kind = words[0][0].lower()
            if kind in "mn" and any(re.match(r"[np]mos_", word, re.I) for word in words):
                total += 1
            elif kind == "x":
                target = next((word.lower() for word in reversed(words) if "=" not in word), None)
                if target in bodies:
                    total += count(target, depth + 1)
        return total

    return sum(count(cell.lower()) for cell in cells)


def main():
    try:
        env = spicerun.environment()
    except spicerun.SpiceError as problem:
        print(f"detector bench: {problem}", file=sys.stderr)
        return 2
    header, netlist, folder = (env[key].resolve() for key in ("header", "netlist", "folder"))
    corner, vdd = env["corner"], env["vdd"]
    folder.mkdir(parents=True, exist_ok=True)

    try:
        transistors = transistor_count(netlist.read_text(), ("pfd", "pulse_integrator", "saff"))
        dead_zones, precharge = {}, {}
        reach = clock = None
        for rate in RATES_GHZ:
            small = dead_zone_sequence()
            sequence = small + (reach_sequence(1e-9 / rate) if rate == 5.0 else [])
            run = run_rate(folder, rate, sequence, header, netlist, vdd)
            signs = cycle_signs(run, vdd)[SETTLE_CYCLES:]
            judged = np.array(sequence) != 0
            dead_zones[rate] = dead_zone(np.array(small), signs[:len(small)])
            precharge[rate] = precharge_time(run, vdd)
            if rate == 5.0:
                zone = dead_zones[rate] if dead_zones[rate] is not None else DEAD_ZONE_FAILED
                tail = slice(len(small), len(sequence))
                errors, decided = np.array(sequence)[tail], signs[tail]
                keep = judged[tail]
                reach = sign_reach(errors[keep], decided[keep], floor_ps=zone)
                wrong = errors[keep][~right_signs(errors[keep], decided[keep])]
                clock = saff_clock_timing(run, vdd)
    except (BenchError, WaveError) as problem:
        print(f"detector bench at {corner} failed: {problem}", file=sys.stderr)
        return 1

    print(f"transistors = {transistors}")
    for rate, zone in dead_zones.items():
        label = f"{rate:g}".replace(".", "g")
        print(f"dead_zone_{label}ghz_ps = {zone if zone is not None else DEAD_ZONE_FAILED:g}")
    if any(zone is None for zone in dead_zones.values()):
        print(f"dead zone wider than the largest swept error, {max(DEAD_ZONE_ERRORS_PS):g} ps")
        dead_zone_figure = DEAD_ZONE_FAILED
    else:
        dead_zone_figure = max(dead_zones.values())
    print(f"dead_zone_ps = {dead_zone_figure:g}")
    print(f"sign_reach_ps = {reach:g}")
    if wrong.size:
        print("wrong decisions at 5 GHz for errors of " + ", ".join(f"{value:g}" for value in wrong) + " ps")
    _, worst = worst_of({rate: value for rate, value in precharge.items()})
    print(f"precharge_ps = {worst / PS:.2f}")
    print(f"saff_clock_delay_ps = {clock[0] / PS:.2f}")
    print(f"saff_clock_margin_ps = {clock[1] / PS:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
