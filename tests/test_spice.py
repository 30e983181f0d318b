"""Tests of the deck and raw-file helpers in benches/lib/spice.py: the nodes that a deck's
top-level sources fix, and the first point of an ascii raw file, with a clear MeasureError on a
file that cannot be read."""
import os
import sys

import pytest

sys.path[:0] = [os.path.join(os.path.dirname(__file__), "..", "benches", "lib")]
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = """a deck
Vdd vdd 0 1.8
Vref2 ref_s ref_a pulse(0 1.8 1n)
Brefb refb 0 V = 1.8-v(ref)
Bload x 0 I = v(x)/1k
Rref ref_s ref 50
.subckt inner a b
Vin a mid 0
.ends
Xi ref out inner
.end
"""

RAW = """Title: t
Date: d
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(xi.b)\tvoltage
Values:
 0\t0.000000000000000e+00
\t1.5
\t-0.25
 1\t1e-12
\t1.6
\t-0.2
"""


def test_source_nodes_are_the_top_level_voltage_sources():
    assert spice.source_nodes(DECK) == {"vdd", "0", "ref_s", "ref_a", "refb"}


def test_read_point_is_the_first_point(tmp_path):
    p = tmp_path / "op.raw"
    p.write_text(RAW)
    assert spice.read_point(str(p)) == {"time": 0.0, "v(a)": 1.5, "v(xi.b)": -0.25}


def test_read_point_short_file_fails(tmp_path):
    p = tmp_path / "op.raw"
    p.write_text(RAW.split("\t-0.25")[0])
    with pytest.raises(MeasureError):
        spice.read_point(str(p))


def test_read_point_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        spice.read_point(str(tmp_path / "none.raw"))
