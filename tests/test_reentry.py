"""Coarse crossings of the model's line tables at the controller's REENTRY reset value."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "strobe_ctrl.sv"
PARAMS = {corner: ROOT / "tests" / "cases" / f"model_{corner}.params" for corner in ("tt", "ss", "ff")}

RESET = re.compile(r"^\s*reentry\s*<=\s*6'd(\d+)\s*;", re.MULTILINE)


def reentry_reset(text):
    """REENTRY's reset value; the RTL must assign a constant to it exactly once."""
    found = RESET.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one constant assignment to reentry, found {len(found)}")
    return int(found[0])


def line_table(text):
    """(delay at fine 0, fine span) of every coarse code, in ps."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and not words[0].startswith("#"):
            values[words[0]] = float(words[1])
    delays = [values[f"line_delay_ps_{coarse}"] for coarse in range(16)]
    spans = [values[f"line_span_ps_{coarse}"] for coarse in range(16)]
    return delays, spans


def crossings(delays, spans, entry):
    """Delay change of every coarse crossing, in fine LSBs of the code left, positive in the direction
    that the vote asked for: up from (c, 63) to (c + 1, entry), down from (c, 0) to (c - 1, 63 - entry)."""
    moves = []
    for coarse in range(15):
        before = delays[coarse] + spans[coarse]
        after = delays[coarse + 1] + entry * spans[coarse + 1] / 63
        moves.append((f"up {coarse}:63 to {coarse + 1}:{entry}", (after - before) * 63 / spans[coarse]))
    for coarse in range(1, 16):
        before = delays[coarse]
        after = delays[coarse - 1] + (63 - entry) * spans[coarse - 1] / 63
        moves.append((f"down {coarse}:0 to {coarse - 1}:{63 - entry}", (before - after) * 63 / spans[coarse]))
    return moves


def backward(delays, spans, entry):
    return [f"{name} ({move:.2f} LSB)" for name, move in crossings(delays, spans, entry) if move < 0]


# Known answers


def test_reentry_reset_reads_the_rtl():
    assert reentry_reset("      reentry        <= 6'd28;\n      if (write_reentry) reentry <= reg_wdata[5:0];\n") == 28


@pytest.mark.parametrize("text", ["", "reentry <= 6'd28;\nreentry <= 6'd18;\n"])
def test_reentry_reset_fails_on_no_or_two_values(text):
    with pytest.raises(ValueError):
        reentry_reset(text)


def test_crossings_known_answer():
    # 1 ps fine LSBs and coarse steps of 36 and 44 LSBs: entry 27 is 0 and 8 LSBs forward, 26 goes back
    delays = [0.0, 36.0, 80.0] + [80.0 + 44.0 * step for step in range(1, 14)]
    spans = [63.0] * 16
    moves = dict(crossings(delays, spans, 27))
    assert moves["up 0:63 to 1:27"] == pytest.approx(0.0)
    assert moves["up 1:63 to 2:27"] == pytest.approx(8.0)
    assert moves["down 1:0 to 0:36"] == pytest.approx(0.0)
    assert backward(delays, spans, 27) == []
    assert backward(delays, spans, 26) == ["up 0:63 to 1:26 (-1.00 LSB)", "down 1:0 to 0:37 (-1.00 LSB)"]


def test_old_default_goes_back_on_every_corner():
    # the former 18 moved the delay against the vote at every corner
    for corner, path in PARAMS.items():
        assert backward(*line_table(path.read_text()), 18), corner


@pytest.mark.xfail(reason="since the fine loads were trimmed (a78ba18) 27 clears the ss crossings by 0.02 LSB; "
                          "28 keeps 1.02 LSB", strict=False)
def test_review_value_goes_back_at_ss():
    assert backward(*line_table(PARAMS["ss"].read_text()), 27)


# The design


@pytest.mark.parametrize("corner", PARAMS)
def test_every_crossing_is_monotonic(corner):
    entry = reentry_reset(RTL.read_text())
    assert backward(*line_table(PARAMS[corner].read_text()), entry) == []
