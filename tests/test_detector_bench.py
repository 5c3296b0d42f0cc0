import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import detector_bench as bench  # noqa: E402
from waveform import crossings  # noqa: E402

PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS


def rows_run(errors, rows, period=PERIOD):
    """A run as run_rate returns it: each row EARLY (V), UP and DN precharge, SAFF clock delay,
    SAFF clock margin, select margin after the later pulse end and before the next pulse (ps)."""
    return dict(period=period, ref_edges=np.arange(len(errors)) * period, errors=np.array(errors, float),
                rows=np.array(rows, float))


def deck_output(rows):
    return "".join(f"cycle {index} " + " ".join(f"{value:g}" for value in row) + "\n"
                   for index, row in enumerate(rows)) + "detector_run_finished\n"


NEAR = [VDD, 20, 22, 60, 40, 30, 90]


# Decisions

def test_dead_zone_is_smallest_magnitude_all_right():
    errors = np.array([0.05, -0.05, 0.25, -0.25, 1, -1, 2, -2])
    right = np.sign(errors)
    assert bench.dead_zone(errors, right) == 0.05
    wrong_small = right.copy()
    wrong_small[1] = 1
    assert bench.dead_zone(errors, wrong_small) == 0.25
    wrong_one = right.copy()
    wrong_one[5] = 0
    assert bench.dead_zone(errors, wrong_one) == 2


def test_dead_zone_catches_swapped_sign():
    errors = np.array([0.05, -0.05, 2, -2])
    assert bench.dead_zone(errors, -np.sign(errors)) is None


def test_sweep_reaches_down_to_a_twentieth_of_a_picosecond():
    assert min(bench.DEAD_ZONE_ERRORS_PS) == 0.05
    sequence = bench.dead_zone_sequence()
    assert sequence[:4] == [0.05, -0.05, 0.1, -0.1]
    # each small error also follows the largest error of the other sign
    assert sequence[12:16] == [-2.0, 0.05, 2.0, -0.05]


def test_sign_reach_stops_at_first_wrong_magnitude():
    sizes = np.array([1, 2, 5, 10, 55, 60, 70], float)
    errors = np.concatenate([sizes, -sizes])
    signs = np.sign(errors)
    assert bench.sign_reach(errors, signs) == 70
    signs[np.abs(errors) == 60] *= -1
    assert bench.sign_reach(errors, signs) == 55
    assert bench.sign_reach(errors, -np.sign(errors)) == 0


def test_sign_reach_skips_the_dead_zone():
    errors = np.array([0.5, -0.5, 1, -1, 2, -2])
    signs = np.sign(errors)
    signs[0] = -1
    assert bench.sign_reach(errors, signs) == 0
    assert bench.sign_reach(errors, signs, floor_ps=1) == 2


def test_right_signs_refuses_bad_input():
    with pytest.raises(bench.BenchError):
        bench.right_signs([1, -1], [1])
    with pytest.raises(bench.BenchError):
        bench.right_signs([0, 1], [1, 1])
    with pytest.raises(bench.BenchError):
        bench.right_signs([], [])


def test_cycle_signs_reads_clean_levels_only():
    run = rows_run([1, -1, 0.5], [[VDD] + NEAR[1:], [0.02] + NEAR[1:], [VDD / 2] + NEAR[1:]])
    assert list(bench.cycle_signs(run, VDD)) == [1, -1, 0]


def test_cycle_rows_known_answer():
    rows = [[VDD, 20, 22, 60, 40, 30, 90], [0.0, 21, 19, 61, 38, 28, 1e12]]
    got = bench.cycle_rows("meas lines\n" + deck_output(rows), 2)
    assert got.tolist() == rows


@pytest.mark.parametrize("text", [
    deck_output([NEAR]),                                   # one cycle short
    deck_output([NEAR, NEAR[:-1]]),                        # a short row
    deck_output([NEAR, NEAR]).replace("cycle 1", "cycle 2"),  # a skipped cycle
    deck_output([NEAR, NEAR]).replace("40", "x"),            # garbled
    deck_output([NEAR, NEAR]).replace("detector_run_finished", ""),  # stopped early
])
def test_cycle_rows_refuses_missing_or_garbled_output(text):
    with pytest.raises(bench.BenchError):
        bench.cycle_rows(text, 2)


# Precharge time

@pytest.mark.parametrize("up, dn", [(20, 31), (31, 20)])
def test_precharge_time_takes_the_slower_block_in_either_order(up, dn):
    run = rows_run([0, 0.5], [[VDD, up, dn, 60, 40, 30, 90], NEAR])
    assert bench.precharge_time(run, VDD) == pytest.approx(31 * PS)


def test_precharge_time_skips_cycles_far_from_lock():
    slow = [VDD, 95, 20, 60, 40, 30, 90]
    run = rows_run([0, 70, 0, 0], [slow, slow, NEAR, NEAR])
    # the 70 ps cycle and the one before it are left out
    assert bench.precharge_time(run, VDD) == pytest.approx(22 * PS)
    with pytest.raises(bench.BenchError):
        bench.precharge_time(rows_run([70, 70], [NEAR, NEAR]), VDD)


def test_precharge_time_fails_when_a_block_never_precharges():
    run = rows_run([0, 0], [NEAR, [VDD, 20, 250, 60, 40, 30, 90]])
    with pytest.raises(bench.BenchError):
        bench.precharge_time(run, VDD)


# Decision timing

def test_decision_timing_known_answer():
    rows = [[VDD, 20, 20, 60, 40, 30, 90], [VDD, 20, 20, 64, 35, 45, 25], [VDD, 20, 20, 62, 50, 20, 1e12]]
    delay, clock_margin, select_margin = bench.decision_timing(rows_run([0, 55, -55], rows), VDD)
    assert delay == pytest.approx(62 * PS)
    assert clock_margin == pytest.approx(35 * PS)
    # the last cycle has no next pulse, so its select margin is not judged
    assert select_margin == pytest.approx(25 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_decision_timing_takes_the_least_margins_in_either_order(order):
    rows = [[VDD, 20, 20, 60, 12, 30, 90], [VDD, 20, 20, 60, 40, 8, 90], NEAR][::order]
    _, clock_margin, select_margin = bench.decision_timing(rows_run([0, 1, 2], rows), VDD)
    assert (clock_margin, select_margin) == (pytest.approx(12 * PS), pytest.approx(8 * PS))


def test_decision_timing_skips_errors_past_the_row():
    rows = [[VDD, 20, 20, 60, -5, -5, -5], NEAR, NEAR]
    _, clock_margin, select_margin = bench.decision_timing(rows_run([70, 0, 0], rows), VDD)
    assert clock_margin == pytest.approx(40 * PS) and select_margin == pytest.approx(30 * PS)
    with pytest.raises(bench.BenchError):
        bench.decision_timing(rows_run([70, 0, 70], rows), VDD)


# Stimulus and bookkeeping

def test_fb_leads_by_a_positive_error():
    ref, fb, errors = bench.clock_edges(200 * PS, [2.0, -0.5], settle=1)
    assert list(errors) == [0, 2, -0.5]
    assert (ref - fb) / PS == pytest.approx([0, 2, -0.5])


def test_clock_edges_refuses_a_lost_edge():
    with pytest.raises(bench.BenchError):
        bench.clock_edges(200 * PS, [-70, 70])


def test_clock_edges_start_after_the_rest():
    ref, fb, _ = bench.clock_edges(200 * PS, [1.0], settle=1, rest=300 * PS)
    assert ref / PS == pytest.approx([400, 600])
    assert (ref - fb) / PS == pytest.approx([0, 1])


def test_reach_sequence_known_answer():
    sequence = bench.reach_sequence(200 * PS)
    judged = [error for error in sequence if error != 0]
    assert judged == [sign * size for size in sorted(bench.REACH_ERRORS_PS, reverse=True) for sign in (1, -1)]
    # a zero-error cycle after every pair down to 30 ps, where 100 ps - 30 ps - 25 ps is under 55 ps
    assert sequence[-21:] == [30, -30, 0, 25, -25, 20, -20, 15, -15, 10, -10, 8, -8, 5, -5, 3, -3, 2, -2, 1, -1]
    assert sequence.count(0) == 9
    assert bench.reach_sequence(400 * PS).count(0) == 0


def test_reach_sequence_keeps_every_fb_edge():
    period = 200 * PS
    bench.clock_edges(period, bench.dead_zone_sequence() + bench.reach_sequence(period))
    ref, fb, errors = bench.clock_edges(period, bench.reach_sequence(period))
    low = fb[1:] - fb[:-1] - period / 2
    jumps = (errors[:-1] < 0) & (errors[1:] > 0)
    assert np.count_nonzero(jumps) == 8
    assert low[jumps].min() == pytest.approx(bench.REACH_FB_LOW_PS * PS)


def test_pwl_crosses_half_supply_at_each_edge():
    period, rising = 200 * PS, np.array([500 * PS, 700.25 * PS])
    numbers = [float(word) for word in bench.pwl(rising, period, VDD).split()]
    time, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert crossings(time, volts, VDD / 2, True) == pytest.approx(rising, abs=1e-16)
    assert crossings(time, volts, VDD / 2, False)[1:] == pytest.approx(rising + period / 2, abs=1e-16)


def test_deck_gives_the_bench_its_stimulus():
    ref, fb, _ = bench.clock_edges(250 * PS, [0.5])
    lines = bench.deck_text("deck", "header.spice", "cells.spice", 250 * PS, ref, fb, VDD, 1e-9).splitlines()
    assert lines[3] == f".param period=2.5e-10 cycles=2 first_edge={ref[0]:.9e} stop_at=1.000000000e-09"
    assert lines[4].endswith('benches/detector.sp"')
    assert [line.split()[0] for line in lines if line.startswith("V_")] == ["V_ref", "V_fb"]
    assert (bench.ROOT / "benches/detector.sp").is_file()


def test_transistor_count_expands_own_subcircuits():
    netlist = """* cells
.subckt std_stage A B Y VDD VSS
NMP_A Y A VDD VDD pmos_rvt l=20n nfin=2
NMN_A Y A mid VSS nmos_rvt l=20n nfin=3
Cw_mid mid VSS {cwire*cap_scale}
.ends std_stage
.subckt pfd REF FB UP DN VDD VSS
X_ref_in REF VDD ref_b VDD VSS std_stage
X_fb_in FB VDD fb_b VDD VSS std_stage
NMP_up UP ref_b VDD VDD pmos_rvt l=20n nfin=1
.ends pfd
"""
    assert bench.transistor_count(netlist, ["pfd"]) == 5
    assert bench.transistor_count(netlist, ["pfd", "std_stage"]) == 7
    assert bench.transistor_count(netlist + netlist, ["pfd"]) == 5
    with pytest.raises(bench.BenchError):
        bench.transistor_count(netlist, ["saff"])


def test_worst_of_either_order():
    assert bench.worst_of({"a": 30.0, "b": 20.0}) == ("a", 30.0)
    assert bench.worst_of({"a": 20.0, "b": 30.0}) == ("b", 30.0)
    with pytest.raises(bench.BenchError):
        bench.worst_of({})
    with pytest.raises(bench.BenchError):
        bench.worst_of({"a": float("nan")})
