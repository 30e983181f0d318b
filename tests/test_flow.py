import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches", "flow"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402


def path(kind, corner, slack, endpoint="u_seq.state[0]$_DFF_PN0_"):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: u_seq.timer[2]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk_logic)
Endpoint: {endpoint}
          (rising edge-triggered flip-flop clocked by clk_logic)
Path Group: clk_logic
Path Type: {kind}
Corner: {corner}

  Delay    Time   Description
---------------------------------------------------------
   0.00    0.00   clock clk_logic (rise edge)
   1.53    1.53 ^ u_seq.timer[2]$_DFF_PN0_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.82    2.35 v u_seq.timer[2]$_DFF_PN0_/Q (sky130_fd_sc_hd__dfrtp_1)
           2.35   data arrival time
---------------------------------------------------------
          26.99   data required time
          -2.35   data arrival time
---------------------------------------------------------
{slack:11.2f}   slack ({verdict})


"""


# known answers

def test_setup_and_hold_are_read_at_their_corners():
    text = path("max", "slow", 1.63) + path("min", "fast", 0.11) + path("min", "slow", 0.02)
    assert flow.worst_slack(text, "max", "slow") == pytest.approx(1.63)
    assert flow.worst_slack(text, "min", "fast") == pytest.approx(0.11)


def test_a_violated_path_reads_negative():
    text = path("max", "slow", -0.25)
    assert flow.worst_slack(text, "max", "slow") == pytest.approx(-0.25)


def test_no_violations_in_report_and_log():
    log = "[INFO DRT-0199]   Number of violations = 753.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.drc_violations("", log) == 0


def test_violations_counted_from_the_report():
    marker = "violation type: Short\n\tsrcs: net:_0387_ net:net105\n\tbbox = (1, 2) - (3, 4) on Layer met1\n"
    log = "Number of violations = 5.\nNumber of violations = 2.\n"
    assert flow.drc_violations(2 * marker, log) == 2


def test_the_bench_prints_its_three_figures(tmp_path, monkeypatch, capsys):
    for name in ("RESULTS", "REPORTS", "LOGS"):
        monkeypatch.setattr(flow, name, str(tmp_path))
    (tmp_path / "6_final.gds").write_bytes(b"\x00\x06\x00\x02")
    (tmp_path / "6_corners.rpt").write_text(path("max", "slow", 0.63) + path("min", "fast", 0.11))
    (tmp_path / "5_route_drc.rpt").write_text("")
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    flow.main()
    assert capsys.readouterr().out == "setup_slack_ns = 0.630\nhold_slack_ns = 0.110\ndrc_violations = 0\n"


# worst-case picks in both orders

@pytest.mark.parametrize("order", [(0.63, 1.63), (1.63, 0.63)])
def test_worst_setup_path_whichever_comes_first(order):
    text = "".join(path("max", "slow", s) for s in order)
    assert flow.worst_slack(text, "max", "slow") == pytest.approx(0.63)


@pytest.mark.parametrize("order", [(-0.04, 0.14), (0.14, -0.04)])
def test_worst_hold_path_whichever_comes_first(order):
    text = "".join(path("min", "fast", s) for s in order)
    assert flow.worst_slack(text, "min", "fast") == pytest.approx(-0.04)


# missing or garbled reports

def test_a_missing_corner_fails():
    with pytest.raises(FlowError, match="no min path at the fast corner"):
        flow.worst_slack(path("max", "slow", 1.0), "min", "fast")


def test_an_empty_timing_report_fails():
    with pytest.raises(FlowError):
        flow.worst_slack("", "max", "slow")


def test_a_path_cut_before_its_slack_fails():
    text = path("max", "slow", 1.0).split("data required time")[0]
    with pytest.raises(FlowError, match="lacks its type, corner or slack"):
        flow.worst_slack(text, "max", "slow")


def test_a_garbled_slack_fails():
    text = path("max", "slow", 1.0).replace("1.00   slack", "1.O0   slack")
    with pytest.raises(FlowError):
        flow.worst_slack(text, "max", "slow")


def test_a_router_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no count"):
        flow.drc_violations("", "[INFO DRT-0194] Start detail routing.\n")


def test_a_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="ends at 3 violations"):
        flow.drc_violations("", "Number of violations = 3.\n")


def test_missing_reports_fail_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "RESULTS", str(tmp_path))
    monkeypatch.setattr(flow, "REPORTS", str(tmp_path))
    monkeypatch.setattr(flow, "LOGS", str(tmp_path))
    with pytest.raises(SystemExit) as e:
        flow.main()
    assert "6_final.gds is missing" in str(e.value)
    assert capsys.readouterr().out == ""
