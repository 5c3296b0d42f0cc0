import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import waveform  # noqa: E402


def ramp_clock(period, delay, cycles, step=1e-13, vdd=0.7, edge=20e-12):
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return time, vdd * (rise - fall)


def test_crossings_find_known_edges():
    time, values = ramp_clock(250e-12, 30e-12, 4)
    rising = waveform.crossings(time, values, 0.35)
    falling = waveform.crossings(time, values, 0.35, rising=False)
    # the 50% point of a 20 ps ramp lies 10 ps into it
    assert np.allclose(rising, 30e-12 + 10e-12 + 250e-12 * np.arange(4), atol=1e-15)
    assert np.allclose(falling - rising[: falling.size], 125e-12, atol=1e-15)


def test_paired_delays_measure_the_later_trace():
    time, early = ramp_clock(250e-12, 0, 6)
    _, late = ramp_clock(250e-12, 62.5e-12, 6)
    starts = waveform.crossings(time, early, 0.35)
    ends = waveform.crossings(time, late, 0.35)
    delays = waveform.paired_delays(starts, ends, 200e-12)
    assert np.allclose(delays, 62.5e-12, atol=1e-15)
    # swapped traces give the complement, not the same number
    back = waveform.paired_delays(ends, starts, 250e-12)
    assert np.allclose(back, 187.5e-12, atol=1e-15)


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 1e-9, 1001)
    current = np.full_like(time, -1e-3)  # 1 mA out of the + node of a 0.7 V source
    assert waveform.mean_power(time, current, 0.7, 0, 1e-9) == pytest.approx(0.7e-3, rel=1e-9)
    assert waveform.mean_power(time, 2 * current, 0.7, 0, 1e-9) == pytest.approx(1.4e-3, rel=1e-9)


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time v(a) v(b)\n0 0 0.7\n1e-12 0.1 0.6\n2e-12 0.2 0.5\n")
    table = waveform.read_wrdata(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][2] == pytest.approx(0.5)


@pytest.mark.parametrize("text", ["", "time v(a)\n0 0\n", "time v(a)\n0 0\n1e-12 x\n",
                                  "time v(a)\n0 0\n1e-12\n", "time v(a)\n1e-12 0\n0 0.1\n",
                                  "time v(a)\n0 nan\n1e-12 0\n"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveError):
        waveform.read_wrdata(path)


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(waveform.WaveError):
        waveform.read_wrdata(tmp_path / "absent.txt")


def test_edge_after_and_empty_windows():
    edges = np.array([1.0, 2.0, 3.0])
    assert waveform.edge_after(edges, 1.5) == 2.0
    with pytest.raises(waveform.WaveError):
        waveform.edge_after(edges, 3.5)
    with pytest.raises(waveform.WaveError):
        waveform.mean_power(np.array([0.0, 1.0]), np.array([0.0, 0.0]), 0.7, 2.0, 3.0)
