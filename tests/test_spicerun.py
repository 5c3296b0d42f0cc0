import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spicerun  # noqa: E402

NETLIST = """* two cells
.subckt INV A Y
+ VDD VSS
MP Y A VDD VDD pmos_lvt l=20n
+ nfin=2
.param w=1
MN Y A VSS VSS nmos_lvt l=20n nfin=1
.ends INV
.subckt buf A Y VDD VSS
X1 A mid VDD VSS inv
.ends
"""


def test_ports_and_lines_with_continuations_joined():
    cells = spicerun.subcircuits(NETLIST)
    assert sorted(cells) == ["buf", "inv"]
    assert cells["inv"].ports == ["a", "y", "vdd", "vss"]
    assert cells["inv"].lines[0] == ["mp", "y", "a", "vdd", "vdd", "pmos_lvt", "l=20n", "nfin=2"]
    assert len(cells["inv"].lines) == 2


def test_a_repeated_cell_keeps_its_last_body_unless_unique():
    repeated = NETLIST + ".subckt inv A Y VDD VSS\nMN Y A VSS VSS nmos_lvt nfin=3\n.ends\n"
    assert spicerun.subcircuits(repeated)["inv"].lines == [["mn", "y", "a", "vss", "vss", "nmos_lvt", "nfin=3"]]
    with pytest.raises(spicerun.SpiceError):
        spicerun.subcircuits(repeated, unique=True)


def test_an_unnamed_subcircuit_fails():
    with pytest.raises(spicerun.SpiceError):
        spicerun.subcircuits(".subckt\n.ends\n")
