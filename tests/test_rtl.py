"""Controller bench and reset test in Icarus, and the d_cosim smoke deck in ngspice."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
CONTROLLER = ["rtl/strobe_ctrl.sv"]
COSIM = "build/rtl/strobe_ctrl_cosim.vvp"

CTRL_CASES = ["reset", "registers", "start", "search", "reload", "vote_rule", "track_run", "end_fail", "restart", "lock_loss",
              "freeze", "override", "reentry", "lockcfg", "enable", "reload_rules", "unknown_outputs"]

# fewest checks the reset test must make (it makes 764)
RESET_CHECKS = 700

SUMMARY = re.compile(r"^(\w+): (\d+) passed, (\d+) failed$")
RESET_LINE = re.compile(r"^(reset_unknown_outputs|reset_checks) = (\d+)$")


class BenchError(RuntimeError):
    """A bench or deck whose output does not show a clean pass."""


def case_counts(text, cases):
    """Per-case (passed, failed) from a bench's summary lines; every case and the total must be there."""
    counts = {}
    for line in text.splitlines():
        if found := SUMMARY.match(line.strip()):
            counts[found.group(1)] = (int(found.group(2)), int(found.group(3)))
    missing = [name for name in cases + ["total"] if name not in counts]
    if missing:
        raise BenchError(f"no summary for {', '.join(missing)}")
    for name in cases:
        if counts[name][0] + counts[name][1] == 0:
            raise BenchError(f"case {name} ran no check")
    if sum(counts[name][0] for name in cases) != counts["total"][0]:
        raise BenchError("case counts do not add up to the total")
    return counts


def reset_counts(text):
    """(unknown output bits, checks) from the reset test; each line must be there exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("reset_unknown_outputs", "reset_checks"):
            matched = RESET_LINE.match(line.strip())
            if not matched:
                raise BenchError(f"unreadable reset line: {line.strip()}")
            if matched.group(1) in found:
                raise BenchError(f"{matched.group(1)} printed twice")
            found[matched.group(1)] = int(matched.group(2))
    missing = [name for name in ("reset_unknown_outputs", "reset_checks") if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)}")
    return found["reset_unknown_outputs"], found["reset_checks"]


def smoke_rows(text):
    """Rows (time, code, state, update, gate, lock) that the smoke deck echoed, all as integers but time."""
    if "smoke_done" not in text:
        raise BenchError("smoke deck did not finish")
    if re.search(r"(?im)^\s*(error|fatal)\b", text):
        raise BenchError("ngspice reported an error")
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "smoke":
            continue
        if len(words) != 7:
            raise BenchError(f"unreadable smoke line: {line.strip()}")
        try:
            rows.append((float(words[1]), *(int(round(float(word))) for word in words[2:])))
        except ValueError:
            raise BenchError(f"unreadable smoke line: {line.strip()}") from None
    if not rows:
        raise BenchError("smoke deck printed no rows")
    return rows


def run(command, **options):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300, **options)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {done.returncode}:\n{text}")
    return text


def build(top, sources, output):
    BUILD.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-o", str(output), "-s", top, *sources])


def simulate(name):
    vvp = BUILD / f"{name}.vvp"
    build(name, CONTROLLER + [f"tests/rtl/{name}.sv"], vvp)
    return run(["vvp", "-n", str(vvp)])


def bench(name, cases):
    text = simulate(name)
    counts = case_counts(text, cases)
    failures = [f"{case}: {counts[case][1]} failed" for case in cases if counts[case][1]]
    assert not failures and "FAIL" not in text, text


# Parsers


def test_case_counts_reads_every_case():
    text = "FAIL at 3 ps\nreset: 4 passed, 0 failed\nloss: 2 passed, 1 failed\ntotal: 6 passed, 1 failed\n"
    counts = case_counts(text, ["reset", "loss"])
    assert counts["reset"] == (4, 0)
    assert counts["loss"] == (2, 1)


def test_case_counts_fails_on_a_missing_case():
    with pytest.raises(BenchError):
        case_counts("reset: 4 passed, 0 failed\ntotal: 4 passed, 0 failed\n", ["reset", "loss"])


def test_case_counts_fails_on_a_case_with_no_check():
    with pytest.raises(BenchError):
        case_counts("reset: 0 passed, 0 failed\ntotal: 0 passed, 0 failed\n", ["reset"])


def test_case_counts_fails_on_garbled_output():
    with pytest.raises(BenchError):
        case_counts("reset: four passed\n", ["reset"])


def test_reset_counts_known_answer():
    text = "unknown output bits at 836 ps (reset): 6\nreset_unknown_outputs = 2328\nreset_checks = 764\n"
    assert reset_counts(text) == (2328, 764)


@pytest.mark.parametrize("text", [
    "reset_checks = 764\n",
    "reset_unknown_outputs = 0\n",
    "reset_unknown_outputs = x\nreset_checks = 764\n",
    "reset_unknown_outputs = 0\nreset_unknown_outputs = 3\nreset_checks = 764\n",
    "",
])
def test_reset_counts_fail_on_bad_output(text):
    with pytest.raises(BenchError):
        reset_counts(text)


def test_smoke_rows_known_answer():
    text = "smoke 1E-09 252 3 1 0 0\nsmoke 2E-09 274 4 0 1 1\nsmoke_done\n"
    assert smoke_rows(text) == [(1e-9, 252, 3, 1, 0, 0), (2e-9, 274, 4, 0, 1, 1)]


@pytest.mark.parametrize("text", [
    "smoke 1E-09 252 3 1 0 0\n",
    "smoke 1E-09 252 3 1 0\nsmoke_done\n",
    "smoke 1E-09 2x2 3 1 0 0\nsmoke_done\n",
    "Error: no such vector\nsmoke 1E-09 252 3 1 0 0\nsmoke_done\n",
    "smoke_done\n",
])
def test_smoke_rows_fail_on_bad_output(text):
    with pytest.raises(BenchError):
        smoke_rows(text)


# Benches


def test_controller_bench():
    bench("tb_ctrl", CTRL_CASES)


def test_reset_bench():
    unknown, checks = reset_counts(simulate("tb_reset"))
    assert unknown == 0
    assert checks >= RESET_CHECKS


# Samples at even nanoseconds from 2 ns, one a DIVCLK cycle: (code, state, update, gate, lock).
# Writes land at 9, 11 and 13 ns, the FINE write loads 3:60 (252) and enters TRACK, the
# lines fill at 15 ns and the vote at 17 ns is dropped. Votes from 19 ns: four up (the fourth
# re-enters at 4:28), then down, up, and LATE, which holds the code under its toggle. The
# state goes to START at the next edge and GATE falls one edge later. START loads code 0 and
# waits 8 cycles before the first coarse trial, so the HARM vote at 37 ns lands in START.
SMOKE_EXPECTED = (
    [(0, 0, 0, 0, 0)] * 6
    + [(252, 3, 0, 0, 0), (252, 3, 0, 1, 0), (252, 3, 0, 1, 0), (253, 3, 1, 1, 0), (254, 3, 0, 1, 0),
       (255, 3, 1, 1, 0), (284, 3, 0, 1, 0), (283, 3, 1, 1, 0), (284, 3, 0, 1, 0), (284, 3, 1, 1, 0),
       (284, 0, 1, 1, 0), (284, 0, 1, 0, 0)]
    + [(0, 0, 1, 0, 0)] * 8
    + [(512, 1, 1, 0, 0)]
)


def test_cosim_smoke(tmp_path):
    build("strobe_ctrl_cosim", CONTROLLER + ["rtl/strobe_ctrl_cosim.sv"], ROOT / COSIM)
    # a private HOME keeps any user .spiceinit out of the run
    text = run(["ngspice", "-b", "tests/cases/cosim_smoke.sp"], env=os.environ | {"HOME": str(tmp_path)})
    rows = {round(row[0] * 1e9, 3): row[1:] for row in smoke_rows(text)}

    for index, expected in enumerate(SMOKE_EXPECTED):
        time = 2.0 + 2 * index
        assert rows.get(time) == expected, f"at {time} ns"
