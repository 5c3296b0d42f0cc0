"""Figures of the loop bench's transistor runs: the closed loop and the runs with a held code."""

import numpy as np

import waveform

LOOP_SIGNALS = ["v(x_core.clki)", "v(x_core.mid)", "v(x_core.fb)", "v(x_core.sq)", "v(divclk)", "v(lock)", "i(vdd)",
                *[f"v(code{bit})" for bit in range(10)]]
HELD_SIGNALS = ["v(x_core.clki)", "v(x_core.clkbi)", "v(x_core.mid)", "v(x_core.fb)", "v(x_core.sq)", "v(divclk)",
                "v(early)", "v(harm)", "v(late)"]


class MeasureError(RuntimeError):
    """A run whose waveforms can't give the figure asked for."""


def load(path, stop, names):
    try:
        waves = waveform.read_wrdata(path)
    except waveform.WaveError as failure:
        raise MeasureError(str(failure)) from None
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if waves["time"][-1] < stop * 0.999:
        raise MeasureError(f"the run stopped at {waves['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return waves


def code_at(waves, vdd, moments):
    """The ten-bit code on the code pins, read at each moment."""
    bits = [np.interp(moments, waves["time"], waves[f"v(code{bit})"]) > vdd / 2 for bit in range(10)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def per_cycle_delays(start_edges, end_edges, period):
    """Delay from each start edge to the first end edge after it, within one period."""
    delays, moments = [], []
    for start in start_edges:
        later = end_edges[end_edges >= start]
        if later.size and later[0] - start < period:
            delays.append(later[0] - start)
            moments.append(start)
    return np.array(moments), np.array(delays)


def settle(codes):
    """Final dither pair and the first vote from which the code stays on it.

    Inside the detector's dead zone the code can cycle over three neighbours, so the pair is the span of
    the codes after the last four votes, as in the model.
    """
    codes = [int(code) for code in codes]
    if len(codes) < 4:
        raise MeasureError(f"{len(codes)} votes after the step, fewer than four")
    pair = (min(codes[-4:]), max(codes[-4:]))
    off = [index for index, code in enumerate(codes) if not pair[0] <= code <= pair[1]]
    return pair, off[-1] + 1 if off else 0


def first_run(codes):
    """Code changes of one sign from the first code on, until the code first turns."""
    moves = np.sign(np.diff(codes))
    moves = moves[moves != 0]
    turn = np.nonzero(moves != moves[0])[0] if moves.size else []
    return int(turn[0]) if len(turn) else int(moves.size)


def code_mismatch(clki, mid, sq, period, lsb, after):
    """Reference cycles after a moment in which lines A and S differ by more than a fixed load offset."""
    a_moments, line_a = per_cycle_delays(clki, mid, period)
    s_moments, line_s = per_cycle_delays(clki, sq, period)
    a_by = dict(zip(np.round(a_moments, 15), line_a))
    difference = np.array([a_by[moment] - delay for moment, delay in zip(np.round(s_moments, 15), line_s)
                           if moment in a_by and moment > after])
    if difference.size < 4:
        raise MeasureError("fewer than four cycles with both line A and line S edges")
    return int(np.count_nonzero(np.abs(difference - np.median(difference)) > 1.5 * lsb))


def loop(waves, vdd, rate, step_at, lsb, divide):
    """Lock, hold, settling and the figures over the votes after LOCK rose, from a closed-loop run."""
    period = 1 / rate
    time = waves["time"]
    half = vdd / 2
    clki, mid, fb, sq, votes = (waveform.crossings(time, waves[f"v({name})"], half)
                                for name in ("x_core.clki", "x_core.mid", "x_core.fb", "x_core.sq", "divclk"))
    spacing = divide * period
    if votes.size > 1 and abs(np.median(np.diff(votes)) - spacing) > 0.05 * spacing:
        raise MeasureError(f"DIVCLK period {np.median(np.diff(votes)) * 1e9:.3f} ns is not {divide} reference periods")

    # the code and LOCK registered at each vote, read an eighth of a vote later
    read = spacing / 8
    votes = votes[(votes > step_at) & (votes + read < time[-1])]
    codes = code_at(waves, vdd, votes + read)
    lock = np.interp(votes + read, time, waves["v(lock)"]) > half
    pair, start = settle(codes)
    before = int(code_at(waves, vdd, np.array([step_at]))[0])
    risen = np.nonzero(lock & ~np.concatenate([[False], lock[:-1]]))[0]
    lock_vote = int(risen[-1]) if risen.size and lock[-1] else -1
    # a code still walking spans more than three codes over the last four votes
    held = lock_vote >= 0 and 1 <= pair[1] - pair[0] <= 2 and start <= lock_vote and votes.size - lock_vote >= 3

    # figures from the vote at which LOCK rose to the end
    window = votes[min(lock_vote % votes.size, votes.size - 3)], votes[-1]
    moments, slave = per_cycle_delays(clki, sq, period)
    inside = (moments >= window[0]) & (moments < window[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError("fewer than four slave edges in the final window")
    return {
        "locked": int(held),
        "quarter_error_ps": (np.mean(slave[inside]) - period / 4) * 1e12,
        "analog_power_mw": waveform.mean_power(time, waves["i(vdd)"], vdd, *window) * 1e3,
        "sa_code_mismatch_cycles": code_mismatch(clki, mid, sq, period, lsb, step_at - 4 * period),
        "pair_low": pair[0],
        "pair_high": pair[1],
        "settle_ns": (votes[start] - step_at) * 1e9,
        "step_updates": first_run(np.concatenate([[before], codes])),
        "votes_to_lock": lock_vote + 1 if lock_vote >= 0 else -1,
        "votes_after_lock": votes.size - lock_vote - 1 if lock_vote >= 0 else 0,
    }


def held(waves, vdd, rate, start, lsb, divide):
    """Vote call, DIVCLK count and line delays of a run with the code held, from start to the end."""
    period = 1 / rate
    time = waves["time"]
    half = vdd / 2
    clki, clkbi, mid, fb, sq = (waveform.crossings(time, waves[f"v(x_core.{name})"], half)
                                for name in ("clki", "clkbi", "mid", "fb", "sq"))

    # votes are read half a period after the CLKI edge that clocks the samplers
    reads = clki[clki >= start] + period / 2
    reads = reads[reads < time[-1]]
    if reads.size < 4:
        raise MeasureError(f"only {reads.size} vote reads after {start * 1e9:.2f} ns")
    early, harm, late = (np.interp(reads, time, waves[f"v({name})"]) > half for name in ("early", "harm", "late"))
    up = early & ~harm & ~late
    call = 1 if np.all(up) else -1 if not np.any(up) else 0

    # CLKB cycles between DIVCLK edges of either sign, after the supply ramp
    divclk = np.sort(np.concatenate([waveform.crossings(time, waves["v(divclk)"], half, rising)
                                     for rising in (True, False)]))
    divclk = divclk[divclk > clkbi[0]] if clkbi.size else divclk[:0]
    if divclk.size < 3:
        raise MeasureError(f"only {divclk.size} DIVCLK edges in the run")
    counts = [np.count_nonzero((clkbi > first) & (clkbi <= second)) for first, second in zip(divclk, divclk[1:])]
    cycles = 2 * counts[0] if len(set(counts)) == 1 else -1

    moments, slave = per_cycle_delays(clki, sq, period)
    master_moments, master = per_cycle_delays(clki, fb, 1.5 * period)
    if np.count_nonzero(moments >= start) < 4 or np.count_nonzero(master_moments >= start) < 4:
        raise MeasureError("fewer than four slave or master edges in the held run")
    return {
        "call": call,
        "votes_up": int(np.count_nonzero(up)),
        "votes": int(up.size),
        "divclk_cycles": cycles,
        "slave_ps": np.mean(slave[moments >= start]) * 1e12,
        "master_ps": np.mean(master[master_moments >= start]) * 1e12,
        "sa_code_mismatch_cycles": code_mismatch(clki, mid, sq, period, lsb, start),
    }


def write_trace(waves, vdd, rate, path):
    """Per reference cycle: time, quarter-phase error and applied code, for the lock transient plot."""
    period = 1 / rate
    time = waves["time"]
    clki = waveform.crossings(time, waves["v(x_core.clki)"], vdd / 2)
    sq = waveform.crossings(time, waves["v(x_core.sq)"], vdd / 2)
    moments, slave = per_cycle_delays(clki, sq, period)
    codes = code_at(waves, vdd, moments)
    lock = np.interp(moments, time, waves["v(lock)"]) > vdd / 2
    rows = ["time_ns,quarter_error_ps,code,lock"]
    rows += [f"{moment * 1e9:.4f},{(delay - period / 4) * 1e12:.4f},{code},{int(locked)}"
             for moment, delay, code, locked in zip(moments, slave, codes, lock)]
    path.write_text("\n".join(rows) + "\n")
