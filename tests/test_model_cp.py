import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMES = (0, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000)


def run(tmp_path, up):
    params = tmp_path / "params.txt"
    params.write_text("".join(f"cp_release_up_{t}ns_frac {f}\n" for t, f in zip(TIMES, up))
                      + "cp_leak_ua 0\ncp_mismatch_pct 0\ncp_icp_ua 400\n")
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "model/params.sv", "model/cp.sv",
                    "tests/cases/cp_release_tb.sv"], cwd=ROOT, check=True)
    r = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}"], cwd=ROOT,
                       capture_output=True, text=True, check=True)
    rows = re.findall(r"after (\S+) ns: held (\S+) closed (\S+)", r.stdout)
    assert len(rows) == 5, r.stdout + r.stderr
    return {float(a): (float(h), float(c)) for a, h, c in rows}


def test_the_source_follows_its_measured_recovery(tmp_path):
    # none until 100 ns, half at 200 ns, all from 500 ns
    up = [0, 0, 0, 0, 0, 0, 0, 0.5, 1, 1, 1, 1]
    got = run(tmp_path, up)
    assert got[0.5][0] == pytest.approx(0.0, abs=1e-9)
    # the ramp is stepped each ns, 2 uA of it here
    assert got[150.0][0] == pytest.approx(0.4 * 0.25, abs=2.1e-3)
    assert got[350.0][0] == pytest.approx(0.4 * 0.75, abs=2.1e-3)
    assert got[4000.0][0] == pytest.approx(0.4, rel=1e-6)


def test_past_the_table_the_current_is_settled(tmp_path):
    got = run(tmp_path, [0.1] * 12)
    assert got[4000.0][0] == pytest.approx(0.04, rel=1e-6)
    assert got[6000.0][0] == pytest.approx(0.4, rel=1e-6)


def test_a_pump_closed_from_time_zero_never_recovers(tmp_path):
    got = run(tmp_path, [0] * 12)
    assert all(c == pytest.approx(0.4, rel=1e-6) for _, c in got.values())
