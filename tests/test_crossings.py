"""Tests of the crossings' plumbing: the crossing's header changes only what the crossing changes."""
import os
import sys

sys.path[:0] = [os.path.join(os.path.dirname(__file__), "..", "benches", d) for d in ("lib", "crossings")]
import crossings  # noqa: E402

HEADER = """* ss_hot
.include /kit/combined/continuous/parameters_fet_ss.spice
.include /kit/combined/continuous/parameters_res_high.spice
.include /kit/combined/continuous/parameters_cap_high.spice
.include /kit/combined/rescap/res_high__cap_high.spice
.include /kit/combined/rescap/res_high__cap_high__lin.spice
.temp 125
.param vdd=1.71
"""


def test_crossing_header_changes_only_the_crossing():
    h = crossings.crossing_header(HEADER, "ss_rc_low", "ss_hot", {"res": "low", "cap": "low"})
    assert "parameters_res_low.spice" in h and "parameters_cap_low.spice" in h
    assert "res_low__cap_low.spice" in h and "res_low__cap_low__lin.spice" in h
    assert "parameters_fet_ss.spice" in h and ".temp 125" in h and ".param vdd=1.71" in h
    h = crossings.crossing_header(HEADER, "ss_cold", "ss_hot", {"temp": -40.0})
    assert ".temp -40.0" in h and ".temp 125" not in h and "res_high__cap_high.spice" in h
