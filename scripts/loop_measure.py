"""Figures of a closed-loop run: lock, quarter-phase error, power, settling and code hand-off."""

import numpy as np

import waveform

SIGNALS = ["v(x_core.clki)", "v(x_core.mid)", "v(x_core.fb)", "v(x_core.sq)", "v(divclk)", "v(lock)", "i(vdd)"]
HELD_VOTES = 4


class MeasureError(RuntimeError):
    """A run whose waveforms can't give the figure asked for."""


def load(path, stop):
    try:
        waves = waveform.read_wrdata(path)
    except waveform.WaveError as failure:
        raise MeasureError(str(failure)) from None
    missing = [name for name in SIGNALS if name not in waves]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if waves["time"][-1] < stop * 0.999:
        raise MeasureError(f"the run stopped at {waves['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return waves


def code_at(waves, vdd, moments):
    """The ten-bit code the controller drives, read at each moment."""
    bits = [np.interp(moments, waves["time"], waves[f"v(code{bit})"]) > vdd / 2 for bit in range(10)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def first_run(codes):
    """Number of one-sign code changes at the start of codes, and the index where the sign first turns."""
    moves = np.sign(np.diff(codes))
    moves = moves[moves != 0]
    if moves.size == 0:
        return 0, None
    turn = np.nonzero(moves != moves[0])[0]
    if turn.size == 0:
        return int(moves.size), None
    return int(turn[0]), int(turn[0])


def per_cycle_delays(start_edges, end_edges, period):
    """Delay from each start edge to the first end edge after it, within one period."""
    delays, moments = [], []
    for start in start_edges:
        later = end_edges[end_edges >= start]
        if later.size and later[0] - start < period:
            delays.append(later[0] - start)
            moments.append(start)
    return np.array(moments), np.array(delays)


def analyse(waves, vdd, rate, step_at, lsb, divide):
    period = 1 / rate
    time = waves["time"]
    half = vdd / 2
    clki = waveform.crossings(time, waves["v(x_core.clki)"], half)
    mid = waveform.crossings(time, waves["v(x_core.mid)"], half)
    fb = waveform.crossings(time, waves["v(x_core.fb)"], half)
    sq = waveform.crossings(time, waves["v(x_core.sq)"], half)
    votes = waveform.crossings(time, waves["v(divclk)"], half)
    if votes.size < HELD_VOTES + 2:
        raise MeasureError(f"only {votes.size} DIVCLK edges in the run")
    vote_spacing = np.median(np.diff(votes))
    if abs(vote_spacing - divide * period) > 0.05 * divide * period:
        raise MeasureError(f"DIVCLK period {vote_spacing * 1e9:.3f} ns is not {divide} reference periods")

    # votes after the step
    after = votes[votes > step_at]
    if after.size < HELD_VOTES + 2:
        raise MeasureError("fewer than six votes after the phase step")
    # the code in force when each vote is read was registered at the vote before
    codes = code_at(waves, vdd, after - vote_spacing / 2)
    lock = np.interp(after + vote_spacing / 2, time, waves["v(lock)"]) > half
    updates, turn = first_run(codes)
    settling = (after[turn] - after[0]) if turn is not None else np.nan
    locked = int(bool(np.all(lock[-HELD_VOTES:])))
    risen = np.nonzero(lock)[0]

    # figures over the last held votes
    window_start, window_stop = after[-HELD_VOTES - 1], after[-1]
    moments, slave = per_cycle_delays(clki, sq, period)
    inside = (moments >= window_start) & (moments < window_stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("fewer than four slave edges in the final window")
    quarter_error = np.mean(slave[inside]) - period / 4
    master_moments, master = per_cycle_delays(clki, fb, period)
    master_inside = (master_moments >= window_start) & (master_moments < window_stop)
    master_error = np.mean(master[master_inside]) - period / 2 if np.any(master_inside) else np.nan
    power = waveform.mean_power(time, waves["i(vdd)"], vdd, window_start, window_stop)

    # lines A and S carry one code, so their delays differ by a fixed load offset only
    a_moments, line_a = per_cycle_delays(clki, mid, period)
    s_moments, line_s = per_cycle_delays(clki, sq, period)
    common = np.intersect1d(np.round(a_moments, 15), np.round(s_moments, 15))
    a_by = dict(zip(np.round(a_moments, 15), line_a))
    s_by = dict(zip(np.round(s_moments, 15), line_s))
    difference = np.array([a_by[moment] - s_by[moment] for moment in common if moment > step_at - 4 * period])
    mismatch = int(np.count_nonzero(np.abs(difference - np.median(difference)) > 1.5 * lsb)) if difference.size else -1

    return {
        "locked": locked,
        "quarter_error_ps": quarter_error * 1e12,
        "master_error_ps": master_error * 1e12,
        "analog_power_mw": power * 1e3,
        "settling_ns": settling * 1e9,
        "step_updates": updates,
        "votes_after_step": int(after.size),
        "lock_vote_after_step": int(risen[0]) if risen.size else -1,
        "sa_code_mismatch_cycles": mismatch,
    }


def master_delay(path, vdd, rate, start, stop):
    """Mean delay from CLKI to FB over the rising edges after start, from a run that reached stop."""
    try:
        waves = waveform.read_wrdata(path)
        if waves["time"][-1] < stop * 0.999:
            raise MeasureError(f"master delay: the run stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
        clki = waveform.crossings(waves["time"], waves["v(x_core.clki)"], vdd / 2)
        fb = waveform.crossings(waves["time"], waves["v(x_core.fb)"], vdd / 2)
    except (waveform.WaveError, KeyError) as failure:
        raise MeasureError(f"master delay: {failure}") from None
    moments, delays = per_cycle_delays(clki[clki >= start], fb, 1.0 / rate * 1.5)
    if delays.size < 3:
        raise MeasureError("master delay: fewer than three CLKI to FB pairs")
    return float(np.mean(delays))


def write_trace(waves, vdd, rate, path):
    """Per reference cycle: time, quarter-phase error and applied code, for the lock transient plot."""
    period = 1 / rate
    half = vdd / 2
    time = waves["time"]
    clki = waveform.crossings(time, waves["v(x_core.clki)"], half)
    sq = waveform.crossings(time, waves["v(x_core.sq)"], half)
    moments, slave = per_cycle_delays(clki, sq, period)
    codes = code_at(waves, vdd, moments)
    lock = np.interp(moments, time, waves["v(lock)"]) > half
    rows = ["time_ns,quarter_error_ps,code,lock"]
    rows += [f"{moment * 1e9:.4f},{(delay - period / 4) * 1e12:.4f},{code},{int(held)}"
             for moment, delay, code, held in zip(moments, slave, codes, lock)]
    path.write_text("\n".join(rows) + "\n")
