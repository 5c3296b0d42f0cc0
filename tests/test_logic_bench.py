"""Logic bench around the real-number model, the model's block answers and its runner."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "model").glob("*.sv"))
PARAMS = {corner: f"tests/cases/model_{corner}.params" for corner in ("tt", "ss", "ff")}

LOGIC_CASES = ["cold_start", "search_guards", "no_lock", "step_in_lock", "freeze", "clock_stop", "registers"]
LOGIC_FIGURES = ["failures", "checks", "failure_flagged", "reset_unknown_outputs"]
MODEL_CASES = ["half_line", "fixed_delay", "detector", "samplers", "divider", "code_retimer"]

# Cases that fail on the present design, each with its reason; they stay listed until fixed
LOGIC_MISSES = {}

CASE = re.compile(r"^(\w+): (\d+) passed, (\d+) failed$")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class BenchError(RuntimeError):
    """Bench output that can't be read as a complete run."""


def case_counts(text, cases):
    """(passed, failed) of every named case; each must be there and have run a check."""
    counts = {}
    for line in text.splitlines():
        if found := CASE.match(line.strip()):
            if found.group(1) in counts:
                raise BenchError(f"case {found.group(1)} printed twice")
            counts[found.group(1)] = (int(found.group(2)), int(found.group(3)))
    for name in cases:
        if name not in counts:
            raise BenchError(f"no summary for case {name}")
        if sum(counts[name]) == 0:
            raise BenchError(f"case {name} ran no check")
    return counts


def figures(text, names):
    """The "name = number" lines; every named figure must be printed exactly once."""
    values = {}
    for line in text.splitlines():
        if found := FIGURE.match(line.strip()):
            if found.group(1) in values:
                raise BenchError(f"figure {found.group(1)} printed twice")
            values[found.group(1)] = float(found.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return values


def run(command, timeout=600):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    return done.returncode, done.stdout + done.stderr


def compile_and_run(top, sources, output, plusargs=()):
    status, text = run(["iverilog", "-g2012", "-o", str(output), "-s", top, *sources])
    if status:
        raise BenchError(f"{top} did not compile:\n{text}")
    return run(["vvp", "-n", str(output), *plusargs])


# Parsers


def test_case_counts_known_answer():
    text = "FAIL 3.0 ns: x\nfreeze: 11 passed, 0 failed\nno_lock: 6 passed, 1 failed\nfailures = 1\n"
    assert case_counts(text, ["freeze", "no_lock"]) == {"freeze": (11, 0), "no_lock": (6, 1)}


@pytest.mark.parametrize("text", [
    "freeze: 11 passed, 0 failed\n",
    "freeze: 11 passed, 0 failed\nno_lock: 0 passed, 0 failed\n",
    "freeze: 11 passed, 0 failed\nno_lock: six passed, 0 failed\n",
    "freeze: 11 passed, 0 failed\nno_lock: 6 passed, 0 failed\nno_lock: 6 passed, 0 failed\n",
])
def test_case_counts_fail_on_bad_output(text):
    with pytest.raises(BenchError):
        case_counts(text, ["freeze", "no_lock"])


def test_figures_known_answer():
    text = "failures = 2\nchecks = 151\nquarter_error_ps = -0.25\nregisters: 3 passed, 0 failed\n"
    assert figures(text, ["failures", "checks"]) == {"failures": 2, "checks": 151, "quarter_error_ps": -0.25}


@pytest.mark.parametrize("text", ["failures = 2\n", "failures = 2\nchecks = many\n", "failures = 2\nchecks = 1\nchecks = 2\n"])
def test_figures_fail_on_bad_output(text):
    with pytest.raises(BenchError):
        figures(text, ["failures", "checks"])


# Logic bench, as the sign-off runs it


@pytest.fixture(scope="module")
def logic_bench():
    status, text = run(["make", "-s", "logic-bench"])
    if status:
        raise BenchError(f"make logic-bench exited {status}:\n{text}")
    return text, case_counts(text, LOGIC_CASES), figures(text, LOGIC_FIGURES)


@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(reason=LOGIC_MISSES[case], strict=True)) if case in LOGIC_MISSES
    else case for case in LOGIC_CASES
])
def test_logic_case(logic_bench, case):
    text, counts, _ = logic_bench
    assert counts[case][1] == 0, "\n".join(line for line in text.splitlines() if line.startswith("FAIL"))


def test_logic_figures(logic_bench):
    _, counts, values = logic_bench
    assert values["checks"] == sum(passed + failed for passed, failed in counts.values())
    assert values["failures"] == sum(failed for _, failed in counts.values())
    assert values["failure_flagged"] == 1
    assert values["reset_unknown_outputs"] == 0


# Model blocks and runner


def test_model_blocks(tmp_path):
    status, text = compile_and_run("tb_model", MODEL + ["tests/rtl/tb_model.sv"], tmp_path / "tb_model.vvp")
    assert status == 0, text
    counts = case_counts(text, MODEL_CASES)
    assert all(failed == 0 for _, failed in counts.values()), text


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    output = tmp_path_factory.mktemp("model") / "model_run.vvp"
    status, text = run(["iverilog", "-g2012", "-o", str(output), "-s", "model_run", "rtl/strobe_ctrl.sv", *MODEL])
    if status:
        raise BenchError(f"model_run did not compile:\n{text}")
    return lambda *plusargs: run(["vvp", "-n", str(output), *plusargs])


def test_model_step_known_answer(model_run):
    # tt table: 4:11 puts the master 0.05 ps short of T/2 + 4 ps, and 4 ps is 9.9 master steps of 0.406 ps
    status, text = model_run(f"+params={PARAMS['tt']}", "+scenario=step", "+coarse=4", "+fine=11")
    assert status == 0, text
    values = figures(text, ["settle_ns", "pair_low", "pair_high", "step_updates", "votes_to_lock", "locked",
                            "quarter_error_ps", "assertion_failures"])
    assert values["locked"] == 1 and values["assertion_failures"] == 0
    assert 9 <= values["step_updates"] <= 10
    assert 256 <= values["pair_low"] < values["pair_high"] <= 258
    assert abs(values["quarter_error_ps"]) < 0.5
    assert 0 < values["settle_ns"] < 30


def test_model_rates(model_run):
    status, text = model_run(f"+params={PARAMS['tt']}", "+scenario=rates")
    assert status == 0, text
    rates = ["2p5", "3p0", "3p5", "4p0", "4p5", "5p0"]
    values = figures(text, ["rates_locked", "assertion_failures"] + [f"harmonic_{rate}" for rate in rates])
    assert values["rates_locked"] == 6 and values["assertion_failures"] == 0
    assert all(values[f"harmonic_{rate}"] == 0 for rate in rates)


def test_model_needs_a_scenario(model_run):
    status, _ = model_run(f"+params={PARAMS['tt']}", "+scenario=nosuch")
    assert status != 0


@pytest.mark.parametrize("damage", ["missing", "garbled", "unit", "unknown", "twice", "absent"])
def test_model_rejects_a_bad_parameter_file(model_run, tmp_path, damage):
    lines = (ROOT / PARAMS["tt"]).read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("dead_zone_ps"))
    if damage == "missing":
        del lines[index]
    elif damage == "garbled":
        lines[index] = "dead_zone_ps zero"
    elif damage == "unit":
        lines[index] = "dead_zone_ps 0.25ps"
    elif damage == "unknown":
        lines[index] = "dead_zone 0.25"
    elif damage == "twice":
        lines.append(lines[index])
    path = tmp_path / "damaged.params"
    if damage != "absent":
        path.write_text("\n".join(lines) + "\n")
    status, text = model_run(f"+params={path}", "+scenario=rates")
    assert status != 0 and "FATAL" in text
