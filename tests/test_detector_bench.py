import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import detector_bench as bench  # noqa: E402
from waveform import crossings  # noqa: E402

PS = 1e-12
VDD = 0.7
PERIOD = 200 * PS
# one frame row as the deck prints it, without the frame index
NEAR = dict(early=VDD, early_low=VDD, early_high=VDD, settle=0, read_margin=0, pre_up=30, pre_dn=31,
            clock_delay=50, clock_margin=40, swap_early=20, swap_late=30, swap_precharge=25,
            release_before=60, release_after=50, missing=0)


def row(**changes):
    values = NEAR | changes
    return [values[name] for name in bench.COLUMNS]


def frames_run(errors, rows, period=PERIOD):
    """A run as run_rate returns it, frame 0 (zero error) first."""
    return dict(period=period, errors=np.array([0.0] + list(errors)), rows=np.array([row()] + rows, float))


def deck_output(rows):
    return "".join(f"frame {index} " + " ".join(f"{value:g}" for value in values) + "\n"
                   for index, values in enumerate(rows)) + "detector_run_finished\n"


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


@pytest.mark.parametrize("signs, flip", [([-1, -1, -1, 1], 0.075), ([-1, 1, 1, 1], -0.075), ([-1, -1, 1, 1], 0.0)])
def test_flip_point_lies_between_the_two_calls_in_either_direction(signs, flip):
    errors = [-0.1, -0.05, 0.05, 0.1]
    assert bench.flip_point(errors, signs) == pytest.approx(flip)


def test_flip_point_needs_both_calls():
    with pytest.raises(bench.BenchError):
        bench.flip_point([-0.1, 0.1], [1, 1])


def test_sequences_put_each_small_error_after_the_largest_of_the_other_sign():
    sequence = bench.dead_zone_sequence()
    assert len(sequence) == 4 * len(bench.DEAD_ZONE_ERRORS_PS)
    for before, after in zip(sequence[0::2], sequence[1::2]):
        assert before == -np.sign(after) * 2.0
    assert sorted({abs(error) for error in sequence[1::2]}) == sorted(bench.DEAD_ZONE_ERRORS_PS)
    assert bench.sequence(["smallest"]) == [-2.0, 0.05, 2.0, -0.05]


def test_reach_sequence_falls_monotonically_through_both_signs():
    sequence = bench.reach_sequence()
    assert sequence[0] == max(bench.REACH_ERRORS_PS) and sequence[-1] == -max(bench.REACH_ERRORS_PS)
    assert np.all(np.diff(sequence) < 0)
    assert max(bench.REACH_ERRORS_PS) > bench.REACH_ROW_PS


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
    run = frames_run([1, -1, 0.5], [row(early=VDD), row(early=0.02), row(early=VDD / 2)])
    assert list(bench.cycle_signs(run, VDD)) == [1, 1, -1, 0]


def test_hold_faults_counts_early_leaving_its_level():
    held = [row(early=VDD, early_low=0.95 * VDD), row(early=0.0, early_low=0.0, early_high=0.05 * VDD)]
    assert bench.hold_faults(frames_run([1, -1], held), VDD) == 0
    moved = [row(early=VDD, early_low=0.5 * VDD), row(early=0.0, early_low=0.0, early_high=0.3 * VDD)]
    assert bench.hold_faults(frames_run([1, -1], moved), VDD) == 2


# Deck output

def test_frame_rows_known_answer():
    rows = [row(), row(early=0.0, clock_margin=17.5)]
    got = bench.frame_rows("meas lines\n" + deck_output(rows), 2)
    assert got.tolist() == rows


@pytest.mark.parametrize("text", [
    deck_output([row()]),                                       # one frame short
    deck_output([row(), row()[:-1]]),                           # a short row
    deck_output([row(), row()]).replace("frame 1", "frame 2"),  # a skipped frame
    deck_output([row(), row()]).replace(" 40 ", " x "),         # garbled
    deck_output([row(), row()]).replace("detector_run_finished", ""),  # stopped early
    deck_output([row(), row(missing=1)]),                       # a meas that found nothing
])
def test_frame_rows_refuses_missing_or_garbled_output(text):
    with pytest.raises(bench.BenchError):
        bench.frame_rows(text, 2)


# Timing

@pytest.mark.parametrize("up, dn", [(20, 31), (31, 20)])
def test_precharge_time_takes_the_slower_block_in_either_order(up, dn):
    run = frames_run([0.5, 1], [row(pre_up=up, pre_dn=dn), row()])
    assert bench.precharge_time(run, VDD) == pytest.approx(31 * PS)


def test_precharge_time_skips_frames_far_from_lock():
    slow = row(pre_up=95)
    run = frames_run([70, 0.5, 0.5], [slow, slow, row()])
    # the 70 ps frame and the one after it are left out
    assert bench.precharge_time(run, VDD) == pytest.approx(31 * PS)
    with pytest.raises(bench.BenchError):
        bench.precharge_time(frames_run([70], [row()]) | dict(errors=np.array([70.0, 70.0])), VDD)


def test_precharge_time_fails_when_a_block_never_precharges():
    with pytest.raises(bench.BenchError):
        bench.precharge_time(frames_run([0.5], [row(pre_dn=150)]), VDD)


def test_decision_timing_known_answer():
    rows = [row(clock_delay=60, clock_margin=35), row(clock_delay=64, swap_late=12), row(clock_delay=62, release_after=9)]
    timing = bench.decision_timing(frames_run([0.5, 55, -0.5], rows), VDD)
    assert timing["saff_clock_delay_ps"] == pytest.approx(62)
    assert timing["saff_clock_margin_ps"] == pytest.approx(35)
    assert timing["swap_late_margin_ps"] == pytest.approx(12)
    assert timing["release_margin_ps"] == pytest.approx(9)


@pytest.mark.parametrize("order", [1, -1])
def test_decision_timing_takes_the_least_margins_in_either_order(order):
    rows = [row(clock_margin=12, swap_early=8), row(swap_precharge=-3, release_before=7)][::order]
    timing = bench.decision_timing(frames_run([1, 2], rows), VDD)
    assert (timing["saff_clock_margin_ps"], timing["swap_early_margin_lock_ps"]) == (12, 8)
    assert (timing["swap_precharge_margin_ps"], timing["release_margin_ps"]) == (-3, 7)


def test_decision_timing_skips_errors_past_the_row_and_frame_0():
    run = frames_run([70, 0.5], [row(clock_margin=-5), row()])
    run["rows"][0, bench.column("clock_margin")] = -9
    assert bench.decision_timing(run, VDD)["saff_clock_margin_ps"] == 40
    with pytest.raises(bench.BenchError):
        bench.decision_timing(frames_run([70], [row()]), VDD)


def test_decision_timing_gives_the_swap_margins_near_lock_apart():
    timing = bench.decision_timing(frames_run([0.5, 55, -2], [row(swap_late=30), row(swap_late=-20), row()]), VDD)
    assert (timing["swap_late_margin_ps"], timing["swap_late_margin_lock_ps"]) == (-20, 30)
    with pytest.raises(bench.BenchError):
        bench.decision_timing(frames_run([20, 55], [row(), row()]), VDD)


@pytest.mark.parametrize("slow_first", [True, False])
def test_early_timing_takes_the_worst_changed_frame_in_either_order(slow_first):
    timings = [(150, 50), (120, 80)] if slow_first else [(120, 80), (150, 50)]
    rows = [row(early=VDD), row(early=0.0, settle=timings[0][0], read_margin=timings[0][1]),
            row(early=VDD, settle=timings[1][0], read_margin=timings[1][1]), row(early=VDD)]
    settle, margin = bench.early_timing(frames_run([1, -1, 1, 1], rows), VDD)
    assert (settle, margin) == (150, 50)


def test_early_timing_fails_without_a_change_or_a_crossing():
    with pytest.raises(bench.BenchError):
        bench.early_timing(frames_run([1, 1], [row(), row()]), VDD)
    with pytest.raises(bench.BenchError):
        bench.early_timing(frames_run([-1], [row(early=0.0, settle=0)]), VDD)


# Stimulus

def test_cycle_errors_move_halfway_in_cycle_0():
    assert bench.cycle_errors([2, -2], 4).tolist() == [1, 2, 2, 2, 0, -2, -2, -2]


def test_fb_leads_by_a_positive_error():
    ref, fb, errors = bench.clock_edges(PERIOD, [2.0], frame_cycles=4, settle=1)
    assert list(errors) == [0, 2]
    assert (ref - fb) / PS == pytest.approx([0, 0, 0, 0, 1, 2, 2, 2])
    assert np.diff(ref) / PS == pytest.approx(200)


def test_clock_edges_refuses_a_short_fb_low_time():
    with pytest.raises(bench.BenchError):
        bench.clock_edges(PERIOD, [-70, 70], frame_cycles=4)


def test_pwl_crosses_half_supply_at_each_edge():
    rising = np.array([500 * PS, 700.25 * PS])
    numbers = [float(word) for word in bench.pwl(rising, PERIOD, VDD).split()]
    time, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert crossings(time, volts, VDD / 2, True) == pytest.approx(rising, abs=1e-16)
    assert crossings(time, volts, VDD / 2, False)[1:] == pytest.approx(rising + PERIOD / 2, abs=1e-16)


def test_window_is_high_from_the_last_cycle_of_a_frame_to_the_first_of_the_next():
    ref, _, _ = bench.clock_edges(PERIOD, [1.0], frame_cycles=4, settle=1)
    numbers = [float(word) for word in bench.window_pwl(ref, 4, VDD).split()]
    time, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    delay = bench.WINDOW_DELAY
    assert crossings(time, volts, VDD / 2, False) == pytest.approx([ref[0] + delay, ref[4] + delay], abs=1e-16)
    assert crossings(time, volts, VDD / 2, True) == pytest.approx([ref[3] + delay, ref[7] + delay], abs=1e-16)
    assert volts[0] == VDD


def test_deck_gives_the_bench_its_stimulus():
    ref, fb, _ = bench.clock_edges(PERIOD, [0.5], frame_cycles=4)
    lines = bench.deck_text("deck", "header.spice", "cells.spice", PERIOD, ref, fb, VDD, 4, 2e-9).splitlines()
    assert lines[3] == (f".param period=2e-10 frames=2 frame_cycles=4 first_edge={ref[0]:.9e} "
                        f"stop_at=2.000000000e-09 max_step={bench.MAX_STEP:.3g} core_edge=0")
    assert lines[4].endswith('benches/detector.sp"')
    assert [line.split()[0] for line in lines if line.startswith("V_")] == ["V_ref", "V_fb", "V_window"]
    assert (bench.ROOT / "benches/detector.sp").is_file()
    slow = bench.deck_text("deck", "header.spice", "cells.spice", PERIOD, ref, fb, VDD, 4, 2e-9, core_edge=True)
    assert slow.splitlines()[3].endswith(" core_edge=1")


def test_pin_edges_reads_the_one_edges_line():
    assert bench.pin_edges("edges 3.3 8.1 24.2\n") == [3.3, 8.1, 24.2]
    with pytest.raises(bench.BenchError):
        bench.pin_edges("no edges here\n")
    with pytest.raises(bench.BenchError):
        bench.pin_edges("edges 3.3 -1 24.2\n")


# Bookkeeping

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
