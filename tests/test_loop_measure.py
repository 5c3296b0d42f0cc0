import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import line_table  # noqa: E402
import loop_measure  # noqa: E402

VDD = 0.7
RATE = 4e9
PERIOD = 1 / RATE
STEP_AT = 10e-9
LSB = 0.2e-12


def clock(time, delays, period=PERIOD, edge=20e-12):
    """A clock whose k-th rising edge comes delays[k] after k periods."""
    index = np.floor(time / period).astype(int)
    phase = time - index * period - delays[np.clip(index, 0, delays.size - 1)]
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def synthetic_run(slave_error=1.5e-12, lock_from=20, updates=10, codes_before=5, stop=40e-9, current=-1e-3):
    """A loop that tracks a step with one-sign updates, then dithers, with a known slave error."""
    time = np.arange(0, stop, 0.5e-12)
    cycles = int(stop / PERIOD) + 2
    divclk = clock(time, np.zeros(cycles // 8 + 2), period=8 * PERIOD)
    votes = np.arange(cycles // 8 + 2) * 8 * PERIOD
    code = np.full(votes.size, 300)
    first = np.nonzero(votes > STEP_AT)[0][0]
    for index in range(first, votes.size):
        step = index - first + 1
        code[index] = 300 - min(step, updates) + (0 if step <= updates else (step - updates) % 2)
    code[:codes_before] = 300
    code_wave = np.interp(time, votes + 20e-12, code, left=300)
    code_wave = np.floor(code_wave).astype(int)
    waves = {"time": time, "v(x_core.clki)": clock(time, np.zeros(cycles)),
             "v(x_core.sq)": clock(time, np.full(cycles, PERIOD / 4 + slave_error)),
             "v(x_core.mid)": clock(time, np.full(cycles, PERIOD / 4 + slave_error + 0.3e-12)),
             "v(x_core.fb)": clock(time, np.full(cycles, PERIOD / 2 - 0.8e-12)),
             "v(divclk)": divclk,
             "v(lock)": np.where(time > votes[first + lock_from - 1] if first + lock_from - 1 < votes.size else time > stop, VDD, 0.0) if lock_from else np.zeros_like(time),
             "i(vdd)": np.full_like(time, current)}
    for bit in range(10):
        waves[f"v(code{bit})"] = VDD * ((code_wave >> bit) & 1)
    return waves


def analyse(waves):
    return loop_measure.analyse(waves, VDD, RATE, STEP_AT, LSB, 8)


def test_known_run_gives_known_figures():
    result = analyse(synthetic_run(lock_from=10))
    assert result["quarter_error_ps"] == pytest.approx(1.5, abs=0.01)
    assert result["master_error_ps"] == pytest.approx(-0.8, abs=0.01)
    assert result["analog_power_mw"] == pytest.approx(0.7, rel=1e-3)
    assert result["step_updates"] == 10
    assert result["locked"] == 1
    assert result["sa_code_mismatch_cycles"] == 0


def test_sign_and_scale_follow_the_waveforms():
    late = analyse(synthetic_run(slave_error=3e-12, lock_from=10, current=-2e-3))
    early = analyse(synthetic_run(slave_error=-3e-12, lock_from=10))
    assert late["quarter_error_ps"] == pytest.approx(3.0, abs=0.01)
    assert early["quarter_error_ps"] == pytest.approx(-3.0, abs=0.01)
    assert late["analog_power_mw"] == pytest.approx(1.4, rel=1e-3)


def test_a_loop_that_never_locks_reads_zero():
    assert analyse(synthetic_run(lock_from=0))["locked"] == 0


def test_missing_signal_and_short_run_fail(tmp_path):
    waves = synthetic_run(lock_from=10)
    path = tmp_path / "loop_waves.txt"
    names = ["time"] + [name for name in waves if name not in ("time", "v(lock)")]
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.load(path, 40e-9)
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")
    assert loop_measure.load(path, 40e-9)["time"][-1] > 39e-9
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.load(path, 60e-9)


def test_first_run_counts_one_sign_moves():
    assert loop_measure.first_run(np.array([5, 6, 7, 8, 7, 8])) == (3, 3)
    assert loop_measure.first_run(np.array([8, 7, 6, 7])) == (2, 2)
    assert loop_measure.first_run(np.array([4, 4, 4])) == (0, None)


def test_pick_code_finds_the_nearest_code():
    delays = dict(enumerate(30e-12 + 10e-12 * np.arange(16)))
    spans = {code: 14e-12 for code in range(16)}
    coarse, fine = line_table.pick_code(delays, spans, 64.5e-12)
    assert coarse_delay(delays, spans, coarse, fine) == pytest.approx(64.5e-12, abs=14e-12 / 63)
    with pytest.raises(ValueError):
        line_table.pick_code(delays, spans, 500e-12)
    with pytest.raises(ValueError):
        line_table.pick_code({code: delays[15 - code] for code in range(16)}, spans, 64.5e-12)
    with pytest.raises(ValueError):
        line_table.pick_code({code: delays[code] for code in range(8)}, spans, 64.5e-12)


def test_pick_code_works_on_a_pair_of_codes():
    delays = {3: 60e-12, 4: 70e-12}
    spans = {3: 14e-12, 4: 14e-12}
    assert line_table.pick_code(delays, spans, 64.5e-12) == (3, 20)
    assert line_table.pick_code(delays, spans, 80e-12) == (4, 45)
    with pytest.raises(ValueError):
        line_table.pick_code({3: 60e-12, 5: 70e-12}, {3: 14e-12, 5: 14e-12}, 64.5e-12)
    with pytest.raises(ValueError):
        line_table.pick_code(delays, spans, 59e-12)


def test_estimate_coarse_from_the_line_ends():
    # 30 ps at code 0 and 180 ps at code 15 give 10 ps a coarse step
    assert line_table.estimate_coarse(30e-12, 180e-12, 64.5e-12) == 3
    assert line_table.estimate_coarse(30e-12, 180e-12, 20e-12) == 0
    assert line_table.estimate_coarse(30e-12, 180e-12, 400e-12) == 14
    with pytest.raises(ValueError):
        line_table.estimate_coarse(180e-12, 30e-12, 64.5e-12)


def coarse_delay(delays, spans, coarse, fine):
    return delays[coarse] + fine * spans[coarse] / 63


def test_master_delay_of_a_known_core(tmp_path):
    time = np.arange(0, 4e-9, 0.5e-12)
    cycles = int(4e-9 / PERIOD) + 2
    clki = clock(time, np.zeros(cycles))
    path = tmp_path / "core_waves.txt"
    fb_late = clock(time, np.full(cycles, PERIOD / 2 + 4e-12))
    np.savetxt(path, np.column_stack([time, clki, fb_late]), header="time v(x_core.clki) v(x_core.fb)", comments="")
    assert loop_measure.master_delay(path, VDD, RATE, 1e-9, 3.9e-9) == pytest.approx(129e-12, abs=0.01e-12)
    # FB a quarter period ahead reads as three quarters, never as a negative delay
    fb_ahead = clock(time, np.full(cycles, PERIOD * 3 / 4))
    np.savetxt(path, np.column_stack([time, clki, fb_ahead]), header="time v(x_core.clki) v(x_core.fb)", comments="")
    assert loop_measure.master_delay(path, VDD, RATE, 1e-9, 3.9e-9) == pytest.approx(0.75 * PERIOD, abs=0.01e-12)
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.master_delay(path, VDD, RATE, 1e-9, 6e-9)
    np.savetxt(path, np.column_stack([time, clki]), header="time v(x_core.clki)", comments="")
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.master_delay(path, VDD, RATE, 1e-9, 3.9e-9)
