"""Half-line delay against code at one corner, and the code that gives a wanted delay."""

import math

import numpy as np

import spicerun

COARSE_CODES = 16
FINE_CODES = 64


def deck(header, netlist, vdd, rate, points):
    """A deck that measures the rising-edge delay of one loaded half-line at each (coarse, fine) point."""
    period = 1 / rate
    lines = [
        "* half-line delay table",
        f'.include "{header}"',
        f'.include "{netlist}"',
        # the supply ramps up because latch-like nodes give no DC solution with it on
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        f"Vclk clk_source 0 pulse(0 {{vdd}} 0 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
        "Rclk clk_source clk_pad {50*res_scale}",
        "X_receive clk_pad line_in vdd 0 receiver",
        "X_line line_in line_out gate c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 vdd 0 half_line",
        "X_next line_out vdd next_out vdd 0 std_stage",
        "X_clock_stage line_out vdd clock_out vdd 0 std_stage",
        "X_flop 0 vdd line_in line_out flop_out DFFHQNx1_ASAP7_75t_R",
        "X_rate_dummy line_in vdd rate_out vdd 0 std_stage",
        "Cw_in line_in 0 {cwire*cap_scale}",
        "Cw_out line_out 0 {cwire*cap_scale}",
        "Cw_next next_out 0 {cwire*cap_scale}",
        "Cw_clock clock_out 0 {cwire*cap_scale}",
        "Cw_flop flop_out 0 {cwire*cap_scale}",
        "Cw_rate rate_out 0 {cwire*cap_scale}",
        "Vgate gate 0 pwl(0 0 100p {vdd})",
    ]
    lines += [f"Vc{bit} c{bit} 0 0" for bit in range(4)] + [f"Vf{bit} f{bit} 0 0" for bit in range(6)]
    lines += [".options method=trap rshunt=1e9", ".control", "set noaskquit"]
    for coarse, fine in points:
        for bit in range(4):
            lines.append(f"alter Vc{bit} dc = {vdd if coarse >> bit & 1 else 0}")
        for bit in range(6):
            lines.append(f"alter Vf{bit} dc = {vdd if fine >> bit & 1 else 0}")
        lines += [
            f"tran 0.5p {6 * period:.6g} 0 1p uic",
            f"meas tran edge_in when v(line_in)={vdd / 2} rise=5",
            # the output edge that belongs to this input edge may come after the next input edge
            f"meas tran edge_out when v(line_out)={vdd / 2} rise=1 from=$&edge_in",
            "let delay = edge_out - edge_in",
            f"echo LINEPOINT {coarse} {fine} $&delay",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(env, rate, points, name="line_table"):
    text = spicerun.run(deck(env["header"], env["netlist"], env["vdd"], rate, points), env["folder"], name, minutes=20)
    rows = spicerun.echoed(text, "LINEPOINT")
    found = {(int(row[0]), int(row[1])): row[2] for row in rows if len(row) == 3}
    missing = [point for point in points if point not in found]
    if missing or any(not math.isfinite(value) or value <= 0 for value in found.values()):
        raise spicerun.SpiceError(f"line table: no delay measured at {missing or 'a point'}")
    return found


def estimate_coarse(lowest, highest, wanted):
    """First guess at the coarse code below wanted, from the delays at codes (0, 0) and (15, 0)."""
    if not lowest < highest:
        raise ValueError("the line's end delays are not in order")
    guess = int(np.floor((wanted - lowest) / (highest - lowest) * (COARSE_CODES - 1)))
    return max(0, min(guess, COARSE_CODES - 2))


def pick_code(coarse_delays, fine_span, wanted):
    """The (coarse, fine) code whose delay lies nearest wanted.

    coarse_delays maps each measured coarse code to its delay at fine 0, and fine_span maps the
    same codes to the delay at fine 63 less that at fine 0. The codes must be consecutive.
    """
    codes = sorted(coarse_delays)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)) or sorted(fine_span) != codes:
        raise ValueError("a line table needs the delay and fine span of consecutive coarse codes")
    if not all(0 <= code < COARSE_CODES for code in codes):
        raise ValueError("a coarse code lies outside the line")
    delays = np.array([coarse_delays[code] for code in codes], float)
    spans = np.array([fine_span[code] for code in codes], float)
    if np.any(np.diff(delays) <= 0) or np.any(spans <= 0):
        raise ValueError("the line table is not monotonic")
    if not delays[0] <= wanted <= delays[-1] + spans[-1]:
        raise ValueError(f"{wanted * 1e12:.1f} ps lies outside the measured codes")
    best = None
    for coarse, delay, span in zip(codes, delays, spans):
        lsb = span / (FINE_CODES - 1)
        fine = int(round((wanted - delay) / lsb))
        if 0 <= fine < FINE_CODES:
            miss = abs(delay + fine * lsb - wanted)
            # prefer a code with fine headroom on both sides
            key = (miss > lsb, abs(fine - FINE_CODES // 2), miss)
            if best is None or key < best[0]:
                best = (key, coarse, fine)
    if best is None:
        raise ValueError("no code reaches the wanted delay")
    return best[1], best[2]
