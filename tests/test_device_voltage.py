import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "lib"))
import device_voltage as dv  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = """bench title
.subckt inv vdd vss a y
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv
Xdrive hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Xdut vdd 0 hold holdb inv
"""


def test_a_kit_standard_cell_is_a_driver_not_a_device():
    found = dv.mosfets(DECK)
    assert [f[0] for f in found] == ["xdut.xmp", "xdut.xmn"]
    assert found[0][1:] == ("holdb", "hold", "vdd", "vdd", True)


def test_an_undefined_cell_still_fails():
    with pytest.raises(MeasureError, match="no file of the deck defines"):
        dv.mosfets(DECK.replace("sky130_fd_sc_hd__buf_2", "buf_2"))
