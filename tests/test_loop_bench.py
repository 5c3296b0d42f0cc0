import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_bench  # noqa: E402
import spicerun  # noqa: E402

LIMIT = 50e-9
HELD = loop_bench.HELD


def test_held_time_covers_four_votes():
    # 4.6 DIVCLK periods of 2 ns at 4.0 GHz
    assert HELD == pytest.approx(9.2e-9)


def test_loop_end_after_lock():
    text = f"noise\nLOOPEND 3.0e-08 {3.0e-08 + HELD:.6e}\n"
    lock_at, run_end = loop_bench.loop_end(text, LIMIT)
    assert lock_at == pytest.approx(30e-9)
    assert run_end == pytest.approx(30e-9 + HELD)


def test_loop_end_without_lock_runs_to_the_limit():
    assert loop_bench.loop_end(f"LOOPEND {LIMIT:.6e} {LIMIT:.6e}", LIMIT)[1] == pytest.approx(LIMIT)


@pytest.mark.parametrize("text", [
    "",
    "LOOPEND 3.0e-08",
    "LOOPEND 3.0e-08 banana",
    "LOOPEND 3.0e-08 3.5e-08",
    f"LOOPEND {LIMIT:.6e} 2.0e-08",
    "LOOPEND 3e-08 5e-08\nLOOPEND 3e-08 5e-08",
])
def test_loop_end_rejects_a_short_or_garbled_run(text):
    with pytest.raises(spicerun.SpiceError):
        loop_bench.loop_end(text, LIMIT)
