import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mismatch_bench as bench  # noqa: E402
import spicerun  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ENV = {"vdd": 0.7, "folder": Path("unused")}


def row(a=100.0, b=100.0, s=100.0, skew=0.0, offset=0.0):
    return dict(line_a_ps=a, line_b_ps=b, line_s_ps=s, receiver_skew_ps=skew, offset_ps=offset)


# Crossing finder

def test_flip_is_midway_between_last_early_and_first_late():
    lateness = np.arange(-10.0, 10.1, 2.0)
    early = (lateness < 3).astype(int)
    assert bench.flip(lateness, early) == pytest.approx(3.0)
    assert bench.flip(lateness[::-1], early[::-1]) == pytest.approx(3.0)


def test_flip_balances_decisions_that_toggle():
    lateness = np.array([-1.0, -0.5, 0.0, 0.5, 1.0, 1.5])
    early = np.array([1, 1, 0, 1, 0, 0])
    assert bench.flip(lateness, early) == pytest.approx(0.25)


def test_flip_refuses_swapped_sign_and_no_change():
    lateness = np.arange(-10.0, 10.1, 2.0)
    with pytest.raises(bench.MismatchError):
        bench.flip(lateness, (lateness > 3).astype(int))
    with pytest.raises(bench.MismatchError):
        bench.flip(lateness, np.ones(lateness.size, int))
    with pytest.raises(bench.MismatchError):
        bench.flip(lateness, np.zeros(lateness.size, int))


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
        quarter, result = bench.statistics(rows)
        assert quarter - quarter.mean() == pytest.approx(2.0 * signs)
        assert result["quarter_error_3sigma_ps"] == pytest.approx(3 * np.std(2.0 * signs, ddof=1))
        assert result["quarter_error_3sigma_ps"] == pytest.approx(6.928, abs=1e-3)


def test_term_sigmas():
    rows = [row(a=100 + value, offset=-value) for value in (1.0, -1.0, 3.0, -3.0)]
    _, result = bench.statistics(rows)
    assert result["a_sigma_ps"] == pytest.approx(np.std([1, -1, 3, -3], ddof=1))
    assert result["offset_sigma_ps"] == result["a_sigma_ps"]
    assert result["offset_mean_ps"] == 0 and result["a_mean_ps"] == 100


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


def test_figures_missing_or_garbled_fail():
    assert bench.figures("line_a_ps = 101.5\nother = 3", ["line_a_ps"]) == {"line_a_ps": 101.5}
    for text in ("line_b_ps = 1", "line_a_ps = ", "line_a_ps = abc", "line_a_ps = nan"):
        with pytest.raises(bench.MismatchError):
            bench.figures(text, ["line_a_ps"])


def fake_run(monkeypatch, text):
    monkeypatch.setattr(bench, "simulate", lambda *args: text)
    return bench.sweep(ENV, Path("detector_2001"), 2001, bench.COARSE_PS)


def test_sweep_reads_held_cycles_by_parity(monkeypatch):
    pins, early, parity, drawn = fake_run(monkeypatch, (CASES / "mismatch_detector.log").read_text())
    assert pins == pytest.approx(np.repeat(bench.COARSE_PS, 2) - 0.08)
    assert early.tolist() == [1] * 6 + [1, 0] + [0] * 6
    assert parity.tolist() == [0, 1, 1, 0] * 3 + [0, 1]
    assert drawn == 15.1635
    assert bench.flip(pins[parity == 0], early[parity == 0]) == pytest.approx(-1.58)
    assert bench.flip(pins[parity == 1], early[parity == 1]) == pytest.approx(1.42)


def test_sweep_fails_on_missing_or_garbled_output(monkeypatch):
    good = (CASES / "mismatch_detector.log").read_text()
    broken = [good.replace("cycle 23 ", "cycle 24 "), good.replace("cycle 5 -9.080 0.7", ""),
              good.replace("drawn_mv = 15.1635", ""), good.replace("cycle 7 -6.080 0.7", "cycle 7 -6.080 0.35"), ""]
    for text in broken:
        with pytest.raises(bench.MismatchError):
            fake_run(monkeypatch, text)
    with pytest.raises(spicerun.SpiceError):
        fake_run(monkeypatch, good.replace("cycle 3 -9.080", "cycle 3 -9.0x0"))


def model_sweep(thresholds, skew=-0.3):
    """A detector whose halves flip at their own lateness, seen through drivers that move FB by skew."""
    def sweep(env, folder, seed, steps):
        pins = np.repeat(steps, bench.DWELL - 1) + skew
        cycles = bench.STARTUP + np.array([bench.DWELL * step + 1 + read for step in range(len(steps)) for read in (0, 1)])
        return pins, (pins < np.array(thresholds)[cycles % 2]).astype(int), cycles % 2, 12.5
    return sweep


def test_offset_of_each_half(monkeypatch):
    for thresholds in ((0.3, -1.7), (-1.7, 0.3), (4.1, 4.6)):
        monkeypatch.setattr(bench, "sweep", model_sweep(thresholds))
        offsets = bench.detector_offset(ENV, 2001)["offsets_ps"]
        assert offsets == pytest.approx(thresholds, abs=bench.FINE_PS / 2)


def test_offset_out_of_range_fails(monkeypatch):
    for thresholds in ((12.5, 0.0), (-20.0, -20.0), (20.0, 20.0)):
        monkeypatch.setattr(bench, "sweep", model_sweep(thresholds))
        with pytest.raises(bench.MismatchError):
            bench.detector_offset(ENV, 2001)


def test_worse_half_in_both_orders():
    rows = [dict(row(s=100 + sign), offsets_ps=[2.0 * sign, 0.0]) for sign in (1, -1, 1, -1)]
    worse, other = bench.worst_half(rows)
    assert worse[1]["quarter_error_3sigma_ps"] == pytest.approx(3 * np.std([2, -2, 2, -2], ddof=1))
    assert other[1]["quarter_error_3sigma_ps"] == pytest.approx(3 * np.std([1, -1, 1, -1], ddof=1))
    swapped = [dict(one, offsets_ps=one["offsets_ps"][::-1]) for one in rows]
    assert bench.worst_half(swapped)[0][1] == worse[1]


def test_line_run_fails_without_a_figure(monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda *args: "line_a_ps = 1\nline_b_ps = 1\nline_s_ps = 1\ndrawn_mv = 3")
    with pytest.raises(bench.MismatchError):
        bench.line_run({"folder": Path("unused")}, 1001, 0.02, 8, 22)
