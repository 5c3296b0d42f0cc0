import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import detector_bench as bench  # noqa: E402
from waveform import crossings  # noqa: E402

PS = 1e-12
VDD = 0.7


def clock_trace(time, rising, period, edge=2 * PS, vdd=VDD):
    """A clock that is high for half a period after each rising 50 % point."""
    values = np.zeros_like(time)
    for moment in rising:
        up = np.clip((time - moment) / edge + 0.5, 0, 1)
        down = np.clip((time - moment - period / 2) / edge + 0.5, 0, 1)
        values = np.maximum(values, up - down)
    return values * vdd


def falling_node(time, falls, delay, edge=2 * PS, vdd=VDD):
    """A node that falls a fixed delay after each moment and rises again 60 ps later."""
    values = np.full_like(time, vdd)
    for moment in falls:
        start = moment + delay
        down = np.clip((time - start) / edge + 0.5, 0, 1)
        up = np.clip((time - start - 60 * PS) / edge + 0.5, 0, 1)
        values = np.minimum(values, (1 - down + up) * vdd)
    return values


def synthetic_run(delays, period=250 * PS, cycles=3):
    """REF and FB in phase, each PFD node settling its own delay after the falling edges."""
    ref_edges = np.array([400 * PS + index * period for index in range(cycles)])
    time = np.arange(0, ref_edges[-1] + 2 * period, 0.05 * PS)
    falls = ref_edges + period / 2
    traces = {"ref": clock_trace(time, ref_edges, period), "fb": clock_trace(time, ref_edges, period)}
    for node, delay in delays.items():
        traces[node] = falling_node(time, falls, delay)
    return dict(period=period, ref_edges=ref_edges, errors=np.zeros(cycles), time=time, traces=traces)


PRECHARGE_NODES = ("x_pfd.up_seen", "x_pfd.dn_seen", "x_pfd.up_ended", "x_pfd.dn_ended")


# Decisions

def test_dead_zone_is_smallest_magnitude_all_right():
    errors = np.array([0.25, -0.25, 0.5, -0.5, 1, -1, 2, -2])
    right = np.sign(errors)
    assert bench.dead_zone(errors, right) == 0.25
    wrong_small = right.copy()
    wrong_small[1] = 1
    assert bench.dead_zone(errors, wrong_small) == 0.5
    wrong_one = right.copy()
    wrong_one[5] = 0
    assert bench.dead_zone(errors, wrong_one) == 2


def test_dead_zone_catches_swapped_sign():
    errors = np.array([0.25, -0.25, 2, -2])
    assert bench.dead_zone(errors, -np.sign(errors)) is None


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


def test_level_at_reads_clean_levels_only():
    time = np.linspace(0, 100 * PS, 101)
    early = np.interp(time, [0, 40 * PS, 60 * PS, 100 * PS], [0, 0, VDD, VDD])
    assert list(bench.level_at(time, early, [10 * PS, 50 * PS, 90 * PS], VDD)) == [-1, 0, 1]
    with pytest.raises(bench.BenchError):
        bench.level_at(time, early, [150 * PS], VDD)


def test_cycle_signs_reads_each_decision_at_the_next_falling_edge():
    period = 250 * PS
    ref_edges = np.array([300 * PS + index * period for index in range(3)])
    time = np.arange(0, ref_edges[-1] + 2 * period, 0.1 * PS)
    ref = clock_trace(time, ref_edges, period)
    # decisions 1, 0, 1 settle 40 ps after each REF falling edge
    levels = [1, 0, 1]
    early = np.zeros_like(time)
    for moment, level in zip(ref_edges + period / 2 + 40 * PS, levels):
        early = np.where(time >= moment, level * VDD, early)
    run = dict(period=period, ref_edges=ref_edges, time=time, traces={"ref": ref, "early": early})
    assert list(bench.cycle_signs(run, VDD)) == [1, -1, 1]


def test_cycle_signs_needs_every_ref_edge():
    period = 250 * PS
    ref_edges = np.array([300 * PS + index * period for index in range(3)])
    time = np.arange(0, ref_edges[-1] + 2 * period, 0.1 * PS)
    ref = clock_trace(time, ref_edges[:2], period)
    run = dict(period=period, ref_edges=ref_edges, time=time, traces={"ref": ref, "early": ref})
    with pytest.raises(bench.BenchError):
        bench.cycle_signs(run, VDD)


# Precharge time

def test_precharge_time_known_answer():
    delays = {node: 10 * PS for node in PRECHARGE_NODES}
    delays["x_pfd.up_ended"] = 30 * PS
    assert bench.precharge_time(synthetic_run(delays), VDD) == pytest.approx(30 * PS + 0.8 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("slow", PRECHARGE_NODES)
def test_precharge_time_picks_the_slowest_node(slow):
    delays = {node: 12 * PS for node in PRECHARGE_NODES}
    delays[slow] = 25 * PS
    assert bench.precharge_time(synthetic_run(delays), VDD) == pytest.approx(25.8 * PS, abs=0.3 * PS)


def test_precharge_time_fails_when_a_node_never_precharges():
    delays = {node: 10 * PS for node in PRECHARGE_NODES}
    run = synthetic_run(delays)
    run["traces"]["x_pfd.dn_seen"] = np.full_like(run["time"], VDD)
    with pytest.raises(bench.BenchError):
        bench.precharge_time(run, VDD)


def test_precharge_time_skips_cycles_far_from_lock():
    delays = {node: 10 * PS for node in PRECHARGE_NODES}
    run = synthetic_run(delays, cycles=4)
    run["errors"] = np.array([0.0, 0.0, 70.0, 0.0])
    time, slow = run["time"], run["traces"]["x_pfd.up_ended"]
    # the node misses its precharge in the cycle with the 70 ps error
    after = run["ref_edges"][1] + run["period"] / 2 + 5 * PS
    window = (time > after) & (time < after + 100 * PS)
    run["traces"]["x_pfd.up_ended"] = np.where(window, VDD, slow)
    assert bench.precharge_time(run, VDD) == pytest.approx(10.8 * PS, abs=0.3 * PS)
    run["errors"] = np.full(4, 70.0)
    with pytest.raises(bench.BenchError):
        bench.precharge_time(run, VDD)


def test_precharge_time_starts_at_the_later_input():
    delays = {node: 10 * PS for node in PRECHARGE_NODES}
    run = synthetic_run(delays)
    late_fb = run["ref_edges"] + 5 * PS
    run["traces"]["fb"] = clock_trace(run["time"], late_fb, run["period"])
    assert bench.precharge_time(run, VDD) == pytest.approx(5.8 * PS, abs=0.3 * PS)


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
    # FB low time where a +E cycle follows a -E cycle with no zero-error cycle between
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


def test_deck_saves_every_probe():
    ref, fb, _ = bench.clock_edges(250 * PS, [0.5])
    text = bench.deck_text("deck", "header.spice", "cells.spice", 250 * PS, ref, fb, VDD, 1e-9, "run.data")
    save = [line.split()[1:] for line in text.splitlines() if line.startswith(".save")]
    assert save == [[f"v({name})" for name in bench.PROBES]]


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
    with pytest.raises(bench.BenchError):
        bench.transistor_count(netlist, ["saff"])


def test_worst_of_either_order():
    assert bench.worst_of({"a": 30.0, "b": 20.0}) == ("a", 30.0)
    assert bench.worst_of({"a": 20.0, "b": 30.0}) == ("b", 30.0)
    with pytest.raises(bench.BenchError):
        bench.worst_of({})
    with pytest.raises(bench.BenchError):
        bench.worst_of({"a": float("nan")})


# Run checks

def test_check_log_needs_the_end_of_the_run():
    data = {"time": np.array([0.0, 1e-9])}
    bench.check_log("detector_run_finished\n", 1e-9, data)
    with pytest.raises(bench.BenchError):
        bench.check_log("no marker\n", 1e-9, data)
    with pytest.raises(bench.BenchError):
        bench.check_log("detector_run_finished\n", 2e-9, data)
    with pytest.raises(bench.BenchError):
        bench.check_log("Error: timestep too small\ndetector_run_finished\n", 1e-9, data)


def test_garbled_waveform_fails(tmp_path):
    garbled = tmp_path / "run.data"
    garbled.write_text("time v(ref)\n0 0\n1e-12 x\n")
    with pytest.raises(Exception):
        bench.read_wrdata(garbled)
    with pytest.raises(Exception):
        bench.read_wrdata(tmp_path / "missing.data")
