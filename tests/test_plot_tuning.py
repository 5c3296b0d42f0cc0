import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_tuning  # noqa: E402


def write_log(path, codes, skip=None):
    lines = []
    for code in codes:
        lines.append(f"in_rise_c{code}         =  7.700000e-10")
        if code != skip:
            lines.append(f"out_rise_c{code}        =  {7.7e-10 + (30 + 8 * code) * 1e-12:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_coarse_delays_known_answer(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, range(16))
    delays = plot_tuning.coarse_delays(log)
    assert delays[0] == pytest.approx(30, abs=1e-3)
    assert delays[15] == pytest.approx(150, abs=1e-3)
    assert delays == sorted(delays)


def test_coarse_delays_missing_code_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, range(16), skip=7)
    with pytest.raises(SystemExit):
        plot_tuning.coarse_delays(log)
    write_log(log, range(15))
    with pytest.raises(SystemExit):
        plot_tuning.coarse_delays(log)
