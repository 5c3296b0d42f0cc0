"""Readers of the flow's route log and final constraints (flow/reports.tcl)."""

import subprocess
from pathlib import Path

import pytest

READERS = Path(__file__).resolve().parents[1] / "flow" / "reports.tcl"


def run_reader(call, text):
    script = f"source {{{READERS}}}\nputs [{call} {{{text}}}]\n"
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=False)


def reads(call, text):
    result = run_reader(call, text)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def test_route_count_is_the_last_pass():
    log = "Completing 90% with 69 violations.\nNumber of violations = 69.\nNumber of violations = 3.\n"
    assert reads("route_violations", log) == "3"


def test_route_log_without_count_fails():
    result = run_reader("route_violations", "Completing 90% with 69 violations.\n")
    assert result.returncode != 0
    assert "no violation count" in result.stderr


SDC = "create_clock -name divclk -period 1600.0000 [get_ports {{clk}}]\n{}\n{}\n"


@pytest.mark.parametrize("early, late, expected", [
    ("0.9500", "1.0500", "5.00"),
    ("0.9700", "1.0500", "3.00"),
    ("0.9500", "1.0300", "3.00"),
    ("0.9000", "1.0800", "8.00"),
])
def test_derate_is_the_smaller_margin(early, late, expected):
    sdc = SDC.format(f"set_timing_derate -early {early}", f"set_timing_derate -late {late}")
    assert reads("derate_pct", sdc) == expected


@pytest.mark.parametrize("sdc", [
    SDC.format("set_timing_derate -early 0.95", ""),
    SDC.format("", "set_timing_derate -late 1.05"),
    SDC.format("set_timing_derate -early 0.9x", "set_timing_derate -late 1.05"),
])
def test_missing_or_garbled_derate_fails(sdc):
    result = run_reader("derate_pct", sdc)
    assert result.returncode != 0
    assert "no early and late derate" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_reader("read_text", str(tmp_path / "5_2_route.log"))
    assert result.returncode != 0
    assert "missing" in result.stderr
