import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_budget as bench  # noqa: E402
import spicerun  # noqa: E402
import waveform  # noqa: E402

PS = 1e-12
FC = 1e-15


# Jitter from sensitivity and density

def test_white_jitter_known_answer():
    # 1e4 s/C for 10 ps against 4e-24 A^2/Hz one-sided: 1e8 * 1e-11 * 2e-24 = 2e-27 s^2, 44.72 fs
    step = 0.01 * PS
    sensitivity = np.where(np.arange(0, 30 * PS, step) < 10 * PS, 1e4, 0.0)
    white, flicker = bench.jitter(step, sensitivity, 0 * sensitivity, np.full(sensitivity.size, 4e-24),
                                  np.zeros(sensitivity.size))
    assert math.sqrt(white) == pytest.approx(44.72e-15, rel=0.01)
    assert flicker == 0


def test_flicker_jitter_known_answer():
    # constant over the edge: (1e4 * 1e-11 * 1e-8)^2 * ln(e) = 1e-30 s^2
    step = 0.01 * PS
    sensitivity = np.where(np.arange(0, 30 * PS, step) < 10 * PS, 1e4, 0.0)
    _, flicker = bench.jitter(step, sensitivity, 0 * sensitivity, np.zeros(sensitivity.size),
                              np.full(sensitivity.size, 1e-16), band=(1.0, math.e))
    assert math.sqrt(flicker) == pytest.approx(1e-15, rel=0.01)


def test_current_between_equally_sensitive_nodes_moves_nothing():
    sensitivity = np.full(100, 1e4)
    white, flicker = bench.jitter(PS, sensitivity, sensitivity, np.full(100, 1e-23), np.full(100, 1e-16))
    assert white == 0 and flicker == 0


# Edges and sensitivities

def test_cubic_edges_beat_linear_on_coarse_samples():
    time = np.arange(0, 100 * PS, 1.25 * PS)
    values = 0.35 * (1 + np.tanh((time - 40.3 * PS) / (4 * PS)))
    assert bench.edge_times(time, values, 0.35, True) == pytest.approx([40.3 * PS], abs=0.005 * PS)
    assert bench.edge_times(time, values, 0.35, False).size == 0


def test_stage_edges_follow_the_path_either_way(tmp_path):
    time = np.arange(0, 500 * PS, 0.5 * PS)
    period = 250 * PS

    def square(delay, inverted):
        phase = ((time - 10 * PS - delay) % period) < period / 2
        return np.clip(np.where(phase != inverted, 0.7, 0.0), 0, 0.7)

    path = np.column_stack([time, square(0, False), square(6 * PS, True), square(13 * PS, False)])
    file = tmp_path / "path.txt"
    np.savetxt(file, path, header="time clk a b", comments="")
    origins, table, _ = bench.stage_edges(file, 0.35)
    assert origins == pytest.approx([10 * PS, 260 * PS], abs=0.6 * PS)
    assert table[0, 1:] == pytest.approx([6 * PS, 13 * PS], abs=0.6 * PS)


def test_kick_share_sign_and_upstream_shift_removed():
    table = np.tile(np.arange(16) * 6 * PS, (4, 1))
    # cycle 3: the early kick delays column 2 on by 0.1 ps, the late one advances column 9 on by 0.04 ps
    table[3, 2:] += 0.1 * PS
    table[3, 9:] -= 0.04 * PS
    rows = [(3, 0, 0.0, 0.01 * FC, 0, 4), (3, 1, 0.0, 0.01 * FC, 7, 11)]
    values = bench.sensitivities(rows, table, slice(1, 3))
    assert values == pytest.approx([0.1 * PS / (0.01 * FC), -0.04 * PS / (0.01 * FC)])


def test_kick_share_needs_its_edges():
    table = np.tile(np.arange(16) * 6 * PS, (4, 1))
    table[3, 11] = np.nan
    with pytest.raises(bench.NoiseError):
        bench.sensitivities([(3, 0, 0.0, FC, 7, 11)], table, slice(1, 3))
    with pytest.raises(bench.NoiseError):
        bench.sensitivities([(7, 0, 0.0, FC, 7, 11)], table, slice(1, 3))


def test_kicks_sharing_a_cycle_are_read_apart():
    reference = np.arange(16) * 6 * PS
    rows = bench.schedule(reference)
    assert len(rows) == (len(bench.NODES) + len(bench.DOUBLED)) * bench.PHASES
    assert min(row[0] for row in rows) == bench.QUIET_CYCLES
    for cycle in {row[0] for row in rows}:
        spans = sorted(row[4:] for row in rows if row[0] == cycle)
        assert all(earlier[1] <= later[0] for earlier, later in zip(spans, spans[1:]))
    for _, node, phase, _, first, last in rows:
        # read from two stages up, or from a column that crossed before the kick
        stage = bench.NODES[node][1]
        assert 0 <= first < last == min(stage + 2, 15)
        assert first <= max(stage - 2, 0) or reference[first] < phase - bench.PASSED
    # no fewer cycles can hold the kicks that span the busiest gap between two columns
    busiest = max(sum(1 for row in rows if row[4] <= gap < row[5]) for gap in range(15))
    assert max(row[0] for row in rows) + 1 - bench.QUIET_CYCLES == busiest


def test_kick_corners_must_be_time_points():
    middles = np.array([10 * PS, 20 * PS])
    time = np.sort(np.r_[np.arange(0, 30 * PS, 1.25 * PS), middles, middles - 0.5 * PS, middles + 0.5 * PS])
    assert bench.missed_corners(time, middles).size == 0
    # a step from 19.5 to 21.25 ps passes the second kick's middle and end
    stepped = time[(time < 19.6 * PS) | (time > 20.6 * PS)]
    assert bench.missed_corners(stepped, middles) == pytest.approx([20 * PS, 20.5 * PS])


# Devices and their noise

def test_devices_are_flattened_with_hierarchical_nets():
    netlist = (".subckt inv A Y VDD VSS\nNMP Y A VDD VDD pmos_lvt l=20n nfin=4\nNMN Y A VSS VSS nmos_lvt nfin=3\n"
               ".ends inv\n.subckt pair IN OUT VDD VSS\nX_1 IN mid VDD VSS inv\nX_2 mid OUT VDD VSS inv\n.ends pair\n")
    found = bench.devices(netlist, "V1 a 0 1\nX_top a b vdd 0 pair\n")
    assert ("x_top.x_1.nmn", "x_top.mid", "a", "0", "nmos_lvt", 3) in found
    assert ("x_top.x_2.nmp", "b", "x_top.mid", "vdd", "pmos_lvt", 4) in found
    assert len(found) == 4


def grid_log(side=3, vdd=0.7, low=2e-12, high=1e-12):
    lines = [f"point {vdd * i / (side - 1):g} {vdd * j / (side - 1):g} " + f"{low:g} {high:g} " * 4
             for i in range(side) for j in range(side)]
    return "\n".join(lines) + "\n"


def test_noise_grid_splits_white_and_flicker():
    grids = bench.noise_grid(grid_log(), 0.7)
    white, flicker = grids["pmos_rvt"]
    # 4e-24 at 1 MHz and 1e-24 at 100 GHz: flicker 3e-24 * 1e6, white the rest
    assert flicker[1, 1] == pytest.approx(3e-18, rel=1e-3)
    assert white[1, 1] == pytest.approx(1e-24 - 3e-18 / 1e11, rel=1e-3)
    assert bench.bilinear(white, np.array([0.175]), np.array([0.35]), 0.7) == pytest.approx(white[0, 1], rel=1e-6)


def test_noise_grid_refuses_missing_or_garbled_output():
    with pytest.raises(bench.NoiseError):
        bench.noise_grid("", 0.7)
    with pytest.raises(bench.NoiseError):
        bench.noise_grid(grid_log(vdd=0.665), 0.7)
    with pytest.raises(bench.NoiseError):
        bench.noise_grid("\n".join(grid_log().splitlines()[:-1]), 0.7)
    with pytest.raises(spicerun.SpiceError):
        bench.noise_grid(grid_log().replace("2e-12", "nan?"), 0.7)


def test_missing_path_file_fails(tmp_path):
    with pytest.raises(waveform.WaveError):
        bench.stage_edges(tmp_path / "path.txt", 0.35)
