"""Parameters of the real-number model, fitted to this corner's blocks on transistors."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector_bench  # noqa: E402
import line_table  # noqa: E402
import spicerun  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
RATE = 4.0e9
EDGE = 20 * PS
KEYS = (["receiver_delay_ps", "receiver_skew_ps"]
        + [f"line_delay_ps_{code}" for code in range(16)] + [f"line_span_ps_{code}" for code in range(16)]
        + ["line_offset_ps", "slave_offset_ps", "detector_offset_ps", "dead_zone_ps", "precharge_ps",
           "late_threshold_ps", "divider_delay_ps", "buffer_delay_ps"])

# line table
LINE_POINTS = [(coarse, fine) for coarse in range(16) for fine in (0, 63)]
LINE_START = 300 * PS
LINE_LOW = 125 * PS
CODE_SETTLE = 50 * PS
CODE_EDGE = 15 * PS

# slave path: one CLK edge once GATE is up, which may take this long to reach STROBE
SLAVE_GATE = 300 * PS
SLAVE_EDGE = 350 * PS
SLAVE_REACH = 450 * PS

# LATE sweep: FB slides 3 ps a cycle past CLKBI, coarser than the clocking bench's 2 ps for run time
SWEEP_STEP = 3 * PS
SWEEP_FIRST_LAG = -3 * PS
SWEEP_FIRST_CYCLE = 2
SWEEP_CYCLES = 18

# detector: ramps down and up through zero, so each flip is seen after a decision of either sign
DETECTOR_RATE_GHZ = 4.0
DETECTOR_ERRORS_PS = (1.0, 0.3, 0.1, -0.1, -0.3, -1.0, -0.3, -0.1, 0.1, 0.3, 1.0)


class FitError(RuntimeError):
    """A measurement that the fit can't make."""


# Runs

def transient(env, name, lines, signals, stop, step):
    """Run a deck's netlist lines in one transient and return the saved signals."""
    names = " ".join(signals)
    lines = [*lines, ".options method=trap rshunt=1e9", ".control", "set noaskquit", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", f"save {names}",
             f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic", f"wrdata {name}.txt {names}", "quit", ".endc", ".end", ""]
    path = env["folder"] / f"{name}.txt"
    path.unlink(missing_ok=True)
    try:
        spicerun.run("\n".join(lines), env["folder"], name, minutes=20)
        waves = waveform.read_wrdata(path)
    except (spicerun.SpiceError, waveform.WaveError) as failure:
        raise FitError(str(failure)) from None
    missing = [signal for signal in signals if signal not in waves]
    if missing:
        raise FitError(f"{name}: {path.name} lacks {', '.join(missing)}")
    if waves["time"][-1] < stop * (1 - 1e-5):
        raise FitError(f"{name}: the run stopped at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return waves


def edges(waves, signal, vdd, rising=True):
    return waveform.crossings(waves["time"], waves[signal], vdd / 2, rising)


def following(starts, ends, longest, what):
    """Delay from each start to the first end after it, which must come within longest."""
    delays = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0 or later[0] - start > longest:
            raise FitError(f"{what}: no edge within {longest / PS:.0f} ps of {start * 1e9:.4f} ns")
        delays.append(later[0] - start)
    return np.array(delays)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def pulses(rises, falls):
    """A 0 to VDD clock with 20 ps edges about the given 50 % points."""
    points = [(0, 0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, "{vdd}"), (fall - EDGE / 2, "{vdd}"), (fall + EDGE / 2, 0)]
    return pwl(points)


# Line table

def line_bounds(points, top_delay):
    """Generous bounds on CLK to line output for the line schedule, from the top code's delay.

    The delay rises about evenly with the code from a sixth of the top code's, so a straight line
    from 0.3 to 1.0 of it, plus 10 % and 30 ps for the receiver, stays above it."""
    return [1.1 * top_delay * (0.3 + 0.7 * (coarse + fine / 63) / 16) + 30 * PS for coarse, fine in points]


def line_schedule(bounds):
    """CLK rise of each point, and the moment the next point's code is applied.

    The code moves while CLK is high and the rising edge has left the line, where the chain is
    built to move no node, and CLK falls CODE_SETTLE later. Each measured rise then follows a
    falling edge by half a period at 4.0 GHz, as in steady running."""
    rises, changes, moment = [], [], LINE_START
    for bound in bounds:
        rises.append(moment)
        changes.append(moment + bound)
        moment += bound + CODE_SETTLE + LINE_LOW
    return rises, changes


def code_sources(points, changes):
    """PWL sources of the code pins, moving from points[k] to points[k + 1] at changes[k]."""
    lines = []
    for name, field, shift in [(f"c{bit}", 0, bit) for bit in range(4)] + [(f"f{bit}", 1, bit) for bit in range(6)]:
        levels = [point[field] >> shift & 1 for point in points]
        steps = [(0, levels[0] and "{vdd}")]
        for change, before, after in zip(changes, levels, levels[1:]):
            if before != after:
                steps += [(change, before and "{vdd}"), (change + CODE_EDGE, after and "{vdd}")]
        lines.append(f"V{name} {name} 0 {pwl(steps)}")
    return lines


def line_delays(time, line_in, line_out, vdd, rises, changes):
    """Rising-edge delay of each pulse through the line.

    The output must rise once and fall once for each CLKI pulse, and each rise must be out before
    the next code is applied, so a glitch at a code change or a slow edge fails the table."""
    found = [waveform.crossings(time, trace, vdd / 2, rising)
             for trace, rising in ((line_in, True), (line_out, True), (line_out, False))]
    ins, ups, downs = (moments[moments > rises[0] - EDGE] for moments in found)
    if not ins.size == ups.size == downs.size == len(rises):
        raise FitError(f"line table: {ins.size} CLKI pulses, {ups.size} output rises and {downs.size} falls "
                       f"for {len(rises)} points")
    late = np.nonzero(ups >= changes)[0]
    if late.size:
        raise FitError(f"line table: pulse {late[0]} is still inside the line when the next code is applied")
    if not (np.all(ins < ups) and np.all(ups < downs) and np.all(downs[:-1] < ups[1:])):
        raise FitError("line table: output edges out of order")
    return ups - ins


def measure_line(env, top_delay):
    """Every coarse code at fine 0 and 63 in one transient, at a 0.5 ps maximum step.

    A first pulse at the first code only sets the line into running."""
    points = LINE_POINTS[:1] + LINE_POINTS
    bounds = line_bounds(points, top_delay)
    rises, changes = line_schedule(bounds)
    falls = [change + CODE_SETTLE for change in changes]
    lines = line_table.loaded_line(env["header"], env["netlist"], f"Vclk clk_source 0 {pulses(rises, falls)}")
    lines += code_sources(points, changes)
    waves = transient(env, "line_table", lines, ["v(line_in)", "v(line_out)"], falls[-1] + bounds[-1], 0.5 * PS)
    delays = line_delays(waves["time"], waves["v(line_in)"], waves["v(line_out)"], env["vdd"], rises, changes)[1:]
    table = dict(zip(LINE_POINTS, delays))
    spans = [table[(coarse, 63)] - table[(coarse, 0)] for coarse in range(16)]
    starts = [table[(coarse, 0)] for coarse in range(16)]
    if min(spans) <= 0 or np.any(np.diff(starts) <= 0):
        raise FitError("the line table is not monotonic in the code")
    return starts, spans


# Slave path: buffer delay, and the top code's delay that bounds the line schedule

def measure_slave_path(env):
    lines = [
        "* slave path at the top code",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f'.include "{ROOT / "benches/strobe_load.sp"}"',
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        "Vddl vddl 0 pwl(0 0 100p {vdd})",
        f"Vclk clk_source 0 {pulses([SLAVE_EDGE], [SLAVE_EDGE + SLAVE_REACH])}",
        "Rclk clk_source clk_pad {50*res_scale}",
        "X_receive clk_pad clki vdd 0 receiver",
        # GATE holds the line empty until it has settled from the supply ramp
        f"Vgate gate 0 {pwl([(0, 0), (SLAVE_GATE, 0), (SLAVE_GATE + EDGE, '{vdd}')])}",
        "X_line clki sq gate vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 half_line",
        "X_dummy sq vdd dummy vdd 0 std_stage",
        "X_drive sq strobe vdd 0 out_buffer",
        "X_load strobe vddl 0 strobe_load",
        "Cw_clki clki 0 {cwire*cap_scale}",
        "Cw_sq sq 0 {cwire*cap_scale}",
        "Cw_dummy dummy 0 {cwire*cap_scale}",
    ]
    stop = SLAVE_EDGE + SLAVE_REACH
    waves = transient(env, "slave_path", lines, ["v(clki)", "v(sq)", "v(strobe)"], stop, 1 * PS)
    clki = edges(waves, "v(clki)", env["vdd"])
    clki = clki[clki > SLAVE_GATE + EDGE]
    if clki.size != 1:
        raise FitError(f"slave path: {clki.size} CLKI rises after GATE, not one")
    sq = clki + following(clki, edges(waves, "v(sq)", env["vdd"]), stop, "slave line")
    strobe = following(sq, edges(waves, "v(strobe)", env["vdd"]), stop, "output buffer")
    return (sq - clki)[0], strobe[0]


# Receivers, LATE sampler and divider

def clocking_lines(env, stop):
    period = 1 / RATE
    fb_delay = period / 2 + SWEEP_FIRST_LAG - SWEEP_FIRST_CYCLE * SWEEP_STEP
    lines = [
        "* receivers, samplers and divider",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        f"Vclk clk_source 0 pulse(0 {{vdd}} 0 20p 20p {period / 2 - EDGE:.6g} {period:.6g})",
        f"Vclkb clkb_source 0 pulse(0 {{vdd}} {period / 2:.6g} 20p 20p {period / 2 - EDGE:.6g} {period:.6g})",
        # FB is high 22 ps longer than T/2, as after two half-lines
        f"Vfb fb_source 0 pulse(0 {{vdd}} {fb_delay:.6g} 20p 20p {period / 2 + 2 * PS:.6g} {period + SWEEP_STEP:.6g})",
        "Rclk clk_source clk_pad {50*res_scale}",
        "Rclkb clkb_source clkb_pad {50*res_scale}",
        "Rfb fb_source fb_pad {50*res_scale}",
        "X_receive_clk clk_pad clki vdd 0 receiver",
        "X_receive_clkb clkb_pad clkbi vdd 0 receiver",
        # FB comes from a copy of the half-line output stage, which the receiver is
        "X_drive_fb fb_pad fb vdd 0 receiver",
        "X_sample clki clkbi 0 fb 0 0 harm late early vdd 0 vote_samplers",
        "X_divide clkbi divclk vdd 0 tspc_div8",
    ]
    # the core's other input stages on CLKI and CLKBI, with a stage behind each where a block goes on
    taps = [("clki", "line_a", True), ("clki", "line_s", True), ("clki", "dummy0", False), ("clki", "dummy1", False),
            ("clkbi", "pfd", True), ("clkbi", "integrator", True), ("clkbi", "saff", True)]
    for clock, name, behind in taps:
        lines += [f"X_{name} {clock} vdd {name} vdd 0 std_stage", f"Cw_{name} {name} 0 {{cwire*cap_scale}}"]
        if behind:
            lines += [f"X_{name}_next {name} vdd {name}_next vdd 0 std_stage",
                      f"Cw_{name}_next {name}_next 0 {{cwire*cap_scale}}"]
    for node in ("clki", "clkbi", "fb", "harm", "late", "early", "divclk"):
        lines.append(f"Cw_{node} {node} 0 {{cwire*cap_scale}}")
    lines += [f"C_{node} {node} 0 {{1f*cap_scale}}" for node in ("harm", "late", "early", "divclk")]
    return lines


def late_threshold(lags, late):
    """FB lag at which LATE turns from 0 to 1: midway between the two lags either side of its one flip."""
    lags, late = np.asarray(lags, float), np.asarray(late, int)
    if lags.size != late.size or lags.size < 2 or np.any(np.diff(lags) <= 0):
        raise FitError("the LATE sweep needs rising lags, one reading each")
    flips = np.nonzero(np.diff(late))[0]
    if late[0] != 0 or late[-1] != 1 or flips.size != 1:
        raise FitError(f"LATE reads {''.join(map(str, late))} over lags {lags[0] / PS:.1f} to {lags[-1] / PS:.1f} ps, "
                       "not one flip from 0 to 1")
    return (lags[flips[0]] + lags[flips[0] + 1]) / 2


def measure_clocking(env):
    period, vdd = 1 / RATE, env["vdd"]
    stop = (SWEEP_FIRST_CYCLE + SWEEP_CYCLES + 1.5) * period
    signals = ["v(clk_source)", "v(clkb_source)", "v(clki)", "v(clkbi)", "v(fb)", "v(late)", "v(divclk)"]
    # At a 2 ps maximum step the receiver delay moves by 0.03 ps and the divider's by 0.2 ps at tt
    # against 1 ps, for a third of the run time
    waves = transient(env, "clocking", clocking_lines(env, stop), signals, stop, 2 * PS)
    rise = {signal: edges(waves, signal, vdd) for signal in signals}

    # receivers, over cycles 2 to 5
    clk = rise["v(clk_source)"][rise["v(clk_source)"] > 1.9 * period][:4]
    clkb = rise["v(clkb_source)"][rise["v(clkb_source)"] > 1.9 * period][:4]
    clk_delay = following(clk, rise["v(clki)"], period / 2, "CLK receiver")
    clkb_delay = following(clkb, rise["v(clkbi)"], period / 2, "CLKB receiver")

    # LATE against FB's lag behind CLKBI, read 0.8 T after the next CLKI rise
    clkbi = rise["v(clkbi)"][rise["v(clkbi)"] > (SWEEP_FIRST_CYCLE + 0.25) * period][:SWEEP_CYCLES]
    if clkbi.size != SWEEP_CYCLES:
        raise FitError(f"LATE sweep: {clkbi.size} CLKBI rises of {SWEEP_CYCLES}")
    lags = following(clkbi - 0.3 * period, rise["v(fb)"], 0.8 * period, "FB") - 0.3 * period
    reads = clkbi + following(clkbi, rise["v(clki)"], period, "CLKI") + 0.8 * period
    late = (np.interp(reads, waves["time"], waves["v(late)"]) > vdd / 2).astype(int)

    # divider, from each DIVCLK rise back to the CLKBI rise that caused it
    divclk = rise["v(divclk)"][rise["v(divclk)"] > 2 * period]
    if divclk.size < 2 or abs(np.diff(divclk).mean() - 8 * period) > 1 * PS:
        raise FitError(f"DIVCLK shows {divclk.size} rises, not one every 8 periods")
    divider = [moment - rise["v(clkbi)"][rise["v(clkbi)"] < moment][-1] for moment in divclk]
    return dict(receiver_delay_ps=clk_delay.mean() / PS, receiver_skew_ps=(clkb_delay - clk_delay).mean() / PS,
                late_threshold_ps=late_threshold(lags, late) / PS, divider_delay_ps=np.mean(divider) / PS)


# Detector

def zero_crossing(errors_ps, signs):
    """Detector offset and dead zone from EARLY against FB's lead, grouped by the decision before.

    After EARLY 1 it flips to 0 below offset - dead zone, after EARLY 0 back to 1 above offset +
    dead zone. Each flip is taken midway between the nearest errors decided either way."""
    errors, signs = np.asarray(errors_ps, float), np.asarray(signs, int)
    if errors.shape != signs.shape or errors.size < 3:
        raise FitError("detector errors and decisions must pair up")
    if np.any(signs == 0):
        raise FitError(f"EARLY sat between levels at {errors[signs == 0]} ps")
    flips = []
    for before in (1, -1):
        picked = signs[:-1] == before
        shown, decided = errors[1:][picked], signs[1:][picked]
        low, high = shown[decided < 0], shown[decided > 0]
        if low.size == 0 or high.size == 0:
            raise FitError(f"EARLY never flips after a decision of {int(before > 0)}")
        if low.max() >= high.min():
            raise FitError("EARLY does not rise with FB's lead over REF")
        flips.append((low.max() + high.min()) / 2)
    down, up = flips
    return (down + up) / 2, max(up - down, 0.0) / 2


def measure_detector(env):
    try:
        run = detector_bench.run_rate(env["folder"], DETECTOR_RATE_GHZ, DETECTOR_ERRORS_PS, env["header"],
                                      env["netlist"], env["vdd"])
        signs = detector_bench.cycle_signs(run, env["vdd"])
        precharge = detector_bench.precharge_time(run, env["vdd"])
    except (detector_bench.BenchError, waveform.WaveError) as failure:
        raise FitError(f"detector: {failure}") from None
    offset, dead_zone = zero_crossing(run["errors"], signs)
    return dict(detector_offset_ps=offset, dead_zone_ps=dead_zone, precharge_ps=precharge / PS)


# Fit and parameter file

def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def fit(env, cpu=None):
    """Every parameter of the model at env's corner (env as spicerun.environment() gives it), in ps.

    A dict given as cpu gets the ngspice CPU seconds of each measurement."""
    cpu = {} if cpu is None else cpu

    def timed(name, measure, *args):
        start = cpu_seconds()
        result = measure(env, *args)
        cpu[name] = cpu_seconds() - start
        return result

    top, buffer = timed("slave_path", measure_slave_path)
    starts, spans = timed("line_table", measure_line, top)
    params = dict(line_offset_ps=0.0, slave_offset_ps=0.0, buffer_delay_ps=buffer / PS)
    params |= {f"line_delay_ps_{code}": value / PS for code, value in enumerate(starts)}
    params |= {f"line_span_ps_{code}": value / PS for code, value in enumerate(spans)}
    params |= timed("clocking", measure_clocking)
    params |= timed("detector", measure_detector)
    return {key: float(params[key]) for key in KEYS}


def write_params(params, path, command, corner):
    missing = [key for key in KEYS if key not in params or not np.isfinite(params[key])]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = [f"# generated by {command} at corner {corner}"] + [f"{key} {params[key]:.4f}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """A parameter file as the model reads it: every key once, nothing else."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2 or words[0] not in KEYS or words[0] in params:
                raise ValueError
            params[words[0]] = float(words[1])
        except ValueError:
            raise FitError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise FitError(f"{path} lacks {', '.join(missing)}")
    return params
