"""Model scenarios over presets and rate changes: the rows the model bench reads."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402

ROW = "scenario {} {} quarter_error_ps {} worst_locked_error_ps 0.300 master_ps 125.00 votes 40 assertions 0"


def rows(*runs):
    return "\n".join(ROW.format(name, status, error) for name, status, error in runs) + "\n"


def test_misses_known_answer():
    text = rows(("preset_2p5_c0_f0", "locked", "0.100"), ("preset_5p0_c15_f63", "harmonic", "1.000"),
                ("preset_4p0_c3_f0", "locked", "-0.200"), ("rate_4p0_to_4p2", "unsettled", "99.000"))
    text = "invariant failed in model_run.dut.line_a: code 5:6 applied 95.00 ps before the last edge leaves\n" + text
    assert bench.scenario_misses(text, 4) == ["preset_5p0_c15_f63 (harmonic)", "rate_4p0_to_4p2 (unsettled)"]


def test_misses_none():
    text = rows(("rate_4p0_to_3p8", "locked", "0.040"), ("rate_4p0_to_4p2", "locked", "-0.090"))
    assert bench.scenario_misses(text, 2) == []


@pytest.mark.parametrize("runs", [0, 2, 4])
def test_misses_row_count_must_match(runs):
    text = rows(("preset_2p5_c0_f0", "locked", "0.100"), ("preset_2p5_c0_f63", "locked", "0.100"),
                ("preset_2p5_c1_f0", "locked", "0.100"))
    with pytest.raises(bench.FitError, match="rows for"):
        bench.scenario_misses(text, runs)


def test_misses_garbled_row_fails():
    text = rows(("preset_2p5_c0_f0", "locked", "0.100")) + "scenario preset_2p5_c0_f63\n"
    with pytest.raises(bench.FitError):
        bench.scenario_misses(text, 2)


def test_rate_changes_run(tmp_path):
    runner = bench.compile_model(tmp_path)
    found = bench.run_model(runner, ROOT / "tests/cases/model_tt.params", "rate_changes",
                            wanted=["scenario_runs", "rate_step_error_ps"])
    text = (tmp_path / "model_rate_changes.log").read_text()
    assert found["scenario_runs"] == 4
    worst = {name: float(value) for name, value in
             re.findall(r"(?m)^scenario (\w+) \w+ .*worst_locked_error_ps (-?[\d.]+) ", text)}
    assert list(worst) == ["rate_4p0_to_4p2", "rate_4p0_to_3p8", "rate_2p5_to_5p0", "rate_5p0_to_2p5"]
    # the 5% steps alone: a step across the range leaves LOCK high for a vote or more far from lock
    assert found["rate_step_error_ps"] == pytest.approx(max(worst["rate_4p0_to_4p2"], worst["rate_4p0_to_3p8"]),
                                                        abs=1e-3)
    assert found["rate_step_error_ps"] > 2.5
    assert bench.scenario_misses(text, 4) == []
