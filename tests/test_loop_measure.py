import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_bench  # noqa: E402
import model_bench  # noqa: E402
import waveform  # noqa: E402

VDD = 0.7
RATE = 4e9
PERIOD = 1 / RATE
VOTE = 8 * PERIOD
STEP_AT = 10e-9
LSB = 0.2e-12


def clock(time, delays, period=PERIOD, edge=20e-12):
    """A clock whose k-th rising edge comes delays[k] after k periods."""
    index = np.floor(time / period).astype(int)
    phase = time - index * period - delays[np.clip(index, 0, delays.size - 1)]
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def synthetic_loop(codes, lock_from=None, slave_error=1.5e-12, stop=40e-9, current=-1e-3, a_jump=0.0):
    """A closed loop whose controller registers codes[k] at the k-th vote after the step (20 ps later)."""
    time = np.arange(0, stop, 0.5e-12)
    cycles = int(stop / PERIOD) + 2
    votes = np.arange(cycles // 8 + 2) * VOTE + 10e-12
    first = np.nonzero(votes > STEP_AT)[0][0]
    per_vote = np.full(votes.size, 300)
    per_vote[first:first + len(codes)] = codes
    per_vote[first + len(codes):] = codes[-1]
    code_wave = per_vote[np.clip(np.searchsorted(votes + 20e-12, time) - 1, 0, None)]
    mid_delays = np.full(cycles, PERIOD / 4 + slave_error + 0.3e-12)
    mid_delays[60:62] += a_jump
    lock = np.zeros_like(time) if lock_from is None else np.where(time > votes[first + lock_from] + 20e-12, VDD, 0.0)
    waves = {"time": time, "v(x_core.clki)": clock(time, np.zeros(cycles)),
             "v(x_core.sq)": clock(time, np.full(cycles, PERIOD / 4 + slave_error)),
             "v(x_core.mid)": clock(time, mid_delays),
             "v(x_core.fb)": clock(time, np.full(cycles, PERIOD / 2 - 0.8e-12)),
             "v(divclk)": clock(time, np.zeros(votes.size), period=VOTE), "v(lock)": lock,
             "i(vdd)": np.full_like(time, current)}
    for bit in range(10):
        waves[f"v(code{bit})"] = VDD * ((code_wave >> bit) & 1)
    return waves


# ten votes down from 300, then a dither on 290 and 291
SETTLING = [299, 298, 297, 296, 295, 294, 293, 292, 291, 290, 291, 290, 291, 290, 291]


def loop(waves):
    return loop_bench.loop(waves, VDD, STEP_AT, LSB)


def test_known_loop_gives_known_figures():
    result = loop(synthetic_loop(SETTLING, lock_from=12))
    assert result["locked"] == 1
    assert (result["pair_low"], result["pair_high"]) == (290, 291)
    # the code reaches 291 at the ninth vote after the step (10.01 ns) and stays on the pair
    assert result["settle_ns"] == pytest.approx(16.01, abs=1e-3)
    assert result["step_updates"] == 10
    assert result["votes_to_lock"] == 13
    assert result["quarter_error_ps"] == pytest.approx(1.5, abs=0.01)
    assert result["analog_power_mw"] == pytest.approx(0.7, rel=1e-3)
    assert result["sa_code_mismatch_cycles"] == 0


def test_sign_and_scale_follow_the_waveforms():
    late = loop(synthetic_loop(SETTLING, lock_from=12, slave_error=3e-12, current=-2e-3))
    early = loop(synthetic_loop(SETTLING, lock_from=12, slave_error=-3e-12))
    assert late["quarter_error_ps"] == pytest.approx(3.0, abs=0.01)
    assert early["quarter_error_ps"] == pytest.approx(-3.0, abs=0.01)
    assert late["analog_power_mw"] == pytest.approx(1.4, rel=1e-3)


def test_a_walking_code_fails_the_hold():
    walking = loop(synthetic_loop(list(range(299, 284, -1)), lock_from=12))
    assert walking["locked"] == 0
    assert (walking["pair_low"], walking["pair_high"]) == (285, 288)
    # a loop that walks off its pair after LOCK rose also fails
    assert loop(synthetic_loop(SETTLING[:-3] + [289, 288, 287], lock_from=12))["locked"] == 0


def test_lock_low_or_too_few_held_votes_fail():
    assert loop(synthetic_loop(SETTLING))["locked"] == 0
    assert loop(synthetic_loop(SETTLING, lock_from=14))["locked"] == 0


def test_settle_takes_the_last_code_off_the_pair():
    assert loop_bench.settle([5, 4, 3, 2, 3, 2]) == ((2, 3), 2)
    assert loop_bench.settle([5, 4, 3, 4, 3]) == ((3, 4), 1)
    assert loop_bench.settle([3, 4, 3, 4]) == ((3, 4), 0)
    # three neighbours inside the dead zone
    assert loop_bench.settle([6, 5, 4, 3, 4, 5, 4, 3]) == ((3, 5), 1)
    with pytest.raises(model_bench.FitError):
        loop_bench.settle([3, 4, 3])


def test_first_run_counts_one_sign_moves():
    assert loop_bench.first_run([5, 6, 7, 8, 7, 8]) == 3
    assert loop_bench.first_run([8, 7, 7, 6, 7]) == 2
    assert loop_bench.first_run([4, 4, 4]) == 0


def test_lines_a_and_s_apart_are_counted():
    assert loop(synthetic_loop(SETTLING, lock_from=12, a_jump=2e-12))["sa_code_mismatch_cycles"] == 2
    assert loop(synthetic_loop(SETTLING, lock_from=12, a_jump=0.2e-12))["sa_code_mismatch_cycles"] == 0


def synthetic_held(early, harm=0, late=0, decided=None, divide=8, rank_at=(2.515e-9,), stop=3.32e-9):
    """A core with its code held: CLKBI at T/2, DIVCLK from the CLKBI edge at 625 ps on and a runt before, and
    the rank's edges at the given moments."""
    time = np.arange(0, stop, 0.5e-12)
    cycles = int(stop / PERIOD) + 2

    def level(value):
        return np.full_like(time, VDD * value)

    rank = sum(np.where((time > moment) & (time < moment + PERIOD / 2), VDD, 0.0) for moment in rank_at)
    return {"time": time, "v(x_core.clki)": clock(time, np.zeros(cycles)),
            "v(x_core.clkbi)": clock(time, np.full(cycles, PERIOD / 2)),
            "v(x_core.mid)": clock(time, np.full(cycles, 64e-12)),
            "v(x_core.fb)": clock(time, np.full(cycles, 126e-12)),
            "v(x_core.sq)": clock(time, np.full(cycles, 63.5e-12)),
            "v(divclk)": clock(time, np.full(cycles, 2.5 * PERIOD + 30e-12), period=divide * PERIOD)
            + np.where((time > 0.18e-9) & (time < 0.19e-9), VDD, 0.0),
            "v(x_core.x_sample.rank_clock)": rank + np.zeros_like(time),
            "v(x_core.early_raw)": level(early if decided is None else decided),
            "v(early)": level(early), "v(harm)": level(harm), "v(late)": level(late)}


def held(waves):
    return loop_bench.held(waves, VDD, loop_bench.FILLED, LSB)


def test_held_run_gives_its_call_count_and_delays():
    more = held(synthetic_held(early=1))
    assert (more["call"], more["divclk_cycles"], more["sa_code_mismatch_cycles"]) == (1, 8, 0)
    assert more["slave_ps"] == pytest.approx(63.5, abs=0.01)
    assert more["master_ps"] == pytest.approx(126, abs=0.01)
    assert held(synthetic_held(early=0))["call"] == -1
    assert held(synthetic_held(early=1, harm=1))["call"] == -1
    assert held(synthetic_held(early=1, late=1))["call"] == -1
    assert held(synthetic_held(early=1, divide=6, rank_at=(2.015e-9,), stop=5e-9))["divclk_cycles"] == 6


def test_a_vote_not_taken_once_from_the_detector_makes_no_call():
    assert held(synthetic_held(early=1, rank_at=()))["call"] == 2
    assert held(synthetic_held(early=1, rank_at=(1.515e-9, 2.515e-9)))["call"] == 2
    assert held(synthetic_held(early=1, decided=0))["call"] == 2
    assert held(synthetic_held(early=0, decided=1))["call"] == 2
    # a rank edge after the frame's second DIVCLK rise is not the frame's
    assert held(synthetic_held(early=1, rank_at=(2.765e-9,)))["call"] == 2


def test_a_run_without_a_whole_frame_fails():
    with pytest.raises(model_bench.FitError, match="no whole frame"):
        held(synthetic_held(early=1, stop=2.6e-9))


def test_missing_garbled_or_short_traces_fail(tmp_path):
    waves = synthetic_held(early=1)
    path = tmp_path / "waves.txt"
    names = [name for name in waves if name != "v(early)"]
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")
    with pytest.raises(model_bench.FitError, match="lacks v\\(early\\)"):
        model_bench.load(path, 3.3e-9, loop_bench.HELD_SIGNALS)
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")
    assert model_bench.load(path, 3.3e-9, loop_bench.HELD_SIGNALS)["time"][-1] > 3.3e-9
    with pytest.raises(model_bench.FitError):
        model_bench.load(path, 6e-9, loop_bench.HELD_SIGNALS)
    with pytest.raises(model_bench.FitError, match="stopped at 3.3"):
        model_bench.load(path, 3.4e-9, loop_bench.HELD_SIGNALS)
    path.write_text(path.read_text().replace("e-", "x-", 5))
    with pytest.raises(waveform.WaveError):
        model_bench.load(path, 3.3e-9, loop_bench.HELD_SIGNALS)
    with pytest.raises(waveform.WaveError):
        model_bench.load(tmp_path / "absent.txt", 3.3e-9, loop_bench.HELD_SIGNALS)
    waves["v(divclk)"] = np.zeros_like(waves["time"])
    with pytest.raises(model_bench.FitError):
        held(waves)


def test_following_pairs_each_start_with_the_next_end():
    starts, ends = np.array([1.0, 5.0, 9.0]), np.array([0.5, 2.0, 5.0, 7.5, 12.0])
    moments, delays = model_bench.following(starts, ends, 2.5)
    assert list(moments) == [1.0, 5.0] and list(delays) == [1.0, 0.0]
    with pytest.raises(model_bench.FitError, match="slave: no edge within"):
        model_bench.following(starts, ends, 2.5, "slave")
    assert list(model_bench.following(starts, ends, 3.0, "slave")[1]) == [1.0, 0.0, 3.0]
