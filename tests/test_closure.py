import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import model  # noqa: E402
import measure  # noqa: E402

FREF = 150e6
F0 = model.N * FREF


def trace(tmp_path, steps, t0=15e-6):
    """closure.txt with rising edges at F0 (1 + x) for each (x, cycles) in steps."""
    t = [t0]
    for x, cycles in steps:
        for _ in range(cycles):
            t.append(t[-1] + 1 / (F0 * (1 + x)))
    path = tmp_path / "closure.txt"
    with open(path, "w") as f:
        f.write("# t_ns vctrl_v hold\n")
        f.writelines(f"{x * 1e9:.6f} 0.85000 0\n" for x in t)
    return str(path)


def test_swing_known_answer(tmp_path):
    # 50 cycles 0.5% fast, one 1.2% fast, 49 at 0.5%, 200 at 0.5% slow, 300 on frequency
    path = trace(tmp_path, [(0.005, 50), (0.012, 1), (0.005, 49), (-0.005, 200), (0.0, 300)])
    up, down, at, f_max, f_min, span = model.closure_swing(path, FREF)
    assert up == pytest.approx(0.012, abs=1e-5)
    assert down == pytest.approx(-0.005, abs=1e-5)
    assert at == pytest.approx(50 / (F0 * 1.005) + 1 / (F0 * 1.012), rel=1e-5)
    assert f_max == pytest.approx(F0 * 1.012, rel=1e-5)
    assert f_min == pytest.approx(F0 * 0.995, rel=1e-5)
    assert span == pytest.approx(99 / (F0 * 1.005) + 1 / (F0 * 1.012) + 200 / (F0 * 0.995)
                                 + 300 / F0, rel=1e-5)


def test_swing_at_the_larger_side_and_at_another_reference(tmp_path):
    fref = 146.7e6
    f0 = model.N * fref
    path = trace(tmp_path, [(f0 / F0 * 1.002 - 1, 50), (f0 / F0 * 0.98 - 1, 4),
                            (f0 / F0 * 0.97 - 1, 1), (f0 / F0 * 0.98 - 1, 5), (f0 / F0 - 1, 100)])
    up, down, at, _, _, _ = model.closure_swing(path, fref)
    assert up == pytest.approx(0.002, abs=1e-5)
    assert down == pytest.approx(-0.03, abs=1e-5)
    assert at == pytest.approx(50 / (f0 * 1.002) + 4 / (f0 * 0.98) + 1 / (f0 * 0.97), rel=1e-5)


def test_swing_missing_short_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.closure_swing(str(tmp_path / "none.txt"), FREF)
    with pytest.raises(measure.MeasureError):
        model.closure_swing(trace(tmp_path, [(0.0, 10)]), FREF)
    bad = tmp_path / "bad.txt"
    bad.write_text("# t_ns vctrl_v hold\n15000.0 0.85 0\n15000.2 x 0\n")
    with pytest.raises(measure.MeasureError):
        model.closure_swing(str(bad), FREF)
    two = tmp_path / "two.txt"
    two.write_text("# t_ns vctrl_v hold\n" + "".join(f"{15000 + 0.2222 * k:.6f} 0.85\n"
                                                     for k in range(100)))
    with pytest.raises(measure.MeasureError):
        model.closure_swing(str(two), FREF)
