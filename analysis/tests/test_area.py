import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import area  # noqa: E402

NETLIST = """\
.subckt outer a b vdd vss units=1
xinner a b vdd vss inner wn=2 m={2*units}
xcap a b sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=3
.subckt nested a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends nested
.ends outer
.subckt inner a y vdd vss wn=0.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1
+ l=0.15
.ends inner
"""


def test_hierarchy_and_multipliers(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    cells = area.read_subcircuits([path])
    inner = 2 * (2 + 0.6) * (0.15 + 0.8) + (1 + 0.6) * (0.15 + 0.8)
    capacitor = 3 * 4.5 * 4.5
    assert area.block_area("outer", cells, {"units": 2.0}) == pytest.approx(4 * inner + capacitor)
    assert area.block_area("nested", cells) == pytest.approx(1.6 * 0.95)


def test_unknown_device_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt odd a b\nxq a b sky130_fd_pr__diode_pw2nd_05v5 w=1 l=1\n.ends odd\n")
    with pytest.raises(area.AreaError):
        area.block_area("odd", area.read_subcircuits([path]))
