"""The measurements of benches/retimer.sp, run by ngspice on waveforms with known answers."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "retimer.sp"
PS = 1e-12
VDD = 0.7
EDGE = 20 * PS


def mid_edges(delay=0.0, cycles=14):
    """50% points of the bench's MID clock (FB with delay = 50 ps), rising and falling."""
    rising = [1020 * PS + delay + 200 * PS * k for k in range(cycles)]
    return rising, [edge + 100 * PS for edge in rising]


def pwl(start_high, crossings):
    """A PWL source that starts low or high and flips at each 50% crossing, with 20 ps edges."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for crossing in sorted(crossings):
        points.append((crossing - EDGE / 2, level))
        level = VDD - level
        points.append((crossing + EDGE / 2, level))
    return "PWL(" + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"


def clock(delay):
    rising, falling = mid_edges(delay)
    return pwl(False, rising + falling)


class Case:
    """A set of waveforms for every node that the bench reads. Times are 50% crossings in seconds."""

    def __init__(self):
        self.code_at = 310 * PS
        self.toggles = [1710 * PS, 2910 * PS]
        mid, _ = mid_edges()
        _, fb_falls = mid_edges(50 * PS)
        # both latches open on the FB fall that follows the second MID rise after each toggle
        second = [[edge for edge in mid if edge > toggle][1] for toggle in self.toggles]
        self.launch_a = [next(edge for edge in fb_falls if edge > rise) for rise in second]
        self.launch_b = list(self.launch_a)
        self.bits = {}
        for index in range(10):
            self.bits[f"qa{index}"] = [self.code_at + 40 * PS, self.launch_a[0] + 25 * PS, self.launch_a[1] + 25 * PS]
            self.bits[f"qb{index}"] = [self.code_at + 60 * PS, self.launch_b[0] + 20 * PS, self.launch_b[1] + 20 * PS]

    def sources(self):
        lines = ["Vdd vdd 0 0.7", f"V_mid mid 0 {clock(0.0)}", f"V_fb fb 0 {clock(50 * PS)}",
                 f"V_update update 0 {pwl(False, self.toggles)}",
                 f"V_d9 d9 0 {pwl(False, [self.code_at] + self.toggles)}"]
        for name, crossings in self.bits.items():
            lines.append(f"V_{name} {name} 0 {pwl(name not in ('qa9', 'qb9'), crossings)}")
        return lines


def measure(case, tmp_path, drop=()):
    text = DECK.read_text()
    params = re.findall(r"(?m)^\.(?:cs)?param .*$", text)
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", text)[0]
    sources = [line for line in case.sources() if line.split()[1] not in drop]
    deck = tmp_path / "measure.sp"
    deck.write_text("\n".join(["* retimer measurements on known waveforms", *params, *sources,
                               ".tran 1p 3800p 0 1p", control, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return figures, done.stdout + done.stderr


def test_known_answers(tmp_path):
    case = Case()
    case.bits["qa9"][1] += 10 * PS
    case.bits["qb3"][1] += 10 * PS
    figures, log = measure(case, tmp_path)
    assert figures["qa_settle_ps"] == pytest.approx(35, abs=0.5), log
    assert figures["qb_settle_ps"] == pytest.approx(30, abs=0.5)
    assert figures["load_cycles"] == 2
    assert figures["glitch_count"] == 0
    assert figures["transparent_ok"] == 1


@pytest.mark.parametrize("slow_load", [1, 2])
def test_worst_load_is_taken_in_either_order(tmp_path, slow_load):
    case = Case()
    case.bits["qa4"][slow_load] += 20 * PS
    case.bits["qb6"][3 - slow_load] += 12 * PS
    figures, _ = measure(case, tmp_path)
    assert figures["qa_settle_ps"] == pytest.approx(45, abs=0.5)
    assert figures["qb_settle_ps"] == pytest.approx(32, abs=0.5)


def test_early_load_shows_in_cycles_and_settle(tmp_path):
    case = Case()
    for index in range(10):
        case.bits[f"qa{index}"][1] -= 200 * PS
    figures, _ = measure(case, tmp_path)
    assert figures["load_cycles"] == 2  # the larger of the two loads
    for index in range(10):
        case.bits[f"qa{index}"][2] -= 200 * PS
    figures, _ = measure(case, tmp_path)
    assert figures["load_cycles"] == 1
    assert figures["qa_settle_ps"] == pytest.approx(25, abs=0.5)


def test_glitch_is_counted(tmp_path):
    case = Case()
    case.bits["qa4"] += [case.launch_a[0] + 80 * PS, case.launch_a[0] + 120 * PS]
    case.bits["qb8"] += [case.launch_b[1] + 60 * PS, case.launch_b[1] + 90 * PS]
    figures, _ = measure(case, tmp_path)
    assert figures["glitch_count"] == 2


def test_slow_transparent_path_fails(tmp_path):
    case = Case()
    case.bits["qb2"][0] = case.code_at + 250 * PS
    figures, _ = measure(case, tmp_path)
    assert figures["transparent_ok"] == 0


def test_bit_that_never_loads_voids_the_settle_times(tmp_path):
    case = Case()
    case.bits["qb7"] = case.bits["qb7"][:2]
    figures, _ = measure(case, tmp_path)
    assert figures["qa_settle_ps"] == "failed"
    assert figures["qb_settle_ps"] == "failed"


def test_missing_trace_is_an_error(tmp_path):
    figures, log = measure(Case(), tmp_path, drop=("qa5",))
    assert re.search(r"(?m)^Error", log)
