#!/usr/bin/env python3
"""Noise bench: slave path random jitter, an estimate from kick sensitivities and device noise."""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PS, FS, FC = 1e-12, 1e-15, 1e-15

# kicked node, its stage on the path, and a charge of about 20 mV on the node (fC)
NODES = [("x_rx.mid", 1, 0.02), ("x_rx.out_stack", 2, 0.02), ("clki", 2, 0.03), ("x_slave.x_input.mid", 3, 0.02),
         ("x_slave.fwd0", 3, 0.02), ("x_slave.fwd1", 4, 0.02), ("x_slave.fwd2", 5, 0.02),
         ("x_slave.x_e2.turn", 6, 0.02), ("x_slave.x_e2.back_s", 7, 0.02), ("x_slave.back2", 7, 0.02),
         ("x_slave.x_e1.back_s", 8, 0.02), ("x_slave.back1", 8, 0.02), ("x_slave.x_e0.back_s", 9, 0.02),
         ("x_slave.plate2", 9, 0.02), ("x_slave.plate3", 9, 0.02), ("x_slave.back0", 9, 0.03),
         ("x_slave.out_stack", 10, 0.02), ("sq", 10, 0.02), ("x_buffer.x_entry.mid", 11, 0.02),
         ("x_buffer.a", 11, 0.02), ("x_buffer.b", 12, 0.05), ("x_buffer.c", 13, 0.15), ("strobe", 14, 0.4),
         ("far", 15, 0.4)]
PHASES, QUIET_CYCLES = 12, 3
EARLY, LATE, KICK_WIDTH = 5 * PS, 3 * PS, 1 * PS
# A kick cannot move an edge that crossed before it. The cubic fit reads up to two 1.25 ps steps past a
# crossing, and the kick starts 0.5 ps before its middle.
PASSED = 3 * PS
# kicked again at twice the charge, one node in each block, none of them in the busiest gap
DOUBLED = (0, 7, 21)
# the loop follows slower wander, and the edges sample at the clock rate
FLICKER_BAND = (8e6, 2e9)
GROUPS = {"x_rx": "receiver", "x_slave": "slave half-line", "x_buffer": "output buffer"}
MODELS = ("nmos_lvt", "pmos_lvt", "nmos_rvt", "pmos_rvt")


class NoiseError(RuntimeError):
    pass


# Edges

def edge_times(time, values, level, rising):
    # A cubic through the four samples around each crossing keeps an edge within 0.01 ps of where a
    # finer time grid puts it, which the linear interpolation of .meas does not.
    edges = []
    for rough in waveform.crossings(time, values, level, rising):
        index = int(np.clip(np.searchsorted(time, rough) - 2, 0, time.size - 4))
        span = slice(index, index + 4)
        roots = np.roots(np.polyfit(time[span] - rough, values[span] - level, 3))
        roots = roots[abs(roots.imag) < 1e-30].real
        near = roots[abs(roots) <= np.max(np.diff(time[span]))]
        edges.append(rough + near[np.argmin(abs(near))] if near.size else rough)
    return np.array(edges)


def stage_edges(file, level):
    """Each stage's first crossing, either way, after the stage before it, relative to the clock pad
    (cycles x stages), and the run's time points."""
    path = np.column_stack(list(waveform.read_wrdata(file).values()))
    time, columns = path[:, 0], path[:, 1:]
    origins = edge_times(time, columns[:, 0], level, True)
    if origins.size < 2:
        raise NoiseError("the clock pad shows fewer than two rising edges")
    period = np.median(np.diff(origins))
    table = np.full((origins.size, columns.shape[1]), np.nan)
    table[:, 0] = 0
    for stage in range(1, columns.shape[1]):
        edges = np.sort(np.r_[edge_times(time, columns[:, stage], level, True),
                              edge_times(time, columns[:, stage], level, False)])
        for cycle, origin in enumerate(origins):
            later = edges[(edges > origin + table[cycle, stage - 1]) & (edges < origin + period)]
            if later.size:
                table[cycle, stage] = later[0] - origin
    return origins, table, time


# Kicks

def schedule(reference):
    """(cycle, node, phase, charge, first, last): every node at every phase, then the doubled nodes at
    twice the charge. A kick's share is read from column first to column last of the path, so kicks share
    a cycle when each one's first column is at or after the last column of the kick before it."""
    end, kicks = reference.size - 1, []
    for node, factor in [(node, 1) for node in range(len(NODES))] + [(node, 2) for node in DOUBLED]:
        stage = NODES[node][1]
        last = min(stage + 2, end)
        for phase in np.linspace(reference[max(stage - 2, 0)] - EARLY, reference[min(stage + 1, end)] + LATE, PHASES):
            first = min(max(stage - 2, 0, np.searchsorted(reference, phase - PASSED) - 1), last - 1)
            kicks.append([first, last, node, phase, NODES[node][2] * FC * factor])

    # taken in order of the first column, first fit needs no more cycles than the busiest gap has kicks
    ends = []
    for kick in sorted(kicks, key=lambda kick: kick[:2]):
        cycle = next((number for number, last in enumerate(ends) if last <= kick[0]), len(ends))
        ends[cycle:cycle + 1] = [kick[1]]
        kick.insert(0, QUIET_CYCLES + cycle)
    return [(cycle, node, phase, charge, first, last) for cycle, first, last, node, phase, charge in kicks]


def kick_sources(rows, middles):
    # Corner times carry every digit. On the femtosecond grid a plain 1.25 ps step could land just short
    # of a corner, and ngspice then never set that source's later corners as breakpoints.
    lines = []
    for node, (name, _, _) in enumerate(NODES):
        points = ["0 0"]
        for middle, charge in sorted((middle, row[3]) for row, middle in zip(rows, middles) if row[1] == node):
            peak = 2 * charge / KICK_WIDTH
            points += [f"{middle - KICK_WIDTH / 2:.15e} 0", f"{middle:.15e} {peak:.6e}", f"{middle + KICK_WIDTH / 2:.15e} 0"]
        lines.append(f"I_kick{node} 0 {name} PWL({' '.join(points)})")
    return "\n".join(lines) + "\n"


def missed_corners(time, middles):
    """Kick corners that are not time points of the run, where a step passed over a kick."""
    corners = np.add.outer(middles, [-KICK_WIDTH / 2, 0, KICK_WIDTH / 2]).ravel()
    index = np.minimum(np.searchsorted(time, corners - 1e-17), time.size - 1)
    return corners[abs(time[index] - corners) > 1e-17]


def sensitivities(rows, table, quiet):
    """Strobe edge shift a kick charge (s/C): the shift at the kick's last column, less the shift at its
    first column when a kick further up shares the cycle."""
    shifts = table - table[quiet].mean(axis=0)
    result = []
    for cycle, _, _, charge, first, last in rows:
        if cycle >= table.shape[0] or np.isnan(shifts[cycle, [first, last]]).any():
            raise NoiseError(f"kicked cycle {cycle} lacks an edge in column {first} or {last}")
        upstream = any(other[0] == cycle and other[4] < first for other in rows)
        result.append((shifts[cycle, last] - (shifts[cycle, first] if upstream else 0.0)) / charge)
    return np.array(result)


# Devices and their noise

def devices(netlist, deck):
    """Flattened transistors: (name, drain, gate, source, model, fins)."""
    cells = spicerun.subcircuits(netlist)
    found = []

    def expand(lines, prefix, nets):
        def net(word):
            return word if word == "0" else nets.get(word, prefix + word)

        for words in lines:
            if words and words[0][0] == "x":
                ports, body = cells[words[-1]]
                expand(body, f"{prefix}{words[0]}.", dict(zip(ports, map(net, words[1:-1]))))
            elif words and words[0][0] in "mn" and re.match(r"[np]mos_", words[5]):
                fins = re.search(r"nfin=(\d+)", " ".join(words))
                found.append((prefix + words[0], *map(net, words[1:4]), words[5], int(fins.group(1)) if fins else 1))

    expand([line.split() for line in re.sub(r"\n\+", " ", deck).lower().splitlines()], "", {})
    return found


def noise_grid(log, vdd):
    """White density (A^2/Hz) and flicker coefficient (A^2) a fin on a square grid of |Vgs| by |Vds|,
    from the densities at 1 MHz and 100 GHz."""
    rows = np.array(spicerun.echoed(log, "point"))
    side = int(round(math.sqrt(len(rows))))
    if side < 2 or rows.shape != (side * side, 10) or not np.allclose(rows[-1, :2], vdd, rtol=1e-3):
        raise NoiseError(f"the noise grid has {len(rows)} readable points, not a square up to {vdd} V")
    low, high = rows[:, 2::2] ** 2, rows[:, 3::2] ** 2
    flicker = (low - high) / (1 / 1e6 - 1 / 1e11)
    return {model: ((high[:, column] - flicker[:, column] / 1e11).reshape(side, side),
                    np.maximum(flicker[:, column], 0).reshape(side, side)) for column, model in enumerate(MODELS)}


def bilinear(grid, x, y, top):
    last = grid.shape[0] - 1
    u, v = np.clip(x * last / top, 0, last - 1e-9), np.clip(y * last / top, 0, last - 1e-9)
    i, j = u.astype(int), v.astype(int)
    u, v = u - i, v - j
    return (grid[i, j] * (1 - u) * (1 - v) + grid[i + 1, j] * u * (1 - v) + grid[i, j + 1] * (1 - u) * v
            + grid[i + 1, j + 1] * u * v)


def jitter(step, sensitivity_drain, sensitivity_source, white, flicker, band=FLICKER_BAND):
    """Edge variances (s^2) from one drain-source noise current: white from its one-sided density, and
    flicker held constant over the edge and integrated over the band."""
    net = sensitivity_drain - sensitivity_source
    return (np.sum(net ** 2 * white / 2) * step,
            (np.sum(net * np.sqrt(flicker)) * step) ** 2 * math.log(band[1] / band[0]))


def budget(rows, values, voltage, grids, found, vdd, period, step=0.05 * PS):
    tau = np.arange(0, period, step)
    curves = {}
    for node, (name, _, _) in enumerate(NODES):
        phases = np.array([row[2] for row in rows if row[1] == node])
        samples = [value for row, value in zip(rows, values) if row[1] == node]
        spacing = phases[1] - phases[0]
        curves[name] = np.interp(tau, np.r_[phases[0] - spacing, phases, phases[-1] + spacing], np.r_[0, samples, 0])
    zero = np.zeros_like(tau)
    result = []
    for name, drain, gate, source, model, fins in found:
        if drain not in curves and source not in curves:
            continue
        try:
            drain_v, gate_v, source_v = (voltage(net, tau) for net in (drain, gate, source))
        except KeyError as missing:
            raise NoiseError(f"the reference run wrote no voltage for {missing}") from None
        # the lower terminal is the source of an n device, the upper one of a p device
        if model.startswith("n"):
            drive = gate_v - np.minimum(drain_v, source_v)
        else:
            drive = np.maximum(drain_v, source_v) - gate_v
        white, flicker = (fins * bilinear(grid, drive, abs(drain_v - source_v), vdd) for grid in grids[model])
        result.append((name, *jitter(step, curves.get(drain, zero), curves.get(source, zero), white, flicker)))
    return result


# Runs

def simulate(env, name, deck, lines):
    folder = env["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join([f"* noise bench, {name}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
                      *lines, f'.include "{ROOT / "benches" / deck}"', ".end", ""])
    spicerun.run(text, folder, name, minutes=30)
    return folder


def main():
    env = spicerun.environment()
    vdd = env["vdd"]
    points = simulate(env, "points", "noise_points.sp", [])
    grids = noise_grid((points / "points.log").read_text(), vdd)
    first = simulate(env, "reference", "noise_kicks.sp", [".param reference=1 stop_at=1.26n"])

    origins, reference, _ = stage_edges(first / "path.txt", vdd / 2)
    period = np.mean(np.diff(origins))
    rows = schedule(reference[-1])
    cycles = max(row[0] for row in rows) + 1
    stop = origins[0] + cycles * period
    (env["folder"] / "kicks").mkdir(exist_ok=True)
    middles = np.array([origins[0] + row[0] * period + row[2] for row in rows])
    (env["folder"] / "kicks" / "kicks.inc").write_text(kick_sources(rows, middles))
    kicked = simulate(env, "kicks", "noise_kicks.sp", [f".param reference=0 stop_at={stop:.6e}", '.include "kicks.inc"'])
    kick_origins, edges, time = stage_edges(kicked / "path.txt", vdd / 2)
    if abs(kick_origins[0] - origins[0]) > 0.01 * PS:
        raise NoiseError("the kicked run's clock does not start with the reference run's")
    if (missed := missed_corners(time, middles)).size:
        raise NoiseError(f"the kicked run stepped over {missed.size} kick corners, the first at {missed[0]:.6e} s")
    values = sensitivities(rows, edges, slice(1, QUIET_CYCLES))

    # linearity: the doubled nodes against their own first kicks
    count = len(DOUBLED) * PHASES
    single = np.concatenate([values[node * PHASES:(node + 1) * PHASES] for node in DOUBLED])
    double = values[-count:]
    linearity = 100 * abs(math.sqrt(np.sum(double ** 2) / np.sum(single ** 2)) - 1)
    rows, values = rows[:-count], values[:-count]

    nodes = waveform.read_wrdata(first / "nodes.txt")
    start = origins[-1]
    if nodes["time"][-1] < start + 0.99 * period:
        raise NoiseError("the reference run ends before its last cycle does")

    def voltage(net, tau):
        return np.interp(start + tau, nodes["time"], nodes[net]) if net != "0" else 0 * tau

    found = devices(env["netlist"].read_text(), (ROOT / "benches" / "noise_kicks.sp").read_text())
    result = budget(rows, values, voltage, grids, found, vdd, period)
    groups = {}
    for name, white, flicker in result:
        group = groups.setdefault(GROUPS.get(name.split(".")[0], "loads"), np.zeros(2))
        group += white, flicker
    white, flicker = sum(groups.values())

    print("note: an estimate from kick sensitivities and .noise densities, not a noise simulation")
    lines = ["group,white_fs,flicker_fs,total_fs"]
    for group, (white_part, flicker_part) in groups.items():
        rms = [math.sqrt(part) / FS for part in (white_part, flicker_part, white_part + flicker_part)]
        lines.append(f"{group},{rms[0]:.2f},{rms[1]:.2f},{rms[2]:.2f}")
        print(f"jitter by source: {group:16s} white {rms[0]:7.2f} fs  flicker {rms[1]:7.2f} fs")
    (env["folder"] / "jitter_by_source.csv").write_text("\n".join(lines) + "\n")
    for name, white_part, flicker_part in sorted(result, key=lambda item: -item[1] - item[2])[:8]:
        print(f"largest source: {name:32s} {math.sqrt(white_part + flicker_part) / FS:7.2f} fs")
    print(f"devices = {len(result)}\nkicks = {len(rows)}\nkick_cycles = {cycles - QUIET_CYCLES}")
    print(f"kick_linearity_pct = {linearity:.2f}")
    print(f"slave_delay_ps = {(reference[-1][-1] - reference[-1][2]) / PS:.3f}")
    print(f"white_rj_ps = {math.sqrt(white) / PS:.4f}\nflicker_rj_ps = {math.sqrt(flicker) / PS:.4f}")
    print(f"slave_rj_ps = {math.sqrt(white + flicker) / PS:.4f}")
    print(f"cpu_s = {sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2]):.0f}")


def plot(picture, tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    for offset, file in enumerate(tables):
        rows = [line.split(",") for line in Path(file).read_text().splitlines()[1:]]
        totals = [float(row[3]) for row in rows]
        rows.append(["whole path"])
        totals.append(math.sqrt(sum(total ** 2 for total in totals)))
        axis.bar(np.arange(len(rows)) + 0.25 * (offset - 1), totals, 0.25, label=Path(file).parent.name)
    axis.axhline(300, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xticks(range(len(rows)), [row[0] for row in rows])
    axis.set(ylabel="rms jitter (fs)")
    axis.set_title("Slave path random jitter, an estimate (transistors, noise bench)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--plot"]:
        plot(sys.argv[2], sys.argv[3:])
        sys.exit(0)
    try:
        main()
    except (NoiseError, spicerun.SpiceError, waveform.WaveError, OSError, ValueError, KeyError) as failure:
        print(f"noise bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
