#!/usr/bin/env python3
"""Loop bench: the model bench continued onto the whole transistor core, at one corner."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import spicerun  # noqa: E402
import waveform  # noqa: E402
from model_bench import FitError, cpu_seconds, following, load, source, timed  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "build/rtl/strobe_ctrl_cosim.vvp"
RATE = 4.0e9
PERIOD = 1 / RATE
PHASE_STEP = 4e-12
DIVIDE = 8
VOTE = DIVIDE * PERIOD
STEP_AT = 17.0e-9
MAX_STEP = 2e-12
# Figures that read an absolute delay come from held runs at a 0.75 ps maximum step, where the line
# bench's half-line stays within 0.3 ps of a 0.5 ps run. The whole loop's counts and settling stay at
# MAX_STEP.
FINE_STEP = 0.75e-12
EDGE = 20e-12
REENTRY = 18
MOVES = 6
# two votes after LOCK rises, and the code registered at the second read a little later
HOLD = 2 * VOTE + 0.3e-9
# GATE rises at 320 ps, so the CLKI edge at 500 ps is the first to pass the lines whole, and FB
# follows it at 625 ps. A held run goes on for ten cycles from there, and the preset run, which
# reads the master alone, for four.
FILLED = 2.5 * PERIOD
HELD_CYCLES = 10
PRESET_CYCLES = 4
# DIVCLK through the adc bridge (1 ps), d_cosim (20 ps) and the dac bridge's 15 ps edge to its middle,
# as in benches/loop.sp
BRIDGE_DELAY_PS = 1 + 20 + 7.5
MODEL_FIGURES = ["settle_ns", "pair_low", "pair_high", "step_updates", "votes_to_lock", "locked"]
CORE = ["v(x_core.clki)", "v(x_core.mid)", "v(x_core.fb)", "v(x_core.sq)", "v(divclk)"]
LOOP_SIGNALS = CORE + ["v(lock)", "v(update)", "v(gate)", "i(vdd)", *[f"v(code{bit})" for bit in range(10)]]
HELD_SIGNALS = CORE + ["v(x_core.clkbi)", "v(x_core.early_raw)", "v(x_core.x_sample.rank_clock)", "v(early)",
                       "v(harm)", "v(late)"]


# Codes

def table_delay(params, code):
    coarse, fine = divmod(code, 64)
    return (params[f"line_delay_ps_{coarse}"] + fine * params[f"line_span_ps_{coarse}"] / 63) * 1e-12


def table_code(params):
    """Code of the fitted table that puts the master at T/2 plus the phase step, and its fine LSB."""
    # Where two coarse codes reach that delay the bench takes the highest fine code up to 55, so the step's walk
    # of 10 to 14 fine codes and the trim stay inside one coarse code.
    wanted = (PERIOD / 2 + PHASE_STEP) / 2 * 1e12
    found = []
    for coarse in range(16):
        lsb = params[f"line_span_ps_{coarse}"] / 63
        fine = round((wanted - params[f"line_delay_ps_{coarse}"]) / lsb)
        if 0 <= fine <= 63:
            found.append((fine > 55, -fine if fine <= 55 else fine, coarse, fine, lsb * 1e-12))
    if not found:
        raise ValueError(f"no code of the line table reaches {wanted:.1f} ps")
    return min(found)[2:]


def neighbour(code, up):
    coarse, fine = divmod(code, 64)
    if up:
        following = code + 1 if fine < 63 else (coarse + 1) * 64 + REENTRY
    else:
        following = code - 1 if fine > 0 else (coarse - 1) * 64 + 63 - REENTRY
    if not 0 <= following < 1024:
        raise ValueError(f"code {code} has no neighbour {'above' if up else 'below'}")
    return following


def moved(code, steps):
    for _ in range(abs(steps)):
        code = neighbour(code, steps > 0)
    return code


def agree(params, first, second, lsb):
    return all(abs(table_delay(params, one) - table_delay(params, other)) <= 1.5 * lsb
               for one, other in zip(first, second))


# Runs

# Preset writes in ns (CTRL 0x09, COARSE, FINE), one on each DIVCLK rise from the first after the
# controller's reset synchroniser lets go. DIVCLK rises at about 0.93 ns plus 2n ns (model, every
# corner) and RST_N rises at 2.2 ns, so the writes land near 6.9, 8.9 and 10.9 ns, GATE rises near
# 12.9 ns and the first vote of TRACK is taken near 16.9 ns, just before STEP_AT. Each window holds
# exactly one rise for a DIVCLK phase from 0.3 to 1.4 ns. The model's step scenario writes at the
# same times.
WRITES = [(5.9, 7.7, 0), (7.9, 9.7, 2), (9.9, 11.7, 3)]


def controller_sources(coarse, fine):
    writes = [(*window, data) for window, data in zip(WRITES, (0x09, coarse, fine))]
    changes = {"rst_n": [(2.2, 1)], "reg_we": [(time, level) for rise, fall, _, _ in writes
                                               for time, level in ((rise, 1), (fall, 0))]}
    # address and data are set 0.1 ns before REG_WE rises and held until 0.1 ns after it falls
    for name, field, width in (("addr", 2, 4), ("data", 3, 8)):
        changes |= {f"{name}{bit}": [(write[0] - 0.1, write[field] >> bit & 1) for write in writes]
                    + [(writes[-1][1] + 0.1, 0)] for bit in range(width)}
    return [source(name, moments, EDGE * 1e9, form="{:.4f}n") for name, moments in changes.items()]


def run(env, name, stop, step_at, lines, signals, control, controller=0, minutes=20):
    # CLKB is PHASE_STEP late until step_at
    starts = [cycle * PERIOD + PERIOD / 2 for cycle in range(int(stop / PERIOD) + 2)]
    clkb = [(start + (PHASE_STEP if start < step_at else 0) + shift, level)
            for start in starts for shift, level in ((0, 1), (PERIOD / 2, 0))]
    return model_bench.simulate(env, name, "loop.sp", dict(controller=controller),
                                [source("clkb_source", clkb, EDGE), *lines], signals, control, minutes)


def held_sources(code):
    # the transparent retimer has taken the code when GATE rises
    return ["Vgate gate 0 pwl(0 0 300p 0 320p {vdd})", "Vupdate update 0 0",
            *[f"Vcode{bit} code{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(10)]]


def tran(stop, step):
    return f"tran 0.5p {stop:.6g} 0 {step:.6g} uic"


def held_run(env, code, name):
    # Every held run of a bracket uses the deck's trap method: Gear read the master 1.7 ps longer at
    # the same code at ff, more than the bracket's step (design note on the unloaded controller pins).
    stop = FILLED + HELD_CYCLES * PERIOD
    run(env, name, stop, 0, held_sources(code), HELD_SIGNALS, [tran(stop, FINE_STEP)])
    return held(load(env["folder"] / f"{name}.txt", stop, HELD_SIGNALS), env["vdd"], FILLED, env["lsb"])


def preset_master(env, code, step, name):
    """Master delay in the core at a held code with CLKB 4 ps late, over the cycles after the fill."""
    stop = FILLED + (PRESET_CYCLES + 0.5) * PERIOD
    signals = ["v(x_core.clki)", "v(x_core.fb)"]
    run(env, name, stop, 2 * stop, held_sources(code), signals, [tran(stop, step)])
    moments, master = following(*rises(load(env["folder"] / f"{name}.txt", stop, signals), env["vdd"], *signals),
                                1.5 * PERIOD)
    if np.count_nonzero(moments >= FILLED) < PRESET_CYCLES:
        raise FitError(f"fewer than {PRESET_CYCLES} master edges in the preset run")
    return np.mean(master[moments >= FILLED])


def transistor_loop(env, coarse, fine, updates_expected):
    link = env["folder"] / "controller.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(CONTROLLER)
    limit = STEP_AT + (updates_expected + 16) * VOTE + HOLD
    control = [
        # stop at LOCK rising, then run on for the held votes only
        f"stop when v(lock) > {0.75 * env['vdd']:.6g}",
        tran(limit, MAX_STEP),
        "let lock_at = time[length(time)-1]",
        f"if lock_at < {limit - 1e-12:.6g}",
        "  delete all",
        f"  let hold_end = lock_at + {HOLD:.6g}",
        "  stop when time > $&hold_end",
        "  resume",
        "end",
        "let run_end = time[length(time)-1]",
        "echo LOOPEND $&lock_at $&run_end",
    ]
    text = run(env, "loop", limit, STEP_AT, controller_sources(coarse, fine), LOOP_SIGNALS, control, 1, 140)
    lock_at, run_end = loop_end(text, limit)
    waves = load(env["folder"] / "loop.txt", run_end, LOOP_SIGNALS)
    write_trace(waves, env["vdd"], env["folder"] / "loop_trace.csv")
    return loop(waves, env["vdd"], STEP_AT, env["lsb"]) | {"simulated_ns": run_end * 1e9}


def loop_end(text, limit):
    rows = spicerun.echoed(text, "LOOPEND")
    if len(rows) != 1 or len(rows[0]) != 2:
        raise spicerun.SpiceError("the loop deck printed no LOOPEND line")
    lock_at, run_end = rows[0]
    if lock_at >= limit - 1e-12:
        if run_end < limit * 0.999:
            raise spicerun.SpiceError(f"the loop stopped at {run_end * 1e9:.2f} ns of {limit * 1e9:.2f} ns")
    elif run_end < lock_at + HOLD * 0.999:
        raise spicerun.SpiceError(f"the loop stopped {(run_end - lock_at) * 1e9:.2f} ns after LOCK rose")
    return lock_at, run_end


# Two-run fallback

def bracket(pair, measure, moves=MOVES):
    # move the pair one fine step the way both calls point, until they bracket the lock point
    runs, (low, high) = {}, pair
    for move in range(moves + 1):
        for code in (low, high):
            if code not in runs:
                runs[code] = measure(code)
        calls = runs[low]["call"], runs[high]["call"]
        if calls not in ((1, 1), (-1, -1)) or move == moves:
            break
        low, high = (high, neighbour(high, True)) if calls[0] == 1 else (neighbour(low, False), low)
    return (low, high), move, runs


def lock_point(model_locked, pair, moves, runs):
    low, high = runs[pair[0]], runs[pair[1]]
    bracketed = low["call"] == 1 and high["call"] == -1
    counted = low["divclk_cycles"] == high["divclk_cycles"] == DIVIDE
    return {
        "locked": int(model_locked == 1 and bracketed and counted),
        "quarter_error_ps": (low["slave_ps"] + high["slave_ps"]) / 2 - PERIOD / 4 * 1e12,
        "sa_code_mismatch_cycles": sum(run["sa_code_mismatch_cycles"] for run in runs.values()),
        "transistor_pair_low": pair[0], "transistor_pair_high": pair[1], "transistor_pair_moves": moves,
        "transistor_call_low": low["call"], "transistor_call_high": high["call"],
        "transistor_divclk_cycles": min(low["divclk_cycles"], high["divclk_cycles"]),
        "transistor_master_error_ps": (low["master_ps"] + high["master_ps"]) / 2 - PERIOD / 2 * 1e12,
        "transistor_held_runs": len(runs),
    }


# Figures of the transistor runs

def rises(waves, vdd, *signals):
    return [waveform.crossings(waves["time"], waves[signal], vdd / 2) for signal in signals]


def code_at(waves, vdd, moments):
    bits = [np.interp(moments, waves["time"], waves[f"v(code{bit})"]) > vdd / 2 for bit in range(10)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def settle(codes):
    """Final dither pair and the first vote from which the code stays on it."""
    # Inside the dead zone the code can cycle over three neighbours, so as in the model the pair is the
    # span of the codes after the last four votes.
    codes = [int(code) for code in codes]
    if len(codes) < 4:
        raise FitError(f"{len(codes)} votes after the step, fewer than four")
    pair = (min(codes[-4:]), max(codes[-4:]))
    off = [index for index, code in enumerate(codes) if not pair[0] <= code <= pair[1]]
    return pair, off[-1] + 1 if off else 0


def first_run(codes):
    """Code moves of one sign before the code first turns."""
    moves = np.sign(np.diff(codes))
    moves = moves[moves != 0]
    turn = np.nonzero(moves != moves[0])[0] if moves.size else []
    return int(turn[0]) if len(turn) else int(moves.size)


def code_mismatch(clki, mid, sq, lsb, after):
    """Reference cycles after a moment in which lines A and S differ by more than a fixed offset."""
    line_a = dict(zip(*following(clki, mid, PERIOD)))
    difference = np.array([line_a[moment] - delay for moment, delay in zip(*following(clki, sq, PERIOD))
                           if moment in line_a and moment > after])
    if difference.size < 4:
        raise FitError("fewer than four cycles with both line A and line S edges")
    return int(np.count_nonzero(np.abs(difference - np.median(difference)) > 1.5 * lsb))


def loop(waves, vdd, step_at, lsb):
    time = waves["time"]
    clki, mid, _, sq, votes = rises(waves, vdd, *CORE)
    if votes.size > 1 and abs(np.median(np.diff(votes)) - VOTE) > 0.05 * VOTE:
        raise FitError(f"DIVCLK period {np.median(np.diff(votes)) * 1e9:.3f} ns is not {DIVIDE} reference periods")

    # the code and LOCK registered at each vote, read an eighth of a vote later
    votes = votes[(votes > step_at) & (votes + VOTE / 8 < time[-1])]
    codes = code_at(waves, vdd, votes + VOTE / 8)
    lock = np.interp(votes + VOTE / 8, time, waves["v(lock)"]) > vdd / 2
    pair, start = settle(codes)
    before = int(code_at(waves, vdd, np.array([step_at]))[0])
    risen = np.nonzero(lock & ~np.concatenate([[False], lock[:-1]]))[0]
    lock_vote = int(risen[-1]) if risen.size and lock[-1] else -1
    # a code still walking spans more than three codes over the last four votes
    held = lock_vote >= 0 and 1 <= pair[1] - pair[0] <= 2 and start <= lock_vote and votes.size - lock_vote >= 3

    # figures from the vote at which LOCK rose to the end
    window = votes[min(lock_vote % votes.size, votes.size - 3)], votes[-1]
    moments, slave = following(clki, sq, PERIOD)
    inside = (moments >= window[0]) & (moments < window[1])
    if np.count_nonzero(inside) < 4:
        raise FitError("fewer than four slave edges in the final window")
    return {
        "locked": int(held),
        "quarter_error_ps": (np.mean(slave[inside]) - PERIOD / 4) * 1e12,
        "analog_power_mw": waveform.mean_power(time, waves["i(vdd)"], vdd, *window) * 1e3,
        "sa_code_mismatch_cycles": code_mismatch(clki, mid, sq, lsb, step_at - 4 * PERIOD),
        "pair_low": pair[0],
        "pair_high": pair[1],
        "settle_ns": (votes[start] - step_at) * 1e9,
        "step_updates": first_run(np.concatenate([[before], codes])),
        "votes_to_lock": lock_vote + 1 if lock_vote >= 0 else -1,
        "votes_after_lock": votes.size - lock_vote - 1 if lock_vote >= 0 else 0,
    }


def held(waves, vdd, start, lsb):
    """Call, DIVCLK count and line delays of a held-code run whose frame lies between its first two DIVCLK rises.

    The call is the vote that the rank takes once in the frame, read at the DIVCLK edge that would
    capture it: 1 for more delay, -1 for less, and 2 when the rank did not take the detector's
    decision exactly once."""
    time = waves["time"]
    signals = *CORE, "v(x_core.clkbi)", "v(x_core.x_sample.rank_clock)"
    clki, mid, fb, sq, divclk, clkbi, rank = rises(waves, vdd, *signals)

    # DIVCLK can pulse once while the supply and the divider's decodes settle, before the lines fill
    frame = divclk[divclk > start][:2]
    if frame.size < 2:
        raise FitError(f"{frame.size} DIVCLK rises after the fill, so the held run holds no whole frame")
    counted = np.count_nonzero((clkbi > frame[0]) & (clkbi <= frame[1]))

    # the rank's one edge in the frame, and its votes at the frame's end
    sampled = rank[(rank > frame[0]) & (rank < frame[1])]
    early, harm, late = (np.interp(frame[1], time, waves[f"v({name})"]) > vdd / 2 for name in ("early", "harm", "late"))
    decided = sampled.size == 1 and np.interp(sampled[0], time, waves["v(x_core.early_raw)"]) > vdd / 2
    call = 2 if sampled.size != 1 or decided != early else 1 if early and not harm and not late else -1

    moments, slave = following(clki, sq, PERIOD)
    master_moments, master = following(clki, fb, 1.5 * PERIOD)
    if np.count_nonzero(moments >= start) < 4 or np.count_nonzero(master_moments >= start) < 4:
        raise FitError("fewer than four slave or master edges in the held run")
    return {
        "call": call,
        "divclk_cycles": counted,
        "slave_ps": np.mean(slave[moments >= start]) * 1e12,
        "master_ps": np.mean(master[master_moments >= start]) * 1e12,
        "sa_code_mismatch_cycles": code_mismatch(clki, mid, sq, lsb, start),
    }


def write_trace(waves, vdd, path):
    moments, slave = following(*rises(waves, vdd, "v(x_core.clki)", "v(x_core.sq)"), PERIOD)
    codes = code_at(waves, vdd, moments)
    lock = np.interp(moments, waves["time"], waves["v(lock)"]) > vdd / 2
    rows = ["time_ns,quarter_error_ps,code,lock"]
    rows += [f"{moment * 1e9:.4f},{(delay - PERIOD / 4) * 1e12:.4f},{code},{int(locked)}"
             for moment, delay, code, locked in zip(moments, slave, codes, lock)]
    path.write_text("\n".join(rows) + "\n")


def main():
    start_cpu = cpu_seconds()
    env = spicerun.environment()
    # tt runs whole in CI. ss took 1,674 CPU s whole (make loop-corners at 973d45c), but with it whole a
    # two-core CI run was on course for over 120 minutes, so ss keeps the fallback in CI as ff does (2,344 s
    # whole), and make loop-corners runs both whole (design note on CI run time).
    whole = env["corner"] == "tt" or os.environ.get("LOOP_WHOLE") == "1"
    if whole and not CONTROLLER.is_file():
        raise spicerun.SpiceError(f"{CONTROLLER.relative_to(ROOT)} is not built; run make")

    # model fitted at this corner, its line offset from the master in the core at the step of the runs it
    # stands beside (the whole loop's, or the held runs' in the fallback)
    cpu = {}
    params, reused = model_bench.shared_fit(env, cpu)
    coarse, table_fine, env["lsb"] = table_code(params)
    preset = coarse * 64 + table_fine
    master = timed(cpu, "core_preset", preset_master, env, preset, MAX_STEP if whole else FINE_STEP, "core_preset")
    fine = table_fine + round((PERIOD / 2 + PHASE_STEP - master) / (2 * env["lsb"]))
    if not 0 <= fine <= 63:
        raise ValueError(f"the preset needs fine code {fine}, past the fine range at coarse {coarse}")
    params["line_offset_ps"] = (master / 2 - table_delay(params, preset)) * 1e12
    # Against the whole loop the model's controller acts as the one in d_cosim does. In the fallback
    # it stands for the routed controller, whose UPDATE the model bench takes from the flow.
    if whole:
        params["controller_delay_ps"] = BRIDGE_DELAY_PS
    params_path = env["folder"] / "model.params"
    model_bench.write_params(params, params_path, "python3 scripts/loop_bench.py", env["corner"])
    model = model_bench.run_model(model_bench.compile_model(env["folder"]), params_path, "step", f"+coarse={coarse}",
                                  f"+fine={fine}", wanted=MODEL_FIGURES)
    model_pair = int(model["pair_low"]), int(model["pair_high"])
    figures = {"preset_coarse": coarse, "preset_fine": fine, "table_fine": table_fine,
               "table_master_error_ps": 2 * params["line_offset_ps"], "line_offset_ps": params["line_offset_ps"],
               "fine_lsb_ps": env["lsb"] * 1e12, "model_controller_delay_ps": params["controller_delay_ps"], "fit_reused": reused}
    figures |= {f"model_{name}": value for name, value in model.items()}

    def measure(code):
        return timed(cpu, f"held_{code}", held_run, env, code, f"held_{code}")

    fine_ps = FINE_STEP * 1e12
    if whole:
        updates = round(PHASE_STEP / (2 * env["lsb"]) + 0.5)
        loop_figures = timed(cpu, "loop", transistor_loop, env, coarse, fine, updates)
        pair = loop_figures["pair_low"], loop_figures["pair_high"]
        judged = ("locked", "analog_power_mw", "sa_code_mismatch_cycles")
        figures |= {name: loop_figures[name] for name in judged}
        figures |= {f"transistor_{name}": value for name, value in loop_figures.items() if name not in judged}
        notes = ["run of locked: transistors, the whole loop with the controller in d_cosim",
                 "run of analog_power_mw: transistors, the core supply over the votes after LOCK rose",
                 "run of sa_code_mismatch_cycles: transistors, every cycle of the whole loop from the step on"]
        if agree(params, model_pair, pair, env["lsb"]):
            settle_ns = loop_figures["settle_ns"]
            figures["settling_mismatch_pct"] = 100 * (model["settle_ns"] - settle_ns) / settle_ns
            notes.append("run of settling_mismatch_pct: the model against the transistors, same preset and step")
        else:
            notes.append(f"run of settling_mismatch_pct: none, because the model settles on {model_pair} and the "
                         f"transistors on {pair}, more than one fine code apart")

        # The held pair starts from the loop's pair moved by the master's change between the two steps at
        # the preset code, because every line reads shorter at the fine step and the core balances on
        # another code there.
        fine_master = timed(cpu, "core_preset_fine", preset_master, env, preset, FINE_STEP, "core_preset_fine")
        shift = round((master - fine_master) / (2 * env["lsb"]))
        start = moved(pair[0], shift)
        held_figures = lock_point(1, *bracket((start, neighbour(start, True)), measure))
        figures["held_pair_shift"] = shift
        figures |= {name.replace("transistor_held_", "held_").replace("transistor_", "held_"): value
                    for name, value in held_figures.items() if name.startswith("transistor_")}
        figures["held_sa_code_mismatch_cycles"] = held_figures["sa_code_mismatch_cycles"]
        if held_figures["locked"]:
            figures["quarter_error_ps"] = held_figures["quarter_error_ps"]
            notes.append(f"run of quarter_error_ps: transistors, the slave at the bracketing pair with the code "
                         f"held, at a {fine_ps:g} ps maximum step, from the whole loop's pair")
        else:
            notes.append(f"run of quarter_error_ps: none, because the held runs at a {fine_ps:g} ps maximum step "
                         f"found no bracketing pair near the whole loop's pair")
    else:
        figures |= lock_point(model["locked"], *bracket(model_pair, measure))
        notes = ["run of locked: the model's lock, and the transistor lock point (opposite EARLY calls at the pair)",
                 f"run of quarter_error_ps: transistors, the slave at the bracketing pair with the code held, at a "
                 f"{fine_ps:g} ps maximum step",
                 "run of sa_code_mismatch_cycles: transistors, every held-code run"]

    figures |= {f"{name}_cpu_s": seconds for name, seconds in cpu.items()}
    figures["bench_cpu_s"] = cpu_seconds() - start_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("\n".join(notes))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, waveform.WaveError, FitError, ValueError, KeyError, OSError,
            subprocess.TimeoutExpired) as failure:
        print(f"loop bench failed: {failure!r}", file=sys.stderr)
        sys.exit(1)
