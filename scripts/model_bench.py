#!/usr/bin/env python3
"""Model bench: fit the real-number model to this corner's blocks, then lock it from reset and at every rate."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python3 scripts/model_bench.py"
RATE_NAMES = ("2p5", "3p0", "3p5", "4p0", "4p5", "5p0")
FIGURE = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)$")


def compile_model(folder):
    """The model runner, built from the controller RTL and model/ into folder."""
    runner = Path(folder) / "model_run.vvp"
    sources = [ROOT / "rtl/strobe_ctrl.sv", *sorted((ROOT / "model").glob("*.sv"))]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(runner), "-s", "model_run", *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not runner.is_file():
        raise model_fit.FitError(f"iverilog failed on the model:\n{done.stdout}{done.stderr}")
    return runner


def run_model(runner, params, scenario, *plusargs, wanted=()):
    """Figures ("name = number") that one scenario of the runner prints; every one in wanted must be there."""
    command = ["vvp", "-n", str(runner), f"+params={params}", f"+scenario={scenario}", *plusargs]
    done = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    log = Path(runner).with_name(f"model_{scenario}.log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise model_fit.FitError(f"the model's {scenario} run failed (exit {done.returncode}), see {log}")
    figures = {}
    for line in done.stdout.splitlines():
        if found := FIGURE.match(line.strip()):
            figures[found.group(1)] = float(found.group(2))
    missing = [name for name in ("assertion_failures", *wanted) if name not in figures]
    if missing:
        raise model_fit.FitError(f"the model's {scenario} run printed no {', '.join(missing)}, see {log}")
    return figures


def main():
    env = spicerun.environment()
    cpu = {}
    params = model_fit.fit(env, cpu)
    params_file = env["folder"] / "model.params"
    model_fit.write_params(params, params_file, COMMAND, env["corner"])

    runner = compile_model(env["folder"])
    lock = run_model(runner, params_file, "reset_lock", "+rate_ghz=2.5", wanted=["lock_time_us", "lock_cases_failed"])
    rates = run_model(runner, params_file, "rates", wanted=["rates_locked"] + [
        f"{figure}_{rate}" for rate in RATE_NAMES for figure in ("lock_time_ns", "quarter_error_ps", "harmonic")])

    print(f"lock_time_us = {lock['lock_time_us']:g}")
    print(f"lock_cases_failed = {lock['lock_cases_failed']:g}")
    print(f"rates_locked = {rates['rates_locked']:g}")
    for rate in RATE_NAMES:
        for figure in ("lock_time_ns", "quarter_error_ps", "harmonic"):
            print(f"{figure}_{rate} = {rates[f'{figure}_{rate}']:g}")
    print(f"assertion_failures = {lock['assertion_failures'] + rates['assertion_failures']:g}")
    for key, value in params.items():
        print(f"{key} = {value:.4f}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"fit_cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, model_fit.FitError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
