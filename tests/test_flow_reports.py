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


LATENCY_RISE = """rise -> rise
    min     max
   0.00    0.00 source latency
  82.18         network latency phase[1]$_DFF_PN0_/CLK
         102.51 network latency reset_sync[0]$_DFF_PN0_/CLK
---------------
  82.18  102.51 latency
          20.33 skew
"""
LATENCY_FALL = """fall -> fall
    min     max
   0.00    0.00 source latency
  91.91  111.95 latency
          20.04 skew
"""


@pytest.mark.parametrize("report", [
    "Clock divclk\n" + LATENCY_RISE + "\n" + LATENCY_FALL,
    "Clock divclk\n" + LATENCY_FALL + "\n" + LATENCY_RISE,
])
def test_latency_is_the_rising_edge_in_either_order(report):
    assert reads("rising_latency", report) == "82.18 102.51"


@pytest.mark.parametrize("report", [
    "Clock divclk\n" + LATENCY_FALL,
    "Clock divclk\n" + LATENCY_RISE.replace("  82.18  102.51 latency", "  82.18  n/a latency"),
    "",
])
def test_missing_or_garbled_latency_fails(report):
    result = run_reader("rising_latency", report)
    assert result.returncode != 0
    assert "no rising-edge latency" in result.stderr


TIMING = ("* generated\n"
          ".param controller_latency_min_slow=82.18p controller_latency_max_slow=102.51p update_arrival_slow=268.65p\n"
          ".param controller_latency_min_fast=40.88p controller_latency_max_fast=51.07p update_arrival_fast=124.56p\n")


def test_timing_params_read_every_value():
    assert reads("timing_params", TIMING) == (
        "controller_latency_min_slow 82.18 controller_latency_max_slow 102.51 update_arrival_slow 268.65 "
        "controller_latency_min_fast 40.88 controller_latency_max_fast 51.07 update_arrival_fast 124.56")


def test_timing_file_without_params_fails():
    result = run_reader("timing_params", "* generated\n.param none\n")
    assert result.returncode != 0
    assert "no timing parameters" in result.stderr


def current(fresh, committed):
    script = f"source {{{READERS}}}\nputs [timing_current {{{fresh}}} {{{committed}}} 1.0]\n"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def test_timing_file_within_a_picosecond_is_current():
    assert current(TIMING, TIMING.replace("268.65p", "269.55p")) == "1"


@pytest.mark.parametrize("fresh, committed", [
    (TIMING, TIMING.replace("268.65p", "270.65p")),
    (TIMING.replace("268.65p", "270.65p"), TIMING),
    (TIMING, TIMING.replace("40.88p", "81.76p")),
    (TIMING, TIMING.replace(" update_arrival_fast=124.56p", "")),
    (TIMING.replace(" update_arrival_fast=124.56p", ""), TIMING),
])
def test_stale_or_short_timing_file_is_not_current(fresh, committed):
    assert current(fresh, committed) == "0"
