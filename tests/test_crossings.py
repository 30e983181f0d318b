"""Tests of the crossings' plumbing: the VCO swing that drives bench ilfd, and the crossing's
header, which changes only what the crossing changes."""
import os
import sys

import pytest

sys.path[:0] = [os.path.join(os.path.dirname(__file__), "..", "benches", d) for d in ("lib", "ilfd", "crossings")]
import crossings  # noqa: E402
import ilfd  # noqa: E402
from measure import MeasureError  # noqa: E402

HEADER = """* ss_hot
.include /kit/combined/continuous/parameters_fet_ss.spice
.include /kit/combined/continuous/parameters_res_high.spice
.include /kit/combined/continuous/parameters_cap_high.spice
.include /kit/combined/rescap/res_high__cap_high.spice
.include /kit/combined/rescap/res_high__cap_high__lin.spice
.temp 125
.param vdd=1.71
"""


def corner_env(monkeypatch, name, swing=None):
    for k, v in (("SIGNOFF_CORNER", name), ("SIGNOFF_VDD", "1.71"), ("SIGNOFF_TEMP", "-40"),
                 ("SIGNOFF_COIL_Q", "10")):
        monkeypatch.setenv(k, v)
    if swing is None:
        monkeypatch.delenv("VCO_SWING_V", raising=False)
    else:
        monkeypatch.setenv("VCO_SWING_V", swing)


def test_sign_off_corners_keep_their_swing_whatever_the_environment(monkeypatch):
    corner_env(monkeypatch, "ss_hot", "0.5")
    assert ilfd.ain() == 0.95


def test_a_crossing_takes_the_swing_given(monkeypatch):
    corner_env(monkeypatch, "ss_cold", "0.912")
    assert ilfd.ain() == 0.912


def test_a_crossing_without_a_swing_fails(monkeypatch):
    corner_env(monkeypatch, "ss_cold")
    with pytest.raises(MeasureError, match="no VCO swing"):
        ilfd.ain()


def test_crossing_header_changes_only_the_crossing():
    h = crossings.crossing_header(HEADER, "ss_rc_low", "ss_hot", {"res": "low", "cap": "low"})
    assert "parameters_res_low.spice" in h and "parameters_cap_low.spice" in h
    assert "res_low__cap_low.spice" in h and "res_low__cap_low__lin.spice" in h
    assert "parameters_fet_ss.spice" in h and ".temp 125" in h and ".param vdd=1.71" in h
    h = crossings.crossing_header(HEADER, "ss_cold", "ss_hot", {"temp": -40.0})
    assert ".temp -40.0" in h and ".temp 125" not in h and "res_high__cap_high.spice" in h
