#!/usr/bin/env python3
"""Closed loop on transistors: the whole analog core with the controller in d_cosim, at one corner."""

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line_table  # noqa: E402
import loop_measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RATE = 4.0e9
PHASE_STEP = 4e-12
DIVIDE = 8
RESET_NS = 2.2
PRESET_NS = 5.0
STEP_NS = 10.0
# votes after the step's updates: four reversals, four votes held in lock, and spare
VOTES_AFTER_ARRIVAL = 16
# the run ends this long after LOCK rises, so the last four votes read LOCK high
HELD = 4.6 * DIVIDE / RATE
MAX_STEP = 2e-12
EDGE = 20e-12


def preset_code(env):
    """Code that puts the master at T/2 plus the phase step, from this corner's own line delays."""
    wanted = (0.5 / RATE + PHASE_STEP) / 2
    ends = line_table.measure(env, RATE, [(0, 0), (15, 0)], "line_ends")
    coarse = line_table.estimate_coarse(ends[(0, 0)], ends[(15, 0)], wanted)

    # The codes that can hold the wanted delay are the last one whose fine 0 lies below it and the one
    # before, and the guess may be one off, so four codes are measured and moved until they bracket it.
    last = line_table.COARSE_CODES - 1
    first = max(0, min(coarse - 2, last - 3))
    for attempt in range(line_table.COARSE_CODES):
        codes = range(first, first + 4)
        table = line_table.measure(env, RATE, [(code, fine) for code in codes for fine in (0, 63)],
                                   f"line_near_{attempt}")
        if wanted < table[(first, 0)] and first > 0:
            first = max(0, first - 2)
        elif wanted > table[(codes[-1], 63)] and codes[-1] < last:
            first = min(last - 3, first + 2)
        else:
            break
    delays = {code: table[(code, 0)] for code in codes}
    spans = {code: table[(code, 63)] - table[(code, 0)] for code in codes}
    chosen, fine = line_table.pick_code(delays, spans, wanted)
    return chosen, fine, spans[chosen] / 63


def core_deck(env, coarse, fine, stop):
    """The core alone with a fixed code and CLKB 4 ps late, to read the master delay in place."""
    period = 1 / RATE
    clk, clkb = clock_sources(period, stop, stop * 2)
    code = coarse << 6 | fine
    lines = [
        "* master delay in place",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f'.include "{ROOT / "benches/strobe_load.sp"}"',
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        "Vddl vddl 0 pwl(0 0 100p {vdd})",
        # GATE rises after the supply, so the transparent retimer has taken the code
        "Vgate gate 0 pwl(0 0 300p 0 320p {vdd})",
        "Vupdate update 0 0",
        *[f"Vcode{bit} code{bit} 0 {'pwl(0 0 100p {vdd})' if code >> bit & 1 else 0}" for bit in range(10)],
        clk,
        clkb,
        "Rclk clk_source clk_pad {50*res_scale}",
        "Rclkb clkb_source clkb_pad {50*res_scale}",
        "X_core clk_pad clkb_pad " + " ".join(f"code{bit}" for bit in range(10))
        + " update gate strobe divclk early harm late vdd 0 dll_core",
        "X_load strobe vddl 0 strobe_load",
        ".options method=trap rshunt=1e9 klu",
        ".control",
        "set noaskquit",
        "save v(x_core.clki) v(x_core.fb)",
        f"tran 0.5p {stop:.6g} 0 {MAX_STEP:.6g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata core_waves.txt v(x_core.clki) v(x_core.fb)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def trim_preset(env, coarse, fine, lsb):
    """Move the fine code so the master, measured in the core, sits at T/2 plus the phase step."""
    stop = 12 / RATE
    spicerun.run(core_deck(env, coarse, fine, stop), env["folder"], "core_preset", minutes=20)
    master = loop_measure.master_delay(env["folder"] / "core_waves.txt", env["vdd"], RATE, 6 / RATE, stop)
    wanted = 0.5 / RATE + PHASE_STEP
    trimmed = fine + int(round((wanted - master) / (2 * lsb)))
    if not 0 <= trimmed <= 63:
        raise ValueError(f"the preset needs fine code {trimmed}, past the fine range at coarse {coarse}")
    return trimmed, master


def clock_sources(period, stop, step_at):
    """CLK as a pulse, CLKB as a PWL that sits PHASE_STEP late until step_at and exactly T/2 after."""
    clk = f"Vclk clk_source 0 pulse(0 {{vdd}} 0 {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})"
    points, cycle = [], 0
    while cycle * period < stop + period:
        start = cycle * period + period / 2 + (PHASE_STEP if cycle * period + period / 2 < step_at else 0)
        points += [(start, 0), (start + EDGE, 1), (start + period / 2, 1), (start + period / 2 + EDGE, 0)]
        cycle += 1
    text = " ".join(f"{time:.6g} {{{level}*vdd}}" if level else f"{time:.6g} 0" for time, level in [(0, 0)] + points)
    return clk, f"Vclkb clkb_source 0 pwl({text})"


def controller_lines(coarse, fine):
    code = coarse << 6 | fine
    lines = [
        "* controller in d_cosim, fed and read through bridges",
        # reset must span a DIVCLK edge, whose phase at start-up is unknown
        f"Vrst rst_n_a 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.02}n {{vdd}})",
        f"Vpreset preset_a 0 pwl(0 {{vdd}} {PRESET_NS}n {{vdd}} {PRESET_NS + 0.02}n 0)",
    ]
    lines += [f"Vpc{bit} pc{bit}_a 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(10)]
    inputs = "divclk early harm late rst_n_a preset_a " + " ".join(f"pc{bit}_a" for bit in range(10))
    digital_in = "d_divclk d_early d_harm d_late d_rst_n d_preset " + " ".join(f"d_pc{bit}" for bit in range(10))
    outputs = " ".join(f"d_code{bit}" for bit in range(10)) + " d_update d_gate d_lock d_state0 d_state1 d_state2"
    analog_out = " ".join(f"code{bit}" for bit in range(10)) + " update gate lock state0 state1 state2"
    lines += [
        f"A_in [{inputs}] [{digital_in}] to_logic",
        f"A_ctrl [{digital_in}] [{outputs}] null controller",
        f"A_out [{outputs}] [{analog_out}] to_core",
        ".model to_logic adc_bridge(in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=1p fall_delay=1p)",
        ".model to_core dac_bridge(out_low=0 out_high={vdd} out_undef={vdd*0.5} input_load=1f t_rise=15p t_fall=15p)",
        # ngspice lowers the case of sim_args, so the controller is linked into the run folder
        '.model controller d_cosim(simulation="ivlng" sim_args=["controller.vvp"] delay=20p)',
    ]
    return lines


def loop_deck(env, coarse, fine, limit):
    period = 1 / RATE
    clk, clkb = clock_sources(period, limit, STEP_NS * 1e-9)
    core_pins = " ".join(f"code{bit}" for bit in range(10))
    lines = [
        "* closed loop",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f'.include "{ROOT / "benches/strobe_load.sp"}"',
        # supplies ramp up with GATE low, because the retimer latches have no DC solution at ff
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        "Vddl vddl 0 pwl(0 0 100p {vdd})",
        clk,
        clkb,
        "Rclk clk_source clk_pad {50*res_scale}",
        "Rclkb clkb_source clkb_pad {50*res_scale}",
        f"X_core clk_pad clkb_pad {core_pins} update gate strobe divclk early harm late vdd 0 dll_core",
        "X_load strobe vddl 0 strobe_load",
        *controller_lines(coarse, fine),
        # rshunt of 1 Gohm (under 1 nA a node) stops a time-step collapse seen at ff about 5 ns in.
        # KLU factors the core's matrix in a third of Sparse's time. It is kept to the core decks,
        # because it stopped a detector run with "timestep too small" where Sparse did not.
        ".options method=trap rshunt=1e9 klu",
        ".control",
        "set noaskquit",
        "save v(x_core.clki) v(x_core.clkbi) v(x_core.mid) v(x_core.fb) v(x_core.sq) v(strobe) v(divclk) "
        "v(lock) v(update) v(gate) v(early) v(harm) v(late) " + " ".join(f"v(code{bit})" for bit in range(10)) + " i(vdd)",
        # stop at LOCK rising, then run on for the held votes only
        f"stop when v(lock) > {0.75 * env['vdd']:.6g}",
        f"tran 0.5p {limit:.6g} 0 {MAX_STEP:.6g} uic",
        "let lock_at = time[length(time)-1]",
        f"if lock_at < {limit - 1e-12:.6g}",
        "  delete all",
        f"  let hold_end = lock_at + {HELD:.6g}",
        "  stop when time > $&hold_end",
        "  resume",
        "end",
        "let run_end = time[length(time)-1]",
        "echo LOOPEND $&lock_at $&run_end",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop_waves.txt v(x_core.clki) v(x_core.clkbi) v(x_core.mid) v(x_core.fb) v(x_core.sq) v(strobe) "
        "v(divclk) v(lock) v(update) v(gate) v(early) v(harm) v(late) " + " ".join(f"v(code{bit})" for bit in range(10)) + " i(vdd)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def loop_end(text, limit):
    """LOCK's rise and the run's end, as the deck printed them; a run cut short fails."""
    rows = spicerun.echoed(text, "LOOPEND")
    if len(rows) != 1 or len(rows[0]) != 2:
        raise spicerun.SpiceError("the loop deck printed no LOOPEND line")
    lock_at, run_end = rows[0]
    if lock_at >= limit - 1e-12:
        if run_end < limit * 0.999:
            raise spicerun.SpiceError(f"the loop stopped at {run_end * 1e9:.2f} ns of {limit * 1e9:.2f} ns")
    elif run_end < lock_at + HELD * 0.999:
        raise spicerun.SpiceError(f"the loop stopped {(run_end - lock_at) * 1e9:.2f} ns after LOCK rose")
    return lock_at, run_end


def main():
    env = spicerun.environment()
    controller = ROOT / "build/rtl/strobe_ctrl_cosim.vvp"
    if not controller.is_file():
        raise spicerun.SpiceError(f"{controller} is not built; run make")
    link = env["folder"] / "controller.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(controller)
    coarse, table_fine, lsb = preset_code(env)
    fine, master_at_table_code = trim_preset(env, coarse, table_fine, lsb)
    updates_expected = math.ceil(PHASE_STEP / (2 * lsb))
    divclk_period = DIVIDE / RATE
    limit = STEP_NS * 1e-9 + (updates_expected + VOTES_AFTER_ARRIVAL) * divclk_period + HELD
    text = spicerun.run(loop_deck(env, coarse, fine, limit), env["folder"], "loop", minutes=140)
    lock_at, run_end = loop_end(text, limit)
    waves = loop_measure.load(env["folder"] / "loop_waves.txt", run_end)
    result = loop_measure.analyse(waves, env["vdd"], RATE, STEP_NS * 1e-9, lsb, DIVIDE)
    result |= {"preset_coarse": coarse, "preset_fine": fine, "table_fine": table_fine,
               "table_master_error_ps": (master_at_table_code - 0.5 / RATE - PHASE_STEP) * 1e12, "fine_lsb_ps": lsb * 1e12,
               "simulated_ns": run_end * 1e9, "limit_ns": limit * 1e9, "updates_expected": updates_expected}
    (env["folder"] / "loop_result.json").write_text(json.dumps(result, indent=1))
    loop_measure.write_trace(waves, env["vdd"], RATE, env["folder"] / "loop_trace.csv")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, loop_measure.MeasureError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
