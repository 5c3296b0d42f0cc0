import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mismatch_bench as bench  # noqa: E402
import spicerun  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ENV = {"vdd": 0.7, "folder": Path("unused")}


def row(a=100.0, b=100.0, s=100.0, skew=0.0, offset=0.0, buffer=30.0):
    return dict(line_a_ps=a, line_b_ps=b, line_s_ps=s, receiver_skew_ps=skew, offset_ps=offset, buffer_ps=buffer)


# Crossing finder

def test_flip_is_midway_between_last_early_and_first_late():
    lateness = np.arange(-10.0, 10.1, 2.0)
    early = (lateness < 3).astype(int)
    assert bench.flip(lateness, early) == pytest.approx(3.0)
    assert bench.flip(lateness[::-1], early[::-1]) == pytest.approx(3.0)
    assert bench.flip(np.array([0.5, -0.25, 0.0]), np.array([0, 1, 1])) == pytest.approx(0.25)


def test_flip_refuses_toggles_swapped_sign_and_no_change():
    lateness = np.arange(-10.0, 10.1, 2.0)
    for early in ((lateness > 3).astype(int), np.ones(lateness.size, int), np.zeros(lateness.size, int),
                  np.array([1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0])):
        with pytest.raises(bench.MismatchError):
            bench.flip(lateness, early)


# Search over the frames

def search(threshold, inverted=False):
    """Replays the search against a detector that calls FB early below threshold."""
    tested, calls = [], []
    while (lateness := bench.next_lateness(tested, calls)) is not None and len(tested) < 40:
        tested.append(lateness)
        calls.append(int((lateness < threshold) != inverted))
    return tested, lateness


def test_search_known_sequences():
    # out from the center by 0.5, 1, 2, 4 ... ps the way EARLY points, then bisection to 0.25 ps
    assert search(0.3) == ([0.0, 0.5, 0.25], None)
    assert search(-0.7) == ([0.0, -0.5, -1.0, -0.75], None)
    assert search(-2.6) == ([0.0, -0.5, -1.0, -2.0, -4.0, -3.0, -2.5, -2.75], None)
    assert search(5.1) == ([0.0, 0.5, 1.0, 2.0, 4.0, 8.0, 6.0, 5.0, 5.5, 5.25], None)


def test_search_brackets_every_threshold():
    for threshold in np.arange(-7.99, 8.0, 0.037):
        tested, _ = search(threshold)
        below = max(value for value in tested if value < threshold)
        above = min(value for value in tested if value >= threshold)
        assert above - below <= bench.RESOLUTION
        assert len(tested) <= bench.FRAMES_MAX - 1


def test_search_runs_away_on_a_swapped_sign():
    tested, lateness = search(0.3, inverted=True)
    assert lateness is not None and len(tested) == 40


def frames_log(threshold, skew=-0.4, startup_call=0, inverted=False, frames=None):
    """Deck output of a detector that calls FB early below threshold (at the source), driven by the search."""
    lines, tested, calls, lateness = [], [], [], bench.CENTER
    for frame in range(frames or bench.FRAMES_MAX):
        pins = lateness + skew
        call = int((lateness < threshold) != inverted) if frame >= bench.STARTUP else startup_call
        lines.append(f"frame {frame} {lateness:.6g} {pins:.6g} {pins + 0.04:.6g} {0.7 if call else 1.6e-07:.6g}")
        if frame >= bench.STARTUP:
            tested.append(lateness)
            calls.append(call)
            lateness = bench.next_lateness(tested, calls)
            if lateness is None:
                break
    return "\n".join(lines + ["window_after_ref_ps = 41.378", "drawn_mv = 15.1635", ""])


@pytest.mark.parametrize("startup", [0, 1])
def test_frames_give_the_flip_at_the_pins(monkeypatch, startup):
    # threshold 0.3 ps at the source: judged at 0, 0.5 and 0.25 ps, and the pins see each 0.38 ps
    # earlier, so the flip lies midway between -0.13 and 0.12 ps at the pins
    monkeypatch.setattr(bench, "STARTUP", startup)
    for startup_call in (0, 1):
        source, early, skew, pins = bench.read_frames(frames_log(0.3, startup_call=startup_call), 0.7)
        assert source == pytest.approx([0.0, 0.5, 0.25]) and pins == pytest.approx([-0.38, 0.12, -0.13])
        assert early.tolist() == [1, 0, 1]
        assert skew == pytest.approx(-0.38)
    monkeypatch.setattr(bench, "simulate", lambda *args: frames_log(0.3))
    result = bench.detector_offset(ENV, 2001)
    assert result["offset_ps"] == pytest.approx(-0.005)
    assert result["frames"] == 3 + startup and result["detector_drawn_mv"] == 15.1635
    for threshold in (-3.3, 2.7, 6.05, -0.01):
        monkeypatch.setattr(bench, "simulate", lambda *args: frames_log(threshold, skew=0.9))
        assert bench.detector_offset(ENV, 2001)["offset_ps"] == pytest.approx(threshold + 0.92, abs=bench.RESOLUTION / 2)


def test_recorded_frames(monkeypatch):
    # a run of the deck at tt, seed 2002, 1 ps step, frame 0 not judged
    monkeypatch.setattr(bench, "STARTUP", 1)
    recorded = (CASES / "mismatch_detector.log").read_text()
    source, early, skew, pins = bench.read_frames(recorded, 0.7)
    assert source.tolist() == [0, -0.5, -1, -0.75] and early.tolist() == [0, 0, 1, 1]
    assert skew == pytest.approx(np.mean([-0.0253884, -0.1266, -0.0253884, -0.1266, -0.031449, -0.128231,
                                          -0.02861, -0.12865, -0.036323, -0.130935]))
    assert skew < 0
    monkeypatch.setattr(bench, "simulate", lambda *args: recorded)
    result = bench.detector_offset(ENV, 2002)
    # read at the pins, midway between -0.57984 ps (late) and -0.833629 ps (early)
    assert result["offset_ps"] == pytest.approx(-0.70673, abs=1e-5)
    assert result["frames"] == 5 and result["detector_drawn_mv"] == 15.6941


def test_pins_that_move_less_than_their_source(monkeypatch):
    # frames of seed 2010 at tt on the detector with one input stage a pin: the pins move 95 % as far
    monkeypatch.setattr(bench, "STARTUP", 0)
    rows = [(0, 0.0489727, 0.0489725, 0.700229), (0.5, 0.52213, 0.52213, 0.700221), (1, 1.01637, 1.01637, 0.700214),
            (2, 1.95078, 1.95078, -3.04437e-05), (1.5, 1.4468, 1.4468, 0.700209), (1.75, 1.7138, 1.7138, 0.7002)]
    text = "\n".join(f"frame {number} {source} {e5} {e6} {early}" for number, (source, e5, e6, early) in enumerate(rows))
    source, early, _, pins = bench.read_frames(text, 0.7)
    assert source.tolist() == [0, 0.5, 1, 2, 1.5, 1.75] and early.tolist() == [1, 1, 1, 0, 1, 1]
    assert bench.flip(pins, early) == pytest.approx((1.7138 + 1.95078) / 2)
    # a pin that moves against its source fails, at e5 or at e6
    for broken in ("1.95078 1.95078", "1.95078 0.9", "0.9 1.95078"):
        with pytest.raises(bench.MismatchError):
            bench.read_frames(text.replace("1.95078 1.95078", broken.replace("1.95078 1.95078", "0.9 0.9")), 0.7)


def test_frames_missing_or_garbled_fail(monkeypatch):
    monkeypatch.setattr(bench, "STARTUP", 1)
    good = frames_log(0.3)
    assert "frame 2 0.5 0.1 0.14 1.6e-07\n" in good
    broken = [
        "",
        good.replace("frame 2 ", "frame 3 "),
        good.replace("frame 0 0 -0.4 -0.36 1.6e-07\n", ""),
        "\n".join(line for line in good.splitlines() if not line.startswith("frame ") or line.startswith("frame 0")),
        good.replace("frame 2 0.5 0.1 0.14 1.6e-07", "frame 2 0.5 0.1 0.14 0.35"),
        good.replace("frame 2 0.5 0.1 0.14", "frame 2 0.5 -7e+12 0.14"),
        good.replace("frame 2 0.5 0.1 0.14", "frame 2 0.5 0.1 -7e+12"),
        good.replace("frame 2 0.5 0.1 0.14", "frame 2 0.5 -0.4 -0.36"),
        good.replace("frame 2 0.5 0.1 0.14", "frame 2 0.5 0.1 -0.5"),
        good.replace("frame 2 0.5 0.1 0.14", "frame 2 0.6 0.2 0.24"),
        good.replace("frame 2 0.5 0.1 0.14 1.6e-07", "frame 2 0.5 0.1 0.14 1.6e-07 0.7"),
        good.replace("frame 3 0.25 -0.15 -0.11 0.7\n", ""),
        frames_log(0.3, inverted=True),
        frames_log(200.0),
    ]
    for text in broken:
        with pytest.raises(bench.MismatchError):
            bench.read_frames(text, 0.7)
    with pytest.raises(spicerun.SpiceError):
        bench.read_frames(good.replace("frame 2 0.5 0.1", "frame 2 0.5 0.x1"), 0.7)
    for text in (good.replace("drawn_mv = 15.1635", ""), good.replace("= 41.378", "= 12.0")):
        monkeypatch.setattr(bench, "simulate", lambda *args: text)
        with pytest.raises(bench.MismatchError):
            bench.detector_offset(ENV, 2001)


# Statistics

def test_quarter_error_mean():
    _, result = bench.statistics([row(a=100, b=99, s=101, skew=1, offset=3)] * 2)
    assert result["quarter_error_mean_ps"] == pytest.approx(101 - 99.5 + 2)
    assert result["quarter_error_sigma_ps"] == 0


def test_three_sigma_weights_and_signs():
    # e = S - (A + B)/2 + (skew + offset)/2, so each pair below gives e = +-2 ps, sigma 2.309 ps
    signs = np.array([1, -1, 1, -1])
    cases = [dict(s=1.0, offset=2.0), dict(a=-2.0, skew=2.0), dict(b=-2.0, s=1.0)]
    for case in cases:
        rows = [row(**{key: 100 * (key in ("a", "b", "s")) + value * sign for key, value in case.items()})
                for sign in signs]
        terms, result = bench.statistics(rows)
        assert terms["quarter_error"] - terms["quarter_error"].mean() == pytest.approx(2.0 * signs)
        assert result["quarter_error_3sigma_ps"] == pytest.approx(3 * np.std(2.0 * signs, ddof=1))
        assert result["quarter_error_3sigma_ps"] == pytest.approx(6.928, abs=1e-3)


def test_strobe_error_adds_the_buffer():
    signs = np.array([1, -1, 1, -1])
    _, alone = bench.statistics([row(buffer=30 + sign) for sign in signs])
    assert alone["quarter_error_sigma_ps"] == 0
    assert alone["strobe_error_3sigma_ps"] == pytest.approx(3 * np.std(signs, ddof=1))
    assert alone["strobe_error_mean_ps"] == pytest.approx(0)
    _, together = bench.statistics([row(s=100 + sign, buffer=30 + sign) for sign in signs])
    _, against = bench.statistics([row(s=100 + sign, buffer=30 - sign) for sign in signs])
    assert together["strobe_error_3sigma_ps"] == pytest.approx(2 * together["quarter_error_3sigma_ps"])
    assert against["strobe_error_3sigma_ps"] == pytest.approx(0)
    assert together["buffer_mean_ps"] == 30 and together["buffer_sigma_ps"] == pytest.approx(1.1547, abs=1e-4)


def test_term_sigmas():
    rows = [row(a=100 + value, offset=-value) for value in (1.0, -1.0, 3.0, -3.0)]
    _, result = bench.statistics(rows)
    assert result["a_sigma_ps"] == pytest.approx(np.std([1, -1, 3, -3], ddof=1))
    assert result["offset_sigma_ps"] == result["a_sigma_ps"]
    assert result["offset_mean_ps"] == 0 and result["a_mean_ps"] == 100


def test_line_terms_alone_give_no_error():
    rows = [{key: value for key, value in row(s=100 + sign).items() if key != "offset_ps"} for sign in (1, -1)]
    _, result = bench.statistics(rows)
    assert result["s_sigma_ps"] == pytest.approx(np.sqrt(2))
    assert not any(name.startswith(("quarter", "strobe", "offset")) for name in result)


def test_statistics_needs_two_seeds():
    with pytest.raises(bench.MismatchError):
        bench.statistics([row()])


# Lock code

def line_model(delay):
    """Line runs whose A and B both take delay(coarse, fine) ps, counted."""
    calls = []

    def line_run(env, seed, sigma, coarse, fine):
        calls.append((coarse, fine))
        return {"line_a_ps": delay(coarse, fine), "line_b_ps": delay(coarse, fine)}
    return line_run, calls


def test_lock_code_known_answers(monkeypatch):
    cases = [(lambda coarse, fine: 61 + 5 * coarse + 0.15 * fine, (7, 27)),
             (lambda coarse, fine: 61 + 5 * coarse + 0.1 * fine + 0.001 * fine ** 2, (7, 31)),
             (lambda coarse, fine: 46 + 5 * coarse + 0.15 * fine, (10, 27))]
    for delay, code in cases:
        line_run, calls = line_model(delay)
        monkeypatch.setattr(bench, "line_run", line_run)
        coarse, fine, master = bench.lock_code(ENV)
        assert (coarse, fine) == code
        assert master == pytest.approx(2 * delay(*code))
        assert len(set(calls)) <= 10


def test_lock_code_out_of_reach_fails(monkeypatch):
    for delay in (lambda coarse, fine: 101 + coarse + 0.1 * fine, lambda coarse, fine: 30 + coarse + 0.1 * fine):
        monkeypatch.setattr(bench, "line_run", line_model(delay)[0])
        with pytest.raises(bench.MismatchError):
            bench.lock_code(ENV)


# Netlist and run output

def test_delvtrand_on_every_transistor():
    netlist = "\n".join([
        ".subckt inv A Y VDD VSS", "NMP Y A VDD VDD pmos_rvt l=20n nfin=2", "NMN Y A VSS VSS nmos_lvt l=20n nfin=2",
        "Cw Y VSS {cwire*cap_scale}", "X1 A Y VDD VSS DFFHQNx1_ASAP7_75t_R", ".ends inv", "",
        ".subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN", "NM0 VSS D QN VSS nmos_rvt l=2e-08 nfin=2 $x=0.071",
        "x_PM_DFFHQNx1_ASAP7_75t_R%D vss D N_M0_g PM_DFFHQNx1_ASAP7_75t_R%D", ".ends DFFHQNx1_ASAP7_75t_R",
        ".subckt PM_DFFHQNx1_ASAP7_75t_R%D vss 25 10", "c1 1 vss 0.0093f $X=0.2885", ".ends"])
    text, kit = bench.with_mismatch(netlist)
    lines = text.splitlines()
    varied = " delvtrand={agauss(0,delvt_sigma,1)}"
    assert lines[1] == "NMP Y A VDD VDD pmos_rvt l=20n nfin=2" + varied
    assert lines[2] == "NMN Y A VSS VSS nmos_lvt l=20n nfin=2" + varied
    assert lines[8] == "NM0 VSS D QN VSS nmos_rvt l=2e-08 nfin=2" + varied
    assert text.count("delvtrand") == 3
    assert kit == ["DFFHQNx1_ASAP7_75t_R"]

    # a fixed cell keeps its devices as they were, and the cells around it are still varied
    text, _ = bench.with_mismatch(netlist.replace(".ends inv", ".ends"), fixed=("INV",))
    lines = text.splitlines()
    assert lines[1] == "NMP Y A VDD VDD pmos_rvt l=20n nfin=2" and lines[2] == "NMN Y A VSS VSS nmos_lvt l=20n nfin=2"
    assert lines[8] == "NM0 VSS D QN VSS nmos_rvt l=2e-08 nfin=2" + varied
    assert text.count("delvtrand") == 1


def test_figures_missing_or_garbled_fail():
    assert bench.figures("line_a_ps = 101.5\nother = 3", ["line_a_ps"]) == {"line_a_ps": 101.5}
    for text in ("line_b_ps = 1", "line_a_ps = ", "line_a_ps = abc", "line_a_ps = nan"):
        with pytest.raises(bench.MismatchError):
            bench.figures(text, ["line_a_ps"])


def test_line_run_fails_without_a_figure(monkeypatch):
    complete = "line_a_ps = 1\nline_b_ps = 1\nline_s_ps = 1\nreceiver_skew_ps = 0.1\nbuffer_ps = 28\ndrawn_mv = 3"
    monkeypatch.setattr(bench, "simulate", lambda *args: complete)
    assert bench.line_run({"folder": Path("unused")}, 1001, 0.02, 8, 22)["buffer_ps"] == 28
    for name in ("buffer_ps", "receiver_skew_ps"):
        monkeypatch.setattr(bench, "simulate", lambda *args: complete.replace(name, "other"))
        with pytest.raises(bench.MismatchError):
            bench.line_run({"folder": Path("unused")}, 1001, 0.02, 8, 22)
