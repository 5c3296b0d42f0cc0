import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_bench  # noqa: E402
import spicerun  # noqa: E402

LIMIT = 50e-9
HOLD = loop_bench.HOLD


def test_hold_covers_two_votes():
    # two DIVCLK periods of 2 ns at 4.0 GHz, and the read of the last code
    assert 4.0e-9 < HOLD < 4.5e-9


def test_loop_end_after_lock():
    lock_at, run_end = loop_bench.loop_end(f"noise\nLOOPEND 3.0e-08 {3.0e-08 + HOLD:.6e}\n", LIMIT)
    assert (lock_at, run_end) == (pytest.approx(30e-9), pytest.approx(30e-9 + HOLD))
    assert loop_bench.loop_end(f"LOOPEND {LIMIT:.6e} {LIMIT:.6e}", LIMIT)[1] == pytest.approx(LIMIT)


@pytest.mark.parametrize("text", [
    "",
    "LOOPEND 3.0e-08",
    "LOOPEND 3.0e-08 banana",
    "LOOPEND 3.0e-08 3.2e-08",
    f"LOOPEND {LIMIT:.6e} 2.0e-08",
    "LOOPEND 3e-08 5e-08\nLOOPEND 3e-08 5e-08",
])
def test_loop_end_rejects_a_short_or_garbled_run(text):
    with pytest.raises(spicerun.SpiceError):
        loop_bench.loop_end(text, LIMIT)


def level_at(source, moment_ns):
    """Level (0 or 1) of a PWL source line with times in ns."""
    words = re.search(r"pwl\((.*)\)", source)[1].split()
    points = [(float(time.rstrip("n")), level == "{vdd}") for time, level in zip(words[::2], words[1::2])]
    return int([level for time, level in points if time <= moment_ns][-1])


def test_register_writes_follow_the_preset_protocol():
    lines = {line.split()[0]: line for line in loop_bench.controller_sources(5, 37)}
    assert [level_at(lines["Vrst_n"], moment) for moment in (2.1, 2.3)] == [0, 1]
    we = [level_at(lines["Vreg_we"], moment) for moment in (5.8, 6.5, 7.8, 8.5, 9.8, 10.5, 11.8)]
    assert we == [0, 1, 0, 1, 0, 1, 0]

    def bus(prefix, width, moment):
        return sum(level_at(lines[f"{prefix}{bit}"], moment) << bit for bit in range(width))

    # CTRL 0x09, COARSE 5, FINE 37, each set 0.1 ns before REG_WE rises and held 0.1 ns after it falls
    moments = (5.75, 5.85, 7.75, 7.85, 9.75, 9.85, 11.75, 11.9)
    assert [bus("Vaddr", 4, moment) for moment in moments] == [0, 0, 0, 2, 2, 3, 3, 0]
    assert [bus("Vdata", 8, moment) for moment in moments] == [0, 9, 9, 5, 5, 37, 37, 0]


@pytest.mark.parametrize("phase", [0.3, 0.66, 0.93, 1.22, 1.4])
def test_each_write_takes_one_divclk_rise(phase):
    # RST_N rises at 2.2 ns and the reset synchroniser lets go after the second DIVCLK rise that sees it
    rises = phase + 2 * np.arange(12)
    rises = rises[rises > 2.22]
    for (start, end, _), wanted in zip(loop_bench.WRITES, rises[2:5]):
        assert list(rises[(rises > start) & (rises < end)]) == [wanted]
    # GATE rises on the edge after FINE and the first vote of TRACK is taken two edges later, so the step
    # lies before the integration window of that vote's frame (from the fifth reference period)
    ready = rises[7]
    assert ready - 0.5 < loop_bench.STEP_AT * 1e9 < ready + 1.0


def test_model_step_writes_at_the_same_times():
    text = (Path(loop_bench.ROOT) / "model/model_run.sv").read_text()
    body = text[text.index("task automatic step();"):]
    body = body[:body.index("endtask")]
    assert float(re.search(r"STEP_NS = ([\d.]+);", body)[1]) == pytest.approx(loop_bench.STEP_AT * 1e9)
    writes = [(int(address), float(rise), float(fall)) for address, rise, fall
              in re.findall(r"timed_write\(4'd(\d+), [^,]+, ([\d.]+), ([\d.]+)\)", body)]
    assert writes == [(address, rise, fall) for rise, fall, address in loop_bench.WRITES]


def test_neighbours_re_enter_at_a_coarse_step():
    assert loop_bench.neighbour(5 * 64 + 20, True) == 5 * 64 + 21
    assert loop_bench.neighbour(5 * 64 + 63, True) == 6 * 64 + 18
    assert loop_bench.neighbour(6 * 64, False) == 5 * 64 + 45
    with pytest.raises(ValueError):
        loop_bench.neighbour(1023, True)


def test_moved_walks_through_the_re_entry():
    assert loop_bench.moved(5 * 64 + 62, 3) == 6 * 64 + 19
    assert loop_bench.moved(6 * 64 + 1, -2) == 5 * 64 + 45
    assert loop_bench.moved(300, 0) == 300


def held(call, slave_ps=63.0, cycles=8, mismatch=0):
    return {"call": call, "divclk_cycles": cycles, "slave_ps": slave_ps, "master_ps": 125.5,
            "sa_code_mismatch_cycles": mismatch}


def test_bracket_walks_to_the_lock_point():
    measured = []

    def measure(code):
        measured.append(code)
        return held(1 if code < 300.5 else -1, slave_ps=60 + (code - 300) * 0.25)

    pair, moves, runs = loop_bench.bracket((296, 297), measure)
    assert (pair, moves) == ((300, 301), 4)
    assert measured == [296, 297, 298, 299, 300, 301]
    figures = loop_bench.lock_point(1, pair, moves, runs)
    assert figures["locked"] == 1
    assert figures["quarter_error_ps"] == pytest.approx(60.125 - 62.5)
    assert loop_bench.bracket((305, 306), measure)[0] == (300, 301)


def test_bracket_fails_on_a_swapped_sign_or_far_pair():
    def swapped(code):
        return held(-1 if code < 300.5 else 1)

    for start in ((300, 301), (296, 297)):
        figures = loop_bench.lock_point(1, *loop_bench.bracket(start, swapped))
        assert figures["locked"] == 0

    def far(code):
        return held(1 if code < 320.5 else -1)

    pair, moves, runs = loop_bench.bracket((296, 297), far)
    assert (pair, moves) == ((302, 303), 6)
    assert loop_bench.lock_point(1, pair, moves, runs)["locked"] == 0


def test_lock_point_needs_the_model_lock_and_the_divclk_count():
    runs = {300: held(1), 301: held(-1, mismatch=1)}
    assert loop_bench.lock_point(1, (300, 301), 0, runs)["locked"] == 1
    assert loop_bench.lock_point(0, (300, 301), 0, runs)["locked"] == 0
    assert loop_bench.lock_point(1, (300, 301), 0, runs)["sa_code_mismatch_cycles"] == 1
    runs[301] = held(-1, cycles=6)
    assert loop_bench.lock_point(1, (300, 301), 0, runs)["locked"] == 0
    assert loop_bench.lock_point(1, (300, 301), 0, runs)["transistor_divclk_cycles"] == 6
    runs = {300: held(1, cycles=6), 301: held(-1)}
    assert loop_bench.lock_point(1, (300, 301), 0, runs)["transistor_divclk_cycles"] == 6


def table(offset_ps=25.0, step_ps=9.0, span_ps=13.0):
    params = {f"line_delay_ps_{coarse}": offset_ps + step_ps * coarse for coarse in range(16)}
    return params | {f"line_span_ps_{coarse}": span_ps for coarse in range(16)}


def test_table_code_and_pair_agreement():
    params = table()
    coarse, fine, lsb = loop_bench.table_code(params)
    # the master at T/2 + 4 ps is 129 ps, so each half-line 64.5 ps
    assert loop_bench.table_delay(params, coarse * 64 + fine) == pytest.approx(64.5e-12, abs=lsb)
    assert lsb == pytest.approx(13e-12 / 63)
    # 64.5 ps is coarse 4 at fine 17 or coarse 3 at fine 61, too near the top for the trim
    assert loop_bench.table_code(table())[:2] == (4, 17)
    # with a shorter coarse step coarse 4 at fine 46 leaves the walk room, where coarse 5 at fine 10 does not
    assert loop_bench.table_code(table(step_ps=7.5))[:2] == (4, 46)
    with pytest.raises(ValueError):
        loop_bench.table_code(table(offset_ps=70.0))
    assert loop_bench.agree(params, (300, 301), (301, 302), lsb)
    assert not loop_bench.agree(params, (300, 301), (302, 303), lsb)
    assert not loop_bench.agree(params, (302, 303), (300, 301), lsb)


def test_only_opposite_calls_bracket():
    def locked(low, high):
        return loop_bench.lock_point(1, (300, 301), 0, {300: held(low), 301: held(high)})["locked"]

    assert locked(1, -1) == 1
    for calls in ((-1, 1), (1, 2), (2, -1), (2, 2)):
        assert locked(*calls) == 0


def test_no_call_stops_the_walk():
    pair, moves, runs = loop_bench.bracket((300, 301), lambda code: held(2 if code == 301 else 1))
    assert (pair, moves, sorted(runs)) == ((300, 301), 0, [300, 301])


def test_bridge_delay_is_the_decks():
    deck = (Path(loop_bench.ROOT) / "benches/loop.sp").read_text()
    adc = float(re.search(r"adc_bridge\(.*rise_delay=([\d.]+)p", deck)[1])
    cosim = float(re.search(r"d_cosim\(.*delay=([\d.]+)p", deck)[1])
    dac = float(re.search(r"dac_bridge\(.*t_rise=([\d.]+)p", deck)[1])
    assert loop_bench.BRIDGE_DELAY_PS == pytest.approx(adc + cosim + dac / 2)


def test_held_run_keeps_the_decks_method_and_fails_on_a_timestep_failure(monkeypatch, tmp_path):
    controls = []

    def fake_run(env, name, stop, step_at, lines, signals, control):
        controls.append(control)
        if failing:
            raise spicerun.SpiceError(f"{name}: ngspice reported 'Timestep too small', see log")

    monkeypatch.setattr(loop_bench, "run", fake_run)
    monkeypatch.setattr(loop_bench, "load", lambda *args: None)
    monkeypatch.setattr(loop_bench, "held", lambda *args: "figures")
    env = dict(folder=tmp_path, vdd=0.7, lsb=0.3)
    failing = False
    assert loop_bench.held_run(env, 395, "held_395") == "figures"
    # one tran line and no option, so every run of a bracket integrates alike
    assert len(controls) == 1 and len(controls[0]) == 1 and controls[0][0].startswith("tran ")
    # at the fine step, not the whole loop's
    assert controls[0][0].split()[4] == f"{loop_bench.FINE_STEP:.6g}" != f"{loop_bench.MAX_STEP:.6g}"
    failing = True
    with pytest.raises(spicerun.SpiceError, match="Timestep too small"):
        loop_bench.held_run(env, 395, "held_395")
    assert len(controls) == 2
