import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench as fit  # noqa: E402

PS = 1e-12
VDD = 0.7


def pulse_trace(time, ups, downs, edge=2 * PS):
    """High from each up to the matching down, with linear edges about each 50 % point."""
    values = np.zeros_like(time)
    for up, down in zip(ups, downs):
        rise = np.clip((time - up) / edge + 0.5, 0, 1)
        fall = np.clip((time - down) / edge + 0.5, 0, 1)
        values = np.maximum(values, rise - fall)
    return values * VDD


def line_run(delays, receiver=12 * PS, glitch_at=None):
    """Synthetic CLKI and line output for the schedule of the given delays."""
    rises, changes = fit.line_schedule([delay + 60 * PS for delay in delays])
    falls = [change + fit.CODE_SETTLE for change in changes]
    time = np.arange(0, falls[-1] + 300 * PS, 0.25 * PS)
    ins = np.array(rises) + receiver
    line_in = pulse_trace(time, ins, np.array(falls) + receiver)
    ups, downs = ins + np.array(delays), np.array(falls) + receiver + np.array(delays)
    if glitch_at is not None:
        ups, downs = np.sort(np.append(ups, glitch_at + 10 * PS)), np.sort(np.append(downs, glitch_at))
    return time, line_in, pulse_trace(time, ups, downs), rises, changes


# Line table

def test_line_delays_known_answer():
    delays = [30 * PS, 95 * PS, 40 * PS, 170 * PS]
    time, line_in, line_out, rises, changes = line_run(delays)
    found = fit.line_delays(time, line_in, line_out, VDD, rises, changes)
    assert found == pytest.approx(delays, abs=0.01 * PS)


def test_line_delays_glitch_at_code_change_fails():
    delays = [30 * PS, 95 * PS, 40 * PS]
    _, _, _, _, changes = line_run(delays)
    time, line_in, line_out, rises, changes = line_run(delays, glitch_at=changes[1] + 20 * PS)
    with pytest.raises(fit.FitError, match="output rises"):
        fit.line_delays(time, line_in, line_out, VDD, rises, changes)


def test_line_delays_edge_inside_at_code_change_fails():
    delays = [30 * PS, 95 * PS, 40 * PS]
    time, line_in, line_out, rises, changes = line_run(delays)
    early = list(changes)
    early[1] = rises[1] + 50 * PS
    with pytest.raises(fit.FitError, match="pulse 1 is still inside"):
        fit.line_delays(time, line_in, line_out, VDD, rises, early)


def test_line_delays_missing_pulse_fails():
    delays = [30 * PS, 95 * PS, 40 * PS]
    time, line_in, line_out, rises, changes = line_run(delays)
    line_out[time > changes[1]] = 0
    with pytest.raises(fit.FitError, match="for 3 points"):
        fit.line_delays(time, line_in, line_out, VDD, rises, changes)


def test_code_sources_move_only_changed_bits():
    lines = fit.code_sources([(0, 0), (5, 63), (4, 63)], [1e-9, 2e-9])
    pins = {line.split()[0]: line for line in lines}
    assert pins["Vc0"] == "Vc0 c0 0 pwl(0 0 1e-09 0 1.015e-09 {vdd} 2e-09 {vdd} 2.015e-09 0)"
    assert pins["Vc1"] == "Vc1 c1 0 pwl(0 0)"
    assert pins["Vc2"] == "Vc2 c2 0 pwl(0 0 1e-09 0 1.015e-09 {vdd})"
    assert pins["Vf5"] == "Vf5 f5 0 pwl(0 0 1e-09 0 1.015e-09 {vdd})"


# Tap settling

def test_settle_schedule_keeps_each_load_apart():
    moves, rises, falls, ends = fit.settle_schedule(1e-9, 80 * PS, 2)
    assert moves == pytest.approx([1e-9, 1e-9 + 50 * PS + 260 * PS])
    assert rises == pytest.approx([move + fit.CODE_SETTLE for move in moves])
    # CLK falls SETTLE_HIGH after the slowest rising edge has left, and the pins move once the fall has
    assert np.subtract(falls, rises) == pytest.approx([180 * PS] * 2)
    assert ends == pytest.approx([moves[1], falls[1] + 80 * PS])


def tap_run(settle, extra_rise=False):
    """Output rising 60 ps into each of two windows, and two tap nodes, the slower settling a given time after it."""
    time = np.arange(0, 1000 * PS, 0.25 * PS)
    rises, ends = [100 * PS, 600 * PS], [500 * PS, 1000 * PS]
    ups = sorted([rise + 60 * PS for rise in rises] + ([400 * PS] if extra_rise else []))
    line_out = pulse_trace(time, ups, [up + 20 * PS if up == 400 * PS else up + 150 * PS for up in ups])
    first, second = rises[0] + 60 * PS, rises[1] + 60 * PS
    fast = pulse_trace(time, [first + 5 * PS], [second + 5 * PS], edge=4 * PS)
    slow = VDD - pulse_trace(time, [first + settle[0]], [second + settle[1]], edge=4 * PS)
    return time, line_out, [fast, slow], rises, ends


def test_tap_settle_is_the_slowest_node_of_either_load():
    time, line_out, taps, rises, ends = tap_run((30 * PS, 41 * PS))
    # the 4 ps edge crosses 10 % of the supply from its far end 1.6 ps after its middle
    assert fit.tap_settle(time, line_out, taps, VDD, rises, ends) == pytest.approx(42.6 * PS, abs=0.3 * PS)


def test_tap_settle_needs_one_output_rise_and_a_moving_tap():
    time, line_out, taps, rises, ends = tap_run((30 * PS, 41 * PS), extra_rise=True)
    with pytest.raises(fit.FitError, match="2 output rises"):
        fit.tap_settle(time, line_out, taps, VDD, rises, ends)
    time, line_out, taps, rises, ends = tap_run((30 * PS, 41 * PS))
    with pytest.raises(fit.FitError, match="no tap node moved"):
        fit.tap_settle(time, line_out, [np.zeros_like(time)], VDD, rises, ends)


# LATE sampler

def test_late_threshold_is_midway_at_the_flip():
    lags = np.arange(-3, 49, 3) * PS
    late = (lags > 22 * PS).astype(int)
    assert fit.late_threshold(lags, late) == pytest.approx(22.5 * PS)
    assert fit.late_threshold(lags, (lags > 30 * PS).astype(int)) == pytest.approx(31.5 * PS)


@pytest.mark.parametrize("late", [[0, 0, 1, 0, 1, 1], [0, 0, 0, 0, 0, 0], [1, 1, 0, 0, 0, 0], [1, 1, 1, 1, 1, 1]])
def test_late_threshold_needs_one_rising_flip(late):
    with pytest.raises(fit.FitError):
        fit.late_threshold(np.arange(6) * 3 * PS, late)


# Divider, decodes and rank

def test_rise_delays_reach_back_to_the_last_clock_edge():
    clock = np.arange(10) * 250 * PS
    ends = np.array([30, 780, 1532]) * PS
    assert fit.rise_delays(clock, ends, 125 * PS, "DIVCLK") == pytest.approx(np.array([30, 30, 32]) * PS)
    with pytest.raises(fit.FitError, match="WINDOW"):
        fit.rise_delays(clock, np.array([30, 900]) * PS, 125 * PS, "WINDOW")
    with pytest.raises(fit.FitError):
        fit.rise_delays(clock, np.array([-5]) * PS, 125 * PS, "rank")


TIMING = """* Controller clock latency and UPDATE arrival
.param controller_latency_min_slow=87.15p controller_latency_max_slow=109.27p update_arrival_slow=276.52p
.param controller_latency_min_typical=59.09p controller_latency_max_typical=73.84p update_arrival_typical=180.76p
.param controller_latency_min_fast=43.14p controller_latency_max_fast=53.93p update_arrival_fast=127.61p
"""


def test_controller_delay_follows_the_supply(tmp_path):
    path = tmp_path / "controller_timing.sp"
    path.write_text(TIMING)
    assert fit.controller_delay(path, 0.665) == pytest.approx(276.52)
    assert fit.controller_delay(path, 0.70) == pytest.approx(180.76)
    assert fit.controller_delay(path, 0.735) == pytest.approx(127.61)
    path.write_text(TIMING.replace("update_arrival_fast=127.61p", "update_arrival_fast=x"))
    with pytest.raises(fit.FitError, match="update_arrival_fast"):
        fit.controller_delay(path, 0.735)
    path.write_text(TIMING + TIMING)
    with pytest.raises(fit.FitError, match="2 values"):
        fit.controller_delay(path, 0.70)
    with pytest.raises(OSError):
        fit.controller_delay(tmp_path / "absent.sp", 0.70)


def test_controller_delay_of_the_committed_flow():
    assert 50 < fit.controller_delay(fit.ROOT / "flow/controller_timing.sp", 0.70) < 400


# Detector

RAMPS = np.array([0, 1.0, 0.3, 0.1, -0.1, -0.3, -1.0, -0.3, -0.1, 0.1, 0.3, 1.0])


def decide(errors, offset, dead_zone, first=1):
    """EARLY of an ideal detector that keeps its last decision inside the dead zone."""
    signs, last = [], first
    for error in errors:
        if abs(error - offset) >= dead_zone:
            last = 1 if error > offset else -1
        signs.append(last)
    return np.array(signs)


def test_zero_crossing_known_offset():
    offset, dead_zone = fit.zero_crossing(RAMPS, decide(RAMPS, 0.2, 0))
    assert offset == pytest.approx(0.2)
    assert dead_zone == pytest.approx(0)
    offset, _ = fit.zero_crossing(RAMPS, decide(RAMPS, -0.2, 0))
    assert offset == pytest.approx(-0.2)


def test_zero_crossing_dead_zone():
    offset, dead_zone = fit.zero_crossing(RAMPS, decide(RAMPS, 0, 0.2))
    assert offset == pytest.approx(0)
    assert dead_zone == pytest.approx(0.2)


def test_the_bench_sweep_places_offset_and_dead_zone():
    # the settling frame sits at zero source error, so FB trails at the pins by the driver's lag
    sweep = fit.pin_errors([0.0, *(np.add(fit.DETECTOR_ERRORS_PS, 9.0))], 9.0)
    assert sweep[0] == pytest.approx(-9.0)
    for offset in (1.2, 0.8, 2.8):
        assert fit.zero_crossing(sweep, decide(sweep, offset, 0)) == pytest.approx((offset, 0))
    assert fit.zero_crossing(sweep, decide(sweep, 1.2, 0.4)) == pytest.approx((1.2, 0.4))


def test_blind_time_from_the_largest_lag_decided_right():
    lags = fit.BLIND_LAGS_PS
    assert fit.blind_time(200, lags, [-1] * len(lags)) == pytest.approx(100 - lags[-1])
    assert fit.blind_time(200, lags, [-1, -1, 1, -1, 1]) == pytest.approx(100 - lags[1])
    assert fit.blind_time(200, lags, [1] * len(lags)) == pytest.approx(100)
    with pytest.raises(fit.FitError, match="rising lags"):
        fit.blind_time(200, lags[::-1], [-1] * len(lags))


def test_the_fast_sweep_only_lengthens_fb_low():
    # each frame's cycle 0 moves halfway, and FB must stay low 55 ps at 5.0 GHz
    errors = [1.2 + error for error in fit.DECIDE_ERRORS_PS] + [-lag for lag in fit.BLIND_LAGS_PS]
    ref, fb, _ = fit.detector_bench.clock_edges(1e-9 / fit.BLIND_RATE_GHZ, np.add(errors, 9.0))
    assert np.min(np.diff(fb)) - 100 * PS >= fit.detector_bench.FB_LOW_PS * PS


def test_pin_errors_take_the_lag_off_the_source_lead():
    assert fit.pin_errors([10.5, 8.0], 9.0) == pytest.approx([1.5, -1.0])
    assert fit.pin_errors([10.5, 8.0], -9.0) == pytest.approx([19.5, 17.0])


def test_zero_crossing_swapped_sign_fails():
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.zero_crossing(RAMPS, -decide(RAMPS, 0, 0))


def test_zero_crossing_needs_both_flips():
    with pytest.raises(fit.FitError, match="never flips"):
        fit.zero_crossing(RAMPS[1:7], decide(RAMPS[1:7], 0, 0))


def test_zero_crossing_undecided_cycle_fails():
    signs = decide(RAMPS, 0, 0)
    signs[4] = 0
    with pytest.raises(fit.FitError, match="between levels"):
        fit.zero_crossing(RAMPS, signs)


# Parameter file

def params():
    return {key: float(index) / 4 for index, key in enumerate(fit.KEYS)}


def test_write_params_puts_every_key_once_in_order(tmp_path):
    path = tmp_path / "model.params"
    fit.write_params(params(), path, "the model bench", "ss")
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by the model bench at corner ss"
    assert [line.split() for line in lines[1:]] == [[key, f"{value:.4f}"] for key, value in params().items()]


@pytest.mark.parametrize("value", [None, float("nan"), float("inf")])
def test_write_params_needs_every_value(tmp_path, value):
    values = params()
    if value is None:
        del values["tap_settle_ps"]
    else:
        values["tap_settle_ps"] = value
    with pytest.raises(fit.FitError, match="tap_settle_ps"):
        fit.write_params(values, tmp_path / "model.params", "the model bench", "tt")


# Decks

def test_simulate_puts_params_before_the_bench_and_saves_around_the_run(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(fit.spicerun, "run", lambda text, folder, name, minutes: decks.append(text))
    env = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "folder": tmp_path}
    fit.simulate(env, "held", "loop.sp", {"controller": 1}, ["Vx x 0 0"], ["v(a)", "v(b)"], ["tran 1p 1n"])
    lines = decks[0].splitlines()
    bench = f'.include "{fit.ROOT / "benches/loop.sp"}"'
    assert lines.index(".param controller=1") < lines.index(bench) < lines.index("Vx x 0 0")
    assert lines.index("save v(a) v(b)") < lines.index("tran 1p 1n") < lines.index("wrdata held.txt v(a) v(b)")
    assert (fit.ROOT / "benches/loop.sp").is_file()


# Model runs

STAND_IN = """`timescale 1ps / 1fs
module model_run;
  initial begin
    $display("lock_time_us = 0.25");
    if ($test$plusargs("broken")) $fatal(1, "broken");
    $display("assertion_failures = 0");
    $finish(0);
  end
endmodule
"""


def test_run_model_reads_figures_and_fails_on_missing_or_fatal(tmp_path):
    source = tmp_path / "stand_in.sv"
    source.write_text(STAND_IN)
    runner = tmp_path / "model_run.vvp"
    assert subprocess.run(["iverilog", "-g2012", "-o", str(runner), str(source)]).returncode == 0
    figures = fit.run_model(runner, "none", "reset_lock", wanted=["lock_time_us"])
    assert figures == {"lock_time_us": 0.25, "assertion_failures": 0}
    with pytest.raises(fit.FitError, match="rates_locked"):
        fit.run_model(runner, "none", "rates", wanted=["rates_locked"])
    with pytest.raises(fit.FitError, match="failed"):
        fit.run_model(runner, "none", "reset_lock", "+broken", wanted=["lock_time_us"])


# Fit shared between the model and the loop benches

CELLS = (Path(__file__).resolve().parent / "cases/fit_cells.sp").read_text()
TOLD = {"SIGNOFF_CORNER": "ss", "SIGNOFF_CWIRE": "1.5e-16"}


def key_of(tmp_path, text, told=TOLD, header="* header\n.param vdd=0.665\n"):
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "header.spice").write_text(header)
    return fit.fit_key(tmp_path / "header.spice", tmp_path / "cells.spice", told)


def test_fit_key_same_cells_in_other_order_and_company(tmp_path):
    blocks = CELLS.split(".subckt ")
    reordered = ".subckt ".join([blocks[0], *reversed(blocks[1:-1]), blocks[-1]])
    if not reordered.endswith("\n"):
        reordered += "\n"
    assert key_of(tmp_path, CELLS) == key_of(tmp_path, reordered)
    # a cell that no fitted cell instantiates leaves the key alone
    assert key_of(tmp_path, CELLS) == key_of(tmp_path, CELLS.replace("C1 m VSS 1f", "C1 m VSS 2f"))


def test_fit_key_follows_what_the_fit_reads(tmp_path):
    base = key_of(tmp_path, CELLS)
    # a device of a cell instantiated inside the fitted cells
    assert key_of(tmp_path, CELLS.replace("nfin=2", "nfin=3")) != base
    assert key_of(tmp_path, CELLS, told=TOLD | {"SIGNOFF_CWIRE": "3e-16"}) != base
    assert key_of(tmp_path, CELLS, header="* header\n.param vdd=0.735\n") != base


def test_fit_key_missing_cell_fails(tmp_path):
    with pytest.raises(fit.FitError, match="saff"):
        key_of(tmp_path, CELLS.replace(".subckt saff", ".subckt saff_other"))


def test_shared_fit_runs_each_part_once(tmp_path, monkeypatch):
    calls = []

    def part(name):
        return lambda env, cpu: calls.append((env["folder"].parent.name, name)) or {f"{name}_ps": 1.0}

    monkeypatch.setattr(fit, "PARTS", {name: (part(name), ("receiver",)) for name in ("line", "detector")})
    monkeypatch.setattr(fit, "KEYS", ["line_ps", "detector_ps", "line_offset_ps", "controller_delay_ps"])
    monkeypatch.setattr(fit, "controller_delay", lambda path, vdd: 30.0)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "header.spice").write_text("* header\n")
    envs = []
    for bench in ("model", "loop"):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        envs.append(dict(folder=folder, corner="tt", header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                         vdd=0.7))
    wanted = {"line_ps": 1.0, "detector_ps": 1.0, "line_offset_ps": 0.0, "controller_delay_ps": 30.0}
    assert fit.shared_fit(envs[0], {}) == (wanted, 0)
    assert fit.shared_fit(envs[1], {}) == (wanted, 1)
    assert calls == [("model", "line"), ("model", "detector")]


def test_part_held_by_another_bench_is_left_for_later(tmp_path, monkeypatch):
    import fcntl
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    env = part_env(tmp_path, tmp_path / "spec" / "loop" / "tt", CELLS)
    name = f"{env['corner']}_line_{fit.fit_key(env['header'], env['netlist'], fit.told_settings(), ('receiver',))}"
    with open(fit.fits_folder(env) / f"{name}.lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        assert fit.fit_part(env, {}, "line", lambda env, cpu: {"x": 1.0}, ("receiver",), blocking=False) is None
    assert fit.fit_part(env, {}, "line", lambda env, cpu: {"x": 2.0}, ("receiver",), blocking=False) == {"x": 2.0}


def part_env(tmp_path, folder, text):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)
    (folder / "header.spice").write_text("* header\n")
    return dict(folder=folder, corner="ss", header=folder / "header.spice", netlist=folder / "cells.spice")


def test_fault_run_reads_only_the_parts_it_leaves_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    measured = []

    def measure(value):
        return lambda env, cpu: measured.append((env["folder"], value)) or {"figure": value}

    clean = part_env(tmp_path, tmp_path / "spec" / "model" / "ss", CELLS)
    assert fit.fit_part(clean, {}, "line", measure(1.0), ("half_line",)) == {"figure": 1.0}
    assert fit.fit_part(clean, {}, "detector", measure(2.0), ("saff",)) == {"figure": 2.0}

    # the fault patches the half-line: its part is simulated again, the detector's is read
    patched = CELLS.replace(".subckt half_line A Z VDD VSS\nx1", ".subckt half_line A Z VDD VSS\nC9 Z VSS 1f\nx1")
    assert patched != CELLS
    fault = part_env(tmp_path, tmp_path / "faults" / "planted" / "run" / "spec" / "model" / "ss", patched)
    reused = []
    assert fit.fit_part(fault, {}, "line", measure(5.0), ("half_line",), reused) == {"figure": 5.0}
    assert fit.fit_part(fault, {}, "detector", measure(6.0), ("saff",), reused) == {"figure": 2.0}
    assert reused == ["detector"]
    assert [value for _, value in measured] == [1.0, 2.0, 5.0]

    # a part stored by the fault's run is never read by the clean run
    other = part_env(tmp_path, tmp_path / "spec" / "loop" / "ss", patched)
    assert fit.fit_part(other, {}, "line", measure(7.0), ("half_line",)) == {"figure": 7.0}


def test_fit_cells_are_the_model_benchs():
    import tomllib
    config = tomllib.loads((Path(fit.ROOT) / "signoff/strobe.toml").read_text())
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == "model")
    assert sorted(fit.FIT_CELLS) == sorted(cells)


def test_every_fitted_cell_is_in_a_part_key():
    # a cell in no part's key could be patched by a fault and still be read from the clean run's fits
    keyed = {cell for _, cells in fit.PARTS.values() for cell in cells}
    assert set(fit.FIT_CELLS) <= keyed
