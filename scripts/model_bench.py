#!/usr/bin/env python3
"""Model bench: fit the real-number model to this corner's blocks, then lock it from reset, at every rate, from presets and through rate changes."""

import fcntl
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector_bench  # noqa: E402
import spicerun  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
RATE_GHZ = 4.0
PERIOD = 1e-9 / RATE_GHZ
EDGE = 20 * PS
KEYS = (["receiver_delay_ps", "receiver_skew_ps"]
        + [f"line_delay_ps_{code}" for code in range(16)] + [f"line_span_ps_{code}" for code in range(16)]
        + ["line_offset_ps", "slave_offset_ps", "tap_settle_ps", "detector_offset_ps", "dead_zone_ps",
           "detector_blind_ps",
           "late_threshold_ps", "divider_delay_ps", "buffer_delay_ps", "decode_delay_ps", "decide_delay_ps",
           "rank_delay_ps", "controller_delay_ps"])
RATE_FIGURES = [f"{figure}_{rate}" for rate in ("2p5", "3p0", "3p5", "4p0", "4p5", "5p0")
                for figure in ("lock_time_ns", "quarter_error_ps", "harmonic")]

# line table
LINE_POINTS = [(coarse, fine) for coarse in range(16) for fine in (0, 63)]
LINE_START = 300 * PS
LINE_LOW = 125 * PS
CODE_SETTLE = 50 * PS
CODE_EDGE = 15 * PS

# Tap settling after the line table: two loads through the line's own latches, 7/63 to 8/0 and back
# as in the line bench, so every code pin toggles. The pins move while the output is low and the
# latches open when it rises.
SETTLE_CODES = [(7, 63), (8, 0), (7, 63)]
SETTLE_HIGH = 100 * PS
TAP_NODES = [f"v(x_line.{name})" for name in (
    "select_low0", "select_low2", "select_low1_n", "select_low3_n", "select_high0", "select_high1", "select_high2",
    "select_high3", "select_high0_n", "select_high1_n", "select_high2_n", "select_high3_n",
    *(f"fine{bit}" for bit in range(6)))]

# slave path deck: GATE is up at 320 ps and one CLK edge at 350 ps may take 450 ps to reach STROBE
SLAVE_GATE = 320 * PS
SLAVE_STOP = 800 * PS

# LATE sweep: cycles of the deck's FB read, from the first in which FB leads CLKBI
SWEEP_FIRST_CYCLE = 2
SWEEP_CYCLES = 18

# FB's lead at the detector's pins, ramped through the balance both ways, so each flip follows a
# decision of either sign. With FB on the core's slow edge the balance lies at 0.8 (ff) to 3 ps (ss)
# of lead, and it is placed to 0.2 ps between 0.2 and 3.0 ps.
DETECTOR_ERRORS_PS = (3.8, 3.0, 2.6, 2.2, 1.8, 1.4, 1.0, 0.6, 0.2, -1.0, 0.2, 0.6, 1.0, 1.4, 1.8, 2.2, 2.6, 3.0, 3.8)

# At 5.0 GHz, small errors about that balance, each after a large one of the other sign, for EARLY's
# settling, then FB lags rising from the detector bench's 70 ps towards T/2. A lag only ever grows
# FB's low time, which the bench's stimulus needs.
BLIND_RATE_GHZ = 5.0
DECIDE_ERRORS_PS = (-2.0, 0.2, 2.0, -0.2, -2.0, 0.05, 2.0, -0.05)
BLIND_LAGS_PS = (60.0, 70.0, 80.0, 90.0, 95.0)


class FitError(RuntimeError):
    pass


# Runs

def simulate(env, name, bench, params, lines, signals, control, minutes=20):
    names = " ".join(signals)
    text = "\n".join([
        f"* {name}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
        *(f".param {key}={value:.6g}" for key, value in params.items()), f'.include "{ROOT / "benches" / bench}"',
        *lines, ".control", "set noaskquit", "set num_threads=1", f"save {names}", *control, "set wr_singlescale",
        "set wr_vecnames", f"wrdata {name}.txt {names}", "quit", ".endc", ".end", ""])
    (env["folder"] / f"{name}.txt").unlink(missing_ok=True)
    return spicerun.run(text, env["folder"], name, minutes)


def load(path, stop, signals):
    waves = waveform.read_wrdata(path)
    missing = [signal for signal in signals if signal not in waves]
    if missing:
        raise FitError(f"{path} lacks {', '.join(missing)}")
    if waves["time"][-1] < stop * (1 - 1e-5):
        raise FitError(f"{path}: the run stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return waves


def transient(env, name, bench, params, lines, signals, stop, step):
    simulate(env, name, bench, params, lines, signals, [f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic"])
    waves = load(env["folder"] / f"{name}.txt", stop, signals)
    return waves, {signal: waveform.crossings(waves["time"], waves[signal], env["vdd"] / 2) for signal in signals}


def following(starts, ends, longest, what=None):
    """Starts with an end edge within longest, and the delays; a start without one fails where what is given."""
    moments, delays = [], []
    for start in starts:
        later = ends[ends >= start]
        if later.size and later[0] - start <= longest:
            moments.append(start)
            delays.append(later[0] - start)
        elif what:
            raise FitError(f"{what}: no edge within {longest / PS:.0f} ps of {start * 1e9:.4f} ns")
    return np.array(moments), np.array(delays)


def pwl(name, points, form="{:.6g}"):
    levels = " ".join(f"{form.format(time) if time else 0} {level and '{vdd}'}" for time, level in points)
    return f"V{name} {name} 0 pwl({levels})"


def source(name, changes, edge, level=0, form="{:.6g}"):
    """PWL source between 0 and vdd that takes each (moment, level) with a linear edge."""
    points = [(0, level)]
    for moment, wanted in changes:
        if wanted != level:
            points += [(moment, level), (moment + edge, wanted)]
            level = wanted
    return pwl(name, points, form)


# Line table

def line_schedule(bounds):
    """CLK rise of each point, and the moment the next point's code is applied.

    The code moves once the rising edge has left the line and CLK falls CODE_SETTLE later, so each
    measured rise follows a fall by half a period at 4.0 GHz as in steady running."""
    rises, changes, moment = [], [], LINE_START
    for bound in bounds:
        rises.append(moment)
        changes.append(moment + bound)
        moment += bound + CODE_SETTLE + LINE_LOW
    return rises, changes


def code_sources(points, changes):
    pins = [(f"c{bit}", 0, bit) for bit in range(4)] + [(f"f{bit}", 1, bit) for bit in range(6)]
    return [source(name, [(change, point[field] >> shift & 1) for change, point in zip(changes, points[1:])],
                   CODE_EDGE, points[0][field] >> shift & 1) for name, field, shift in pins]


def line_delays(time, line_in, line_out, vdd, rises, changes):
    """Delay of each pulse through the line, which must come out once and before the next code is applied."""
    found = [waveform.crossings(time, trace, vdd / 2, rising)
             for trace, rising in ((line_in, True), (line_out, True), (line_out, False))]
    ins, ups, downs = (moments[moments > rises[0] - EDGE] for moments in found)
    if not ins.size == ups.size == downs.size == len(rises):
        raise FitError(f"line table: {ins.size} CLKI pulses, {ups.size} output rises and {downs.size} falls "
                       f"for {len(rises)} points")
    late = np.nonzero(ups >= changes)[0]
    if late.size:
        raise FitError(f"line table: pulse {late[0]} is still inside the line when the next code is applied")
    if not (np.all(ins < ups) and np.all(ups < downs) and np.all(downs[:-1] < ups[1:])):
        raise FitError("line table: output edges out of order")
    return ups - ins


def delay_bound(top_delay, coarse, fine):
    # The delay rises about evenly with the code from 0.18 of the top code's, so these bounds stay
    # 24 ps or more above it at every corner. A line whose fine range has shrunk starts higher
    # (0.27 of the top code's at ss with the fine metal grounded), which the bounds must still hold.
    return 1.05 * top_delay * (0.32 + 0.68 * (coarse + fine / 63) / 16) + 20 * PS


def settle_schedule(start, bound, loads):
    """Pin moves, CLK rises and falls, and the end of each load's window, for loads after start.

    Each code waits at the closed latches from its pin move, so the taps can only move from the
    output's rise. CLK falls SETTLE_HIGH after the rising edge has left, so no edge enters while
    they settle, and the next pin move waits until the output has fallen."""
    moves, rises, falls, moment = [], [], [], start
    for _ in range(loads):
        moves.append(moment)
        rises.append(moment + CODE_SETTLE)
        falls.append(rises[-1] + bound + SETTLE_HIGH)
        moment = falls[-1] + bound
    return moves, rises, falls, moves[1:] + [moment]


def tap_settle(time, line_out, taps, vdd, rises, ends):
    """Longest time from the output's rise after each CLK rise until the last tap node stays within
    10 % of the supply of where it ends the window."""
    ups = waveform.crossings(time, line_out, vdd / 2, True)
    worst = 0.0
    for rise, end in zip(rises, ends):
        later = ups[(ups > rise) & (ups < end)]
        if later.size != 1:
            raise FitError(f"tap settling: {later.size} output rises in the load window at {rise * 1e9:.3f} ns")
        window = (time >= later[0]) & (time <= end)
        tail = (time >= end - 10 * PS) & (time <= end)
        moved, settled = False, later[0]
        for trace in taps:
            final = trace[tail].mean()
            away = window & (np.abs(trace - final) > 0.1 * vdd)
            if np.any(away):
                settled = max(settled, time[away][-1])
            moved |= abs(np.interp(later[0], time, trace) - final) > vdd / 2
        if not moved:
            raise FitError(f"tap settling: no tap node moved after the output rise at {later[0] * 1e9:.3f} ns")
        worst = max(worst, settled - later[0])
    return worst


def measure_line(env, top_delay):
    # a first pulse at the first code only sets the line running
    points = LINE_POINTS[:1] + LINE_POINTS
    # a pulse that comes out late fails the table
    bounds = [delay_bound(top_delay, *point) for point in points]
    rises, changes = line_schedule(bounds)
    falls = [change + CODE_SETTLE for change in changes]
    table_stop = falls[-1] + bounds[-1]

    # the last table change sets the first settling code
    moves, settle_rises, settle_falls, ends = settle_schedule(
        table_stop, max(delay_bound(top_delay, *point) for point in SETTLE_CODES), len(SETTLE_CODES) - 1)
    clock = [(0, 0)] + [(moment + shift, level) for rise, fall in zip(rises + settle_rises, falls + settle_falls)
                        for moment, shift, level in ((rise, -EDGE / 2, 0), (rise, EDGE / 2, 1), (fall, -EDGE / 2, 1),
                                                     (fall, EDGE / 2, 0))]
    lines = [pwl("clk_source", clock), *code_sources(points + SETTLE_CODES, changes + moves)]
    waves, _ = transient(env, "line_table", "model_line.sp", {}, lines, ["v(line_in)", "v(line_out)", *TAP_NODES],
                         ends[-1], PS / 2)
    time, line_in, line_out = waves["time"], waves["v(line_in)"], waves["v(line_out)"]
    kept = time <= table_stop
    table = dict(zip(LINE_POINTS, line_delays(time[kept], line_in[kept], line_out[kept], env["vdd"], rises,
                                              changes)[1:]))
    spans = [table[(coarse, 63)] - table[(coarse, 0)] for coarse in range(16)]
    starts = [table[(coarse, 0)] for coarse in range(16)]
    if min(spans) <= 0 or np.any(np.diff(starts) <= 0):
        raise FitError("the line table is not monotonic in the code")
    settle = tap_settle(time, line_out, [waves[node] for node in TAP_NODES], env["vdd"], settle_rises, ends)
    return starts, spans, settle


def measure_slave_path(env):
    signals = ["v(clki)", "v(sq)", "v(strobe)"]
    _, rise = transient(env, "slave_path", "model_slave.sp", {}, [], signals, SLAVE_STOP, PS)
    clki = rise["v(clki)"][rise["v(clki)"] > SLAVE_GATE]
    if clki.size != 1:
        raise FitError(f"slave path: {clki.size} CLKI rises after GATE, not one")
    line = following(clki, rise["v(sq)"], SLAVE_STOP, "slave line")[1]
    return line[0], following(clki + line, rise["v(strobe)"], SLAVE_STOP, "output buffer")[1][0]


# Receivers, LATE sampler and divider

def late_threshold(lags, late):
    """FB lag midway between the two readings either side of LATE's one flip from 0 to 1."""
    lags, late = np.asarray(lags, float), np.asarray(late, int)
    if lags.size != late.size or lags.size < 2 or np.any(np.diff(lags) <= 0):
        raise FitError("the LATE sweep needs rising lags, one reading each")
    flips = np.nonzero(np.diff(late))[0]
    if late[0] != 0 or late[-1] != 1 or flips.size != 1:
        raise FitError(f"LATE reads {''.join(map(str, late))} over lags {lags[0] / PS:.1f} to {lags[-1] / PS:.1f} ps, "
                       "not one flip from 0 to 1")
    return (lags[flips[0]] + lags[flips[0] + 1]) / 2


def rise_delays(starts, ends, longest, what):
    """From each end edge back to the last start edge before it."""
    delays = [moment - starts[starts < moment][-1] for moment in ends if np.any(starts < moment)]
    if not delays or max(delays) > longest:
        raise FitError(f"{what}: no edge within {longest / PS:.0f} ps of the CLKBI or CLKI edge before it")
    return np.array(delays)


def measure_clocking(env):
    stop = (SWEEP_FIRST_CYCLE + SWEEP_CYCLES + 1.5) * PERIOD
    signals = ["v(clk_source)", "v(clkb_source)", "v(clki)", "v(clkbi)", "v(fb)", "v(x_sample.late_sample_n)",
               "v(divclk)", "v(window)", "v(vote_enable)", "v(x_sample.rank_clock)"]
    # At a 2 ps maximum step the receiver delay moves by 0.03 ps and the divider's by 0.2 ps at tt
    # against 1 ps, for a third of the run time
    waves, rise = transient(env, "clocking", "model_clocking.sp", {}, [], signals, stop, 2 * PS)
    clki, clkbi = rise["v(clki)"], rise["v(clkbi)"]

    # receivers, over cycles 2 to 5
    clk, clkb = (rise[f"v({name}_source)"][rise[f"v({name}_source)"] > 1.9 * PERIOD][:4] for name in ("clk", "clkb"))
    clk_delay = following(clk, clki, PERIOD / 2, "CLK receiver")[1]
    clkb_delay = following(clkb, clkbi, PERIOD / 2, "CLKB receiver")[1]

    # LATE's every-cycle sample against FB's lag behind CLKBI, read 0.75 T after CLKBI
    swept = clkbi[clkbi > (SWEEP_FIRST_CYCLE + 0.25) * PERIOD][:SWEEP_CYCLES]
    if swept.size != SWEEP_CYCLES:
        raise FitError(f"LATE sweep: {swept.size} CLKBI rises of {SWEEP_CYCLES}")
    lags = following(swept - 0.3 * PERIOD, rise["v(fb)"], 0.8 * PERIOD, "FB")[1] - 0.3 * PERIOD
    late = (np.interp(swept + 0.75 * PERIOD, waves["time"], waves["v(x_sample.late_sample_n)"])
            > env["vdd"] / 2).astype(int)

    # divider and its decodes, each rise back to the CLKBI rise that caused it
    divclk = rise["v(divclk)"][rise["v(divclk)"] > 2 * PERIOD]
    if divclk.size < 2 or abs(np.diff(divclk).mean() - 8 * PERIOD) > 1 * PS:
        raise FitError(f"DIVCLK shows {divclk.size} rises, not one every 8 periods")
    decodes = {name: rise[f"v({name})"][rise[f"v({name})"] > 2 * PERIOD] for name in ("window", "vote_enable")}
    for name, moments in decodes.items():
        if moments.size < 2 or np.any(np.abs(np.diff(moments) - 8 * PERIOD) > 1 * PS):
            raise FitError(f"{name.upper()} rises {moments.size} times, not once every 8 periods")
    decode = max(rise_delays(clkbi, moments, PERIOD / 2, name.upper()).mean() for name, moments in decodes.items())

    # the rank's clock at the CLKI edge that VOTE_EN enables, once a frame
    rank = rise["v(x_sample.rank_clock)"][rise["v(x_sample.rank_clock)"] > 2 * PERIOD]
    if rank.size != decodes["vote_enable"].size or np.any(rank < decodes["vote_enable"]):
        raise FitError(f"the rank clock rises {rank.size} times for {decodes['vote_enable'].size} VOTE_EN pulses")
    return dict(receiver_delay_ps=clk_delay.mean() / PS, receiver_skew_ps=(clkb_delay - clk_delay).mean() / PS,
                late_threshold_ps=late_threshold(lags, late) / PS,
                divider_delay_ps=rise_delays(clkbi, divclk, PERIOD / 2, "DIVCLK").mean() / PS,
                decode_delay_ps=decode / PS, rank_delay_ps=rise_delays(clki, rank, PERIOD / 2, "rank").mean() / PS)


# Controller

def controller_delay(path, vdd):
    """UPDATE's arrival at the port after DIVCLK at the clock pin, from the routed flow, at the library
    corner that the supply picks (as the clocking bench does), in ps."""
    library = "slow" if vdd < 0.6825 else "fast" if vdd > 0.7175 else "typical"
    found = re.findall(rf"\bupdate_arrival_{library}=([\d.]+)p\b", Path(path).read_text())
    if len(found) != 1:
        raise FitError(f"{path} gives {len(found)} values of update_arrival_{library}, not one")
    return float(found[0])


# Detector

def zero_crossing(errors_ps, signs):
    """Detector offset and dead zone from EARLY against FB's lead.

    After EARLY 1 it flips to 0 below offset - dead zone, after EARLY 0 back to 1 above offset + dead zone,
    and each flip is taken midway between the nearest errors decided either way."""
    errors, signs = np.asarray(errors_ps, float), np.asarray(signs, int)
    if errors.shape != signs.shape or errors.size < 3:
        raise FitError("detector errors and decisions must pair up")
    if np.any(signs == 0):
        raise FitError(f"EARLY sat between levels at {errors[signs == 0]} ps")
    flips = []
    for before in (1, -1):
        picked = signs[:-1] == before
        shown, decided = errors[1:][picked], signs[1:][picked]
        low, high = shown[decided < 0], shown[decided > 0]
        if low.size == 0 or high.size == 0:
            raise FitError(f"EARLY never flips after a decision of {int(before > 0)}")
        if low.max() >= high.min():
            raise FitError("EARLY does not rise with FB's lead over REF")
        flips.append((low.max() + high.min()) / 2)
    down, up = flips
    return (down + up) / 2, max(up - down, 0.0) / 2


def pin_errors(source_errors_ps, lag_ps):
    """FB's lead at the pins, from its lead at the sources and its driver's lag behind REF's."""
    return np.asarray(source_errors_ps, float) - lag_ps


def blind_time(period_ps, lags_ps, signs):
    """Both-low time before REF rises at the largest FB lag up to which every lag is decided right.

    FB is high for T/2, so a lag L leaves T/2 - L of both inputs low."""
    lags, signs = np.asarray(lags_ps, float), np.asarray(signs, int)
    if lags.size == 0 or lags.shape != signs.shape or np.any(np.diff(lags) <= 0):
        raise FitError("the blind sweep needs rising lags, one decision each")
    right = 0.0
    for lag, sign in zip(lags, signs):
        if sign != -1:
            break
        right = lag
    return period_ps / 2 - right


def fast_run(env, source_errors_ps, name):
    """Frame rows of the detector deck at 5.0 GHz, FB on the core's edge, and FB's lag at the pins.

    A long lag puts FB's rise past the swap's opening (from 60 ps at ss), so the deck's swap timings
    find no edge there and ngspice logs those measures as errors. Only they may fail, and only in the frames
    whose EARLY level alone is read."""
    period = 1e-9 / BLIND_RATE_GHZ
    ref, fb, errors = detector_bench.clock_edges(period, source_errors_ps)
    stop = ref[-detector_bench.FRAME_CYCLES] + 3.5 * period + 50 * PS
    deck = detector_bench.deck_text(f"Detector fit at {BLIND_RATE_GHZ:g} GHz", env["header"], env["netlist"], period,
                                    ref, fb, env["vdd"], detector_bench.FRAME_CYCLES, stop, core_edge=True)
    try:
        text = spicerun.run(deck, env["folder"], name, minutes=20)
    except spicerun.SpiceError:
        text = (Path(env["folder"]) / f"{name}.log").read_text()
        bad = [line for line in text.splitlines()
               if spicerun.ABORTED.search(line) and not re.match(r"\s*error: measure .* out of interval", line, re.I)]
        if bad or "detector_run_finished" not in text:
            raise
    rows, edges = spicerun.echoed(text, "frame"), spicerun.echoed(text, "edges")
    if [row[0] for row in rows] != list(range(len(errors))) or len(edges) != 1:
        raise FitError(f"{name}: the deck printed {len(rows)} frame rows for {len(errors)} frames")
    return dict(period=period, errors=errors, rows=np.array(rows)[:, 1:], edges_ps=edges[0])


def measure_detector(env):
    # FB comes through the bench's stand-in for the core's slow FB edge, because the balance moves
    # with the difference between the two pin edges (design note on the balance moved by FB's
    # slow edge). A first run of the settling frame alone finds that driver's lag.
    common = env["header"], env["netlist"], env["vdd"]
    try:
        lag = detector_bench.run_rate(env["folder"], RATE_GHZ, [], *common, name="detector_core_lag",
                                      core_edge=True)["edges_ps"][2]
        run = detector_bench.run_rate(env["folder"], RATE_GHZ, np.add(DETECTOR_ERRORS_PS, lag), *common,
                                      core_edge=True)
        signs = detector_bench.cycle_signs(run, env["vdd"])
        offset, dead_zone = zero_crossing(pin_errors(run["errors"], run["edges_ps"][2]), signs)

        # EARLY settles latest after the smallest errors, and the lags go past the detector bench's
        # reach towards T/2, both at 5.0 GHz where the period is shortest. The driver's lag differs
        # there by over 1 ps, so it is found again.
        fast_lag = detector_bench.run_rate(env["folder"], BLIND_RATE_GHZ, [], *common, name="detector_fast_lag",
                                           core_edge=True)["edges_ps"][2]
        errors = [offset + error for error in DECIDE_ERRORS_PS] + [-lag_ps for lag_ps in BLIND_LAGS_PS]
        fast = fast_run(env, np.add(errors, fast_lag), "detector_fast")
        small = fast | {"rows": fast["rows"][:detector_bench.SETTLE_FRAMES + len(DECIDE_ERRORS_PS)]}
        if np.any(small["rows"][:, detector_bench.column("missing")] != 0):
            raise FitError("detector_fast: a measure failed in a frame of small error")
        decide = max(detector_bench.early_timing(run, env["vdd"])[0], detector_bench.early_timing(small, env["vdd"])[0])
    except (detector_bench.BenchError, spicerun.SpiceError, waveform.WaveError) as failure:
        raise FitError(f"detector: {failure}") from None
    fast_lags = -pin_errors(fast["errors"], fast["edges_ps"][2])[-len(BLIND_LAGS_PS):]
    fast_signs = detector_bench.cycle_signs(fast, env["vdd"])[-len(BLIND_LAGS_PS):]
    blind = blind_time(1e3 / BLIND_RATE_GHZ, fast_lags, fast_signs)
    return dict(detector_offset_ps=offset, dead_zone_ps=dead_zone, detector_blind_ps=blind, decide_delay_ps=decide)


# Fit

def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def timed(cpu, name, measure, *args):
    start = cpu_seconds()
    result = measure(*args)
    cpu[name] = cpu.get(name, 0.0) + cpu_seconds() - start
    return result


def measure_line_part(env, cpu):
    top, buffer = timed(cpu, "slave_path", measure_slave_path, env)
    starts, spans, settle = timed(cpu, "line_table", measure_line, env, top)
    params = dict(buffer_delay_ps=buffer / PS, tap_settle_ps=settle / PS)
    params |= {f"line_delay_ps_{code}": value / PS for code, value in enumerate(starts)}
    return params | {f"line_span_ps_{code}": value / PS for code, value in enumerate(spans)}


# Parts of the fit and the cells each one simulates, with the cells that those instantiate.
PARTS = {
    "line": (measure_line_part, ("receiver", "half_line", "out_buffer", "std_stage", "dffhqnx1_asap7_75t_r")),
    "clocking": (lambda env, cpu: timed(cpu, "clocking", measure_clocking, env),
                 ("receiver", "vote_samplers", "tspc_div8", "std_stage")),
    "detector": (lambda env, cpu: timed(cpu, "detector", measure_detector, env),
                 ("detector_input", "detector_window", "pfd", "pulse_integrator", "saff")),
}


def fit(env, cpu, reused=None):
    """Every parameter of the model at this corner, in ps, with each measurement's CPU seconds put in cpu."""
    # A part that another bench is fitting at this corner is left until the others are done, so the model
    # and loop benches share the parts between them instead of one waiting for the other.
    params, waiting = dict(line_offset_ps=0.0, slave_offset_ps=0.0), list(PARTS)
    for blocking in (False, True):
        for name in list(waiting):
            found = fit_part(env, cpu, name, *PARTS[name], reused=reused, blocking=blocking)
            if found is not None:
                params |= found
                waiting.remove(name)
    params["controller_delay_ps"] = controller_delay(ROOT / "flow/controller_timing.sp", env["vdd"])
    return {key: float(params[key]) for key in KEYS}


# The model bench and the loop bench fit the same cells at the same corner in one sign-off run, so each
# part of the fit is stored beside the run's bench folders, under a key of all that the part reads: the
# header, its cells as netlisted with the cells that they instantiate, the decks with the circuit files
# that they include, the scripts and the routed controller's timing. A fault's run lies inside the clean
# run's folder, so a part whose cells the fault leaves alone is read from the clean run's fits.
# FIT_CELLS is the model bench's cell list in signoff/strobe.toml.
FIT_CELLS = ("receiver", "half_line", "detector_input", "detector_window", "pfd", "pulse_integrator", "saff",
             "vote_samplers", "tspc_div8", "out_buffer")


def fit_key(header, netlist, told, cells=FIT_CELLS):
    blocks = {match[1].lower(): match[0] for match in
              re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b.*?$", Path(netlist).read_text())}
    needed, wanted = set(), list(cells)
    while wanted:
        name = wanted.pop()
        if name not in blocks:
            raise FitError(f"the netlist holds no cell {name}")
        if name not in needed:
            needed.add(name)
            wanted += [token for token in set(re.split(r"[\s=()]+", blocks[name].lower())) if token in blocks]
    decks = sorted(ROOT.glob("benches/*.sp"))
    included = sorted({(ROOT / "circuits" / name).resolve() for deck in decks
                       for name in re.findall(r"(?im)^\.include\s+\"?\.\./circuits/([^\s\"]+)", deck.read_text())})
    digest = hashlib.sha256(Path(header).read_bytes())
    for part in [*(blocks[name] for name in sorted(needed)), *map(Path.read_text, decks + included),
                 *map(Path.read_text, sorted(ROOT.glob("scripts/*.py"))),
                 (ROOT / "flow/controller_timing.sp").read_text(), repr(sorted(told.items()))]:
        digest.update(part.encode())
    return digest.hexdigest()[:20]


def told_settings():
    return {name: value for name, value in os.environ.items()
            if name.startswith("SIGNOFF_") and name not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}


def fits_folder(env):
    folder = Path(env["folder"]).parents[1] / "fits"
    folder.mkdir(exist_ok=True)
    return folder


def shared_fit(env, cpu, reused=None):
    """The fit, and 1 when every part of it was read from another bench's or run's fit of the same cells."""
    reused = [] if reused is None else reused
    params = fit(env, cpu, reused)
    return params, int(len(reused) == len(PARTS))


def fit_part(env, cpu, name, measure, cells, reused=None, blocking=True):
    """One part's parameters, or None when another bench holds it and blocking is false."""
    file_name = f"{env['corner']}_{name}_{fit_key(env['header'], env['netlist'], told_settings(), cells)}.json"
    own = fits_folder(env)
    stored = next((folder / file_name for folder in [own, *(ancestor / "spec" / "fits"
                   for ancestor in Path(env["folder"]).parents[2:])] if (folder / file_name).is_file()), None)
    if stored is None:
        with open((own / file_name).with_suffix(".lock"), "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | (0 if blocking else fcntl.LOCK_NB))
            except BlockingIOError:
                return None
            if not (own / file_name).is_file():
                params = {key: float(value) for key, value in measure(env, cpu).items()}
                (own / file_name).with_suffix(".part").write_text(json.dumps(params))
                (own / file_name).with_suffix(".part").rename(own / file_name)
                return params
        stored = own / file_name
    if reused is not None:
        reused.append(name)
    return json.loads(stored.read_text())


def write_params(params, path, command, corner):
    missing = [key for key in KEYS if key not in params or not np.isfinite(params[key])]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = [f"# generated by {command} at corner {corner}"] + [f"{key} {params[key]:.4f}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


# Model runs

def compile_model(folder):
    runner = Path(folder) / "model_run.vvp"
    sources = [ROOT / "rtl/strobe_ctrl.sv", *sorted((ROOT / "model").glob("*.sv"))]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(runner), "-s", "model_run", *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not runner.is_file():
        raise FitError(f"iverilog failed on the model:\n{done.stdout}{done.stderr}")
    return runner


def run_model(runner, params, scenario, *plusargs, wanted=()):
    """Figures that one scenario prints, which must include assertion_failures and every one wanted."""
    done = subprocess.run(["vvp", "-n", str(runner), f"+params={params}", f"+scenario={scenario}", *plusargs],
                          capture_output=True, text=True, timeout=3600)
    log = Path(runner).with_name(f"model_{scenario}.log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise FitError(f"the model's {scenario} run failed (exit {done.returncode}), see {log}")
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^[ \t]*(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)[ \t\r]*$", done.stdout)}
    missing = [name for name in ("assertion_failures", *wanted) if name not in figures]
    if missing:
        raise FitError(f"the model's {scenario} run printed no {', '.join(missing)}, see {log}")
    return figures


def scenario_misses(text, runs):
    """Scenario rows of a group's log that did not end locked, as "name (status)"; the log must hold runs rows."""
    rows = re.findall(r"(?m)^scenario (\w+) (\w+) ", text)
    if runs < 1 or len(rows) != runs:
        raise FitError(f"the scenario log holds {len(rows)} rows for {runs} runs")
    return [f"{name} ({status})" for name, status in rows if status != "locked"]


def scenarios(runner, params_file):
    """Presets over the code range and rate changes while locked, with the CPU seconds they took."""
    start = cpu_seconds()
    groups = {group: run_model(runner, params_file, group, wanted=wanted) for group, wanted in
              (("presets", ["scenario_runs"]), ("rate_changes", ["scenario_runs", "rate_step_error_ps"]))}
    misses = [miss for group, found in groups.items() for miss in
              scenario_misses(runner.with_name(f"model_{group}.log").read_text(), int(found["scenario_runs"]))]
    figures = dict(scenario_assertion_failures=sum(found["assertion_failures"] for found in groups.values()),
                   scenario_misses=len(misses), rate_step_error_ps=groups["rate_changes"]["rate_step_error_ps"])
    return figures, misses, cpu_seconds() - start


def main():
    env = spicerun.environment()
    cpu = {}
    parts_reused = []
    params, reused = shared_fit(env, cpu, parts_reused)
    params_file = env["folder"] / "model.params"
    write_params(params, params_file, "python3 scripts/model_bench.py", env["corner"])

    runner = compile_model(env["folder"])
    lock = run_model(runner, params_file, "reset_lock", "+rate_ghz=2.5", wanted=["lock_time_us", "lock_cases_failed"])
    rates = run_model(runner, params_file, "rates", wanted=["rates_locked", *RATE_FIGURES])
    figures = lock | rates | {"assertion_failures": lock["assertion_failures"] + rates["assertion_failures"]}
    scenario_figures, misses, scenario_cpu = scenarios(runner, params_file)
    for name in ["lock_time_us", "lock_cases_failed", "rates_locked", *RATE_FIGURES, "assertion_failures"]:
        print(f"{name} = {figures[name]:g}")
    for name, value in scenario_figures.items():
        print(f"{name} = {value:g}")
    for miss in misses:
        print(f"scenario missed: {miss}")
    for name, value in params.items():
        print(f"{name} = {value:.4f}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"fit_cpu_s = {sum(cpu.values()):.1f}")
    print(f"scenario_cpu_s = {scenario_cpu:.1f}")
    print(f"fit_reused = {reused}")
    print(f"fit_parts_reused = {len(parts_reused)}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, waveform.WaveError, FitError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
