"""A loaded half-line for delay tables, and the code of a table that gives a wanted delay."""

import numpy as np

COARSE_CODES = 16
FINE_CODES = 64


def loaded_line(header, netlist, clock):
    """One half-line behind the receiver, with the load of every half-line output, fed by the CLK source given."""
    return [
        "* half-line delay table",
        f'.include "{header}"',
        f'.include "{netlist}"',
        # the supply ramps up because latch-like nodes give no DC solution with it on
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        clock,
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
