#!/usr/bin/env python3
"""Loop bench: the model bench continued onto the whole transistor core, at one corner."""

import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure  # noqa: E402
import model_bench  # noqa: E402
import model_fit  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python3 scripts/loop_bench.py"
CONTROLLER = ROOT / "build/rtl/strobe_ctrl_cosim.vvp"
RATE = 4.0e9
PERIOD = 1 / RATE
PHASE_STEP = 4e-12
DIVIDE = 8
VOTE = DIVIDE * PERIOD
STEP_AT = 19.0e-9
MAX_STEP = 2e-12
EDGE = 20e-12
REENTRY = 18
MOVES = 6
# two votes after LOCK rises, and the code registered at the second read a little later
HOLD = 2 * VOTE + 0.3e-9
# GATE rises at 320 ps, and the lines have filled two periods later
FILLED = 0.32e-9 + 2 * PERIOD
HELD_CYCLES = 10
# the detector and samplers give a valid vote about three cycles after the lines fill
VOTES_FROM = FILLED + 4 * PERIOD
MODEL_FIGURES = ["settle_ns", "pair_low", "pair_high", "step_updates", "votes_to_lock", "locked"]


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def table_delay(params, code):
    """Half-line delay of the fitted line table at a code, in seconds."""
    coarse, fine = divmod(code, 64)
    return (params[f"line_delay_ps_{coarse}"] + fine * params[f"line_span_ps_{coarse}"] / 63) * 1e-12


def table_code(params):
    """Code of the fitted line table that puts the master at T/2 plus the phase step, and its fine LSB.

    The step walks the code down by 10 to 14 fine codes, and the trim moves it by up to about 10. Where
    two coarse codes reach the wanted delay, the highest fine code up to 55 is taken, so the walk stays
    inside one coarse code. At a coarse edge the settling time would hang on a fraction of a code,
    because the re-entry at 45 lands above the edge.
    """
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
    """The controller's next code in TRACK, with the fine re-entry at a coarse step."""
    coarse, fine = divmod(code, 64)
    if up:
        following = code + 1 if fine < 63 else (coarse + 1) * 64 + REENTRY
    else:
        following = code - 1 if fine > 0 else (coarse - 1) * 64 + 63 - REENTRY
    if not 0 <= following < 1024:
        raise ValueError(f"code {code} has no neighbour {'above' if up else 'below'}")
    return following


def pwl(name, node, changes, initial=0):
    """A source that holds each level (0 or 1 times vdd) from its time in ns, with 20 ps edges."""
    volts = ["0", "{vdd}"]
    points, level = [f"0 {volts[initial]}"], initial
    for moment, wanted in changes:
        if wanted != level:
            points += [f"{moment:.4f}n {volts[level]}", f"{moment + EDGE * 1e9:.4f}n {volts[wanted]}"]
            level = wanted
    return f"{name} {node} 0 pwl({' '.join(points)})"


def clock_sources(stop, step_at):
    """CLK as a pulse, CLKB as a PWL that sits PHASE_STEP late until step_at and exactly T/2 after."""
    clk = f"Vclk clk_source 0 pulse(0 {{vdd}} 0 {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})"
    points, cycle = ["0 0"], 0
    while cycle * PERIOD < stop + PERIOD:
        start = cycle * PERIOD + PERIOD / 2
        start += PHASE_STEP if start < step_at else 0
        points += [f"{start:.6g} 0", f"{start + EDGE:.6g} {{vdd}}", f"{start + PERIOD / 2:.6g} {{vdd}}",
                   f"{start + PERIOD / 2 + EDGE:.6g} 0"]
        cycle += 1
    return [clk, f"Vclkb clkb_source 0 pwl({' '.join(points)})"]


def deck(env, title, stop, step_at, sources, control, signals, waves):
    """The core with its strobe load, driven by the given code, UPDATE and GATE sources."""
    pins = " ".join(f"code{bit}" for bit in range(10))
    return "\n".join([
        title,
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f'.include "{ROOT / "benches/strobe_load.sp"}"',
        # supplies ramp up with GATE low, because the retimer latches have no DC solution at ff
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        "Vddl vddl 0 pwl(0 0 100p {vdd})",
        *clock_sources(stop, step_at),
        "Rclk clk_source clk_pad {50*res_scale}",
        "Rclkb clkb_source clkb_pad {50*res_scale}",
        f"X_core clk_pad clkb_pad {pins} update gate strobe divclk early harm late vdd 0 dll_core",
        "X_load strobe vddl 0 strobe_load",
        *sources,
        # rshunt of 1 Gohm (under 1 nA a node) stops a time-step collapse seen at ff about 5 ns in
        ".options method=trap rshunt=1e9 klu",
        ".control",
        "set noaskquit",
        f"save {signals}",
        *control,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {waves} {signals}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def held_run(env, code, name, late=0.0):
    """The core with a code held through the retimers, ten reference cycles after the lines have filled."""
    stop = FILLED + HELD_CYCLES * PERIOD
    sources = [
        # GATE rises after the supply, so the transparent retimer has taken the code
        "Vgate gate 0 pwl(0 0 300p 0 320p {vdd})",
        "Vupdate update 0 0",
        *[f"Vcode{bit} code{bit} 0 {'pwl(0 0 100p {vdd})' if code >> bit & 1 else 0}" for bit in range(10)],
    ]
    signals = " ".join(["v(x_core.clki) v(x_core.clkbi) v(x_core.mid) v(x_core.fb) v(x_core.sq)",
                        "v(divclk) v(early) v(harm) v(late)"])
    text = deck(env, f"* core with code {code} held", stop, 2 * stop if late else 0, sources,
                [f"tran 0.5p {stop:.6g} 0 {MAX_STEP:.6g} uic"], signals, f"{name}_waves.txt")
    spicerun.run(text, env["folder"], name, minutes=20)
    waves = loop_measure.load(env["folder"] / f"{name}_waves.txt", stop, loop_measure.HELD_SIGNALS)
    return loop_measure.held(waves, env["vdd"], RATE, VOTES_FROM, env["lsb"], DIVIDE)


def controller_sources(coarse, fine):
    """RST_N and the register port as sources, into the controller in d_cosim, and its outputs out."""
    writes = [(6.3, 8.4, 0, 0x09), (8.6, 10.7, 2, coarse), (10.9, 13.0, 3, fine)]
    lines = [pwl("Vrst", "rst_n", [(2.2, 1)]),
             pwl("Vwe", "reg_we", [(time, level) for rise, fall, _, _ in writes
                                  for time, level in ((rise, 1), (fall, 0))])]
    # address and data are set 0.1 ns before REG_WE rises and held until 0.1 ns after it falls
    for name, field, width in (("addr", 2, 4), ("data", 3, 8)):
        lines += [pwl(f"V{name}{bit}", f"{name}{bit}", [(write[0] - 0.1, write[field] >> bit & 1) for write in writes]
                      + [(writes[-1][1] + 0.1, 0)]) for bit in range(width)]
    inputs = ["divclk", "early", "harm", "late", "rst_n", "reg_we"] + [f"addr{bit}" for bit in range(4)] + \
        [f"data{bit}" for bit in range(8)]
    outputs = [f"code{bit}" for bit in range(10)] + ["update", "gate", "lock", "state0", "state1", "state2"]
    logic_in = " ".join(f"d_{name}" for name in inputs)
    logic_out = " ".join(f"d_{name}" for name in outputs)
    return lines + [
        f"A_in [{' '.join(inputs)}] [{logic_in}] to_logic",
        f"A_ctrl [{logic_in}] [{logic_out}] null controller",
        f"A_out [{logic_out}] [{' '.join(outputs)}] to_core",
        ".model to_logic adc_bridge(in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=1p fall_delay=1p)",
        ".model to_core dac_bridge(out_low=0 out_high={vdd} out_undef={vdd*0.5} input_load=1f t_rise=15p t_fall=15p)",
        # ngspice lowers the case of sim_args, so the controller is linked into the run folder
        '.model controller d_cosim(simulation="ivlng" sim_args=["controller.vvp"] delay=20p)',
    ]


def transistor_loop(env, coarse, fine, updates_expected):
    """The whole loop on transistors from the preset, stopped two votes after LOCK rises."""
    link = env["folder"] / "controller.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(CONTROLLER)
    limit = STEP_AT + (updates_expected + 16) * VOTE + HOLD
    signals = " ".join(["v(x_core.clki) v(x_core.mid) v(x_core.fb) v(x_core.sq) v(divclk) v(lock) v(update)",
                        "v(gate) i(vdd)", *[f"v(code{bit})" for bit in range(10)]])
    control = [
        # stop at LOCK rising, then run on for the held votes only
        f"stop when v(lock) > {0.75 * env['vdd']:.6g}",
        f"tran 0.5p {limit:.6g} 0 {MAX_STEP:.6g} uic",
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
    text = deck(env, "* closed loop", limit, STEP_AT, controller_sources(coarse, fine), control, signals,
                "loop_waves.txt")
    text = spicerun.run(text, env["folder"], "loop", minutes=140)
    lock_at, run_end = loop_end(text, limit)
    waves = loop_measure.load(env["folder"] / "loop_waves.txt", run_end, loop_measure.LOOP_SIGNALS)
    loop_measure.write_trace(waves, env["vdd"], RATE, env["folder"] / "loop_trace.csv")
    return loop_measure.loop(waves, env["vdd"], RATE, STEP_AT, env["lsb"], DIVIDE) | {"simulated_ns": run_end * 1e9}


def loop_end(text, limit):
    """LOCK's rise and the run's end, as the deck printed them; a run cut short fails."""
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


def bracket(pair, measure, moves=MOVES):
    """Move a code pair by one fine step the way both calls point until the calls bracket the lock point."""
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
    """Figures of the two-run fallback: the model's lock, and the transistor runs at the pair it led to."""
    low, high = runs[pair[0]], runs[pair[1]]
    bracketed = (low["call"], high["call"]) == (1, -1)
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


def agree(params, first, second, lsb):
    """Two code pairs agree when each end lies within one fine code, by the fitted table's delays."""
    return all(abs(table_delay(params, one) - table_delay(params, other)) <= 1.5 * lsb
               for one, other in zip(first, second))


def main():
    start_cpu = cpu_seconds()
    env = spicerun.environment()
    # make loop-corners asks for the whole loop at every corner
    whole = env["corner"] == "tt" or os.environ.get("LOOP_WHOLE") == "1"
    if whole and not CONTROLLER.is_file():
        raise spicerun.SpiceError(f"{CONTROLLER.relative_to(ROOT)} is not built; run make")

    # model fitted at this corner, its line offset from the master in the core
    params = model_fit.fit(env)
    fit_cpu = cpu_seconds() - start_cpu
    coarse, table_fine, env["lsb"] = table_code(params)
    master = held_run(env, coarse * 64 + table_fine, "core_preset", late=PHASE_STEP)["master_ps"] * 1e-12
    fine = table_fine + round((PERIOD / 2 + PHASE_STEP - master) / (2 * env["lsb"]))
    if not 0 <= fine <= 63:
        raise ValueError(f"the preset needs fine code {fine}, past the fine range at coarse {coarse}")
    params["line_offset_ps"] = (master / 2 - table_delay(params, coarse * 64 + table_fine)) * 1e12
    params_path = env["folder"] / "model.params"
    model_fit.write_params(params, params_path, COMMAND, env["corner"])
    model = model_bench.run_model(model_bench.compile_model(env["folder"]), params_path, "step", f"+coarse={coarse}",
                                  f"+fine={fine}", wanted=MODEL_FIGURES)
    model_pair = int(model["pair_low"]), int(model["pair_high"])
    figures = {"preset_coarse": coarse, "preset_fine": fine, "table_fine": table_fine,
               "table_master_error_ps": 2 * params["line_offset_ps"], "line_offset_ps": params["line_offset_ps"],
               "fine_lsb_ps": env["lsb"] * 1e12}
    figures |= {f"model_{name}": value for name, value in model.items()}

    if whole:
        loop = transistor_loop(env, coarse, fine, round(PHASE_STEP / (2 * env["lsb"]) + 0.5))
        pair = loop["pair_low"], loop["pair_high"]
        figures |= {name: loop[name] for name in ("locked", "quarter_error_ps", "analog_power_mw",
                                                  "sa_code_mismatch_cycles")}
        figures |= {f"transistor_{name}": value for name, value in loop.items() if name not in figures}
        notes = ["run of locked: transistors, the whole loop with the controller in d_cosim",
                 "run of quarter_error_ps: transistors, the slave over the votes after LOCK rose",
                 "run of analog_power_mw: transistors, the core supply over the votes after LOCK rose",
                 "run of sa_code_mismatch_cycles: transistors, every cycle from the step on"]
        if agree(params, model_pair, pair, env["lsb"]):
            figures["settling_mismatch_pct"] = 100 * (model["settle_ns"] - loop["settle_ns"]) / loop["settle_ns"]
            notes.append("run of settling_mismatch_pct: the model against the transistors, same preset and step")
        else:
            notes.append(f"run of settling_mismatch_pct: none, because the model settles on {model_pair} and the "
                         f"transistors on {pair}, more than one fine code apart")
    else:
        figures |= lock_point(model["locked"], *bracket(model_pair, lambda code: held_run(env, code, f"held_{code}")))
        notes = ["run of locked: the model's lock, and the transistor lock point (opposite EARLY calls at the pair)",
                 "run of quarter_error_ps: transistors, the slave at the bracketing pair with the code held",
                 "run of sa_code_mismatch_cycles: transistors, every held-code run"]

    figures |= {"fit_cpu_s": fit_cpu, "bench_cpu_s": cpu_seconds() - start_cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("\n".join(notes))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, loop_measure.MeasureError, model_fit.FitError, ValueError, KeyError, OSError,
            subprocess.TimeoutExpired) as failure:
        print(f"loop bench failed: {failure!r}", file=sys.stderr)
        sys.exit(1)
