"""The measurements of benches/ripple.sp, run by ngspice on clock edges with known delays."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "ripple.sp"


def measure(tmp_path, path_shift="-1.25p", path_bend="0.05p", drift="0.01p", far_in_trough=True,
            receiver_shift="-0.2p", slew_shift="-0.1p", far_with_receiver=True):
    """Run the bench's own measurements on ideal edges.

    With s the run's ripple_sign (0 clean, 1 crest, -1 trough) and r its receiver_sign,
    CLKI follows the clock source by 14 ps + r*receiver_shift, the far end follows CLKI by
    100 ps + s*path_shift + s*s*path_bend + r*slew_shift, and SQ follows CLKI by
    60 ps - s*0.7 ps. In the clean run the far end's period is longer by drift, so cycle k
    adds k*drift."""
    text = DECK.read_text()
    params = re.findall(r"(?m)^\.(?:cs)?param .*$", text)
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", text)[0]
    swing = "0.7" if far_in_trough else "{0.7*(1 + (ripple_sign - ripple_sign*ripple_sign)/2)}"
    if not far_with_receiver:
        swing = "{0.7*(1 - 0.6*receiver_sign*receiver_sign)}"
    clki = f"24p + receiver_sign*{receiver_shift}"
    sources = [
        "Vdd vdd 0 0.7",
        "V_clock clk_source 0 PULSE(0 0.7 0 20p 20p 105p 250p)",
        f"V_clki clki 0 PULSE(0 0.7 {{{clki}}} 10p 10p 115p 250p)",
        f"V_sq sq 0 PULSE(0 0.7 {{{clki} + 60p - ripple_sign*0.7p}} 10p 10p 115p 250p)",
        ".subckt far_end",
        f"V_far far 0 PULSE(0 {swing} {{{clki} + 100p + ripple_sign*{path_shift}"
        f" + ripple_sign*ripple_sign*{path_bend} + receiver_sign*{slew_shift}}}"
        f" 10p 10p 115p {{250p + (1 - ripple_sign*ripple_sign)*{drift}}})",
        "R_far far 0 1k",
        ".ends far_end",
        "X_load far_end",
    ]
    deck = tmp_path / "measure.sp"
    deck.write_text("\n".join(["* ripple measurements on known edges", *params, *sources, control, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return figures, done.stdout + done.stderr


def test_known_answers(tmp_path):
    figures, log = measure(tmp_path)
    # crest 98.8 ps, trough 101.3 ps, clean 100.04 to 100.08 ps over cycles 4 to 8
    assert figures["jitter_pp_ps"] == pytest.approx(2.5 - 0.04, abs=1e-3), log
    assert figures["clean_pp_ps"] == pytest.approx(0.04, abs=1e-3)
    assert figures["path_delay_ps"] == pytest.approx(100.04, abs=1e-3)
    assert figures["slave_ripple_pp_ps"] == pytest.approx(1.4, abs=1e-3)
    assert figures["slave_delay_ps"] == pytest.approx(60, abs=1e-3)
    assert figures["clean_cycles"] == 5
    assert figures["ripple_cycles"] == 10
    assert figures["receiver_cycles"] == 10


def test_receiver_runs_count_from_the_clock(tmp_path):
    figures, log = measure(tmp_path)
    # from the clock source: crest 112.5 ps, trough 115.6 ps, clean 114.04 to 114.08 ps
    assert figures["jitter_receiver_pp_ps"] == pytest.approx(3.1 - 0.04, abs=1e-3), log
    # the receiver runs' own path from CLKI stays out of the specification's figure
    assert figures["jitter_pp_ps"] == pytest.approx(2.46, abs=1e-3)


def test_spread_is_taken_with_either_extreme_slower(tmp_path):
    figures, _ = measure(tmp_path, path_shift="1.25p", drift="0")
    assert figures["jitter_pp_ps"] == pytest.approx(2.5, abs=1e-3)
    figures, _ = measure(tmp_path, path_shift="0.4p", path_bend="-0.1p", drift="0")
    assert figures["jitter_pp_ps"] == pytest.approx(0.8, abs=1e-3)
    # crest at 114 + 0.5 + 1.25 + 0.05 - 0.1 = 115.7 ps, trough at 114 - 0.5 - 1.25 + 0.05 + 0.1 = 112.4 ps
    figures, _ = measure(tmp_path, path_shift="1.25p", drift="0", receiver_shift="0.5p")
    assert figures["jitter_receiver_pp_ps"] == pytest.approx(3.3, abs=1e-3)


def test_missing_edge_voids_the_jitter(tmp_path):
    figures, log = measure(tmp_path, far_in_trough=False)
    assert figures.get("jitter_pp_ps") == "failed", log
    assert figures.get("jitter_receiver_pp_ps") == "failed", log


def test_missing_receiver_edge_voids_its_figure_alone(tmp_path):
    figures, log = measure(tmp_path, far_with_receiver=False)
    assert figures["jitter_pp_ps"] == pytest.approx(2.46, abs=1e-3), log
    assert figures.get("jitter_receiver_pp_ps") == "failed", log
