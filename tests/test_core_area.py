import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import core_area  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "core_area_tiny.sp"
LEF = """SITE asap7sc7p5t
  CLASS CORE ;
  SIZE 0.054 BY 0.270 ;
END asap7sc7p5t

MACRO DFFHQNx1_ASAP7_75t_R
  CLASS CORE ;
  SIZE 1.08 BY 0.27 ;
  SITE asap7sc7p5t ;
END DFFHQNx1_ASAP7_75t_R
"""
COLUMN = 0.054 * 0.270
FIN_CAP = 0.05e-15


def test_known_answer():
    rows = core_area.estimate(core_area.load([CASE]), "tiny_core", core_area.lef_sizes(LEF), FIN_CAP)
    assert list(rows) == ["inv_pair", "flop_holder", "capacitors"]
    # p side wider in the inverters: 2 x (3 fingers + 1) against 2 x (1 + 1)
    assert rows["inv_pair"] == {"devices": 4, "fins": 18, "fingers": 8, "kit_cells": 0,
                                "area": pytest.approx(8 * COLUMN)}
    # n side wider next to the flop: 2 fingers + 1, no p device
    assert rows["flop_holder"]["fingers"] == 2 and rows["flop_holder"]["kit_cells"] == 1
    assert rows["flop_holder"]["area"] == pytest.approx(3 * COLUMN + 1.08 * 0.27)
    # 0.3 fF at 0.05 fF a fin is 6 fins, 2 fingers and a break, twice
    assert rows["capacitors"] == {"devices": 2, "fins": 12, "fingers": 4, "kit_cells": 0,
                                  "area": pytest.approx(6 * COLUMN)}


def test_transistors_leave_out_capacitors_and_kit_cells():
    rows = core_area.estimate(core_area.load([CASE]), "tiny_core", core_area.lef_sizes(LEF), FIN_CAP)
    # two inverters of two devices and the holder's one device, beside one flop
    assert core_area.transistors(rows) == (5, 1)


def test_site_is_not_taken_from_a_macro():
    sizes = core_area.lef_sizes(LEF)
    assert sizes["asap7sc7p5t"] == (0.054, 0.27)
    assert sizes["dffhqnx1_asap7_75t_r"] == (1.08, 0.27)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        core_area.load([tmp_path / "absent.sp"])
    with pytest.raises(SystemExit):
        core_area.load([])
    with pytest.raises(SystemExit):
        core_area.estimate(core_area.load([CASE]), "dll_core", core_area.lef_sizes(LEF), FIN_CAP)


@pytest.mark.parametrize("old, new", [
    ("{0.3f*cap_scale}", "{0.3q*cap_scale}"),
    ("l=20n nfin=7", "l=20n"),
    ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx9_ASAP7_75t_R"),
    ("X_first A b VDD VSS inv_pair", "X_first A b VDD VSS inv_triple"),
    ("Cw_b b VSS", "R_b b VSS"),
    (".ends inv_pair", ".ends inv_pair\n.subckt inv_pair A Y VDD VSS\n.ends inv_pair"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    garbled = tmp_path / "garbled.sp"
    text = CASE.read_text()
    assert old in text
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(SystemExit):
        core_area.estimate(core_area.load([garbled]), "tiny_core", core_area.lef_sizes(LEF), FIN_CAP)


@pytest.mark.parametrize("values", ["6.67e-17 6.56e-17", "6.56e-17 6.67e-17"])
def test_fin_capacitance_takes_the_lesser(values):
    assert core_area.fin_capacitance(f"fin_cap {values}\ngate_cap_finished\n") == pytest.approx(6.56e-17)


@pytest.mark.parametrize("log", ["fin_cap 6.67e-17 6.56e-17\n", "fin_cap 6.67e-17\ngate_cap_finished\n",
                                 "fin_cap 6.67e-14 6.56e-14\ngate_cap_finished\n", "gate_cap_finished\n",
                                 "fin_cap -6.67e-17 6.56e-17\ngate_cap_finished\n"])
def test_fin_capacitance_rejects_a_bad_log(log):
    with pytest.raises(SystemExit):
        core_area.fin_capacitance(log)
