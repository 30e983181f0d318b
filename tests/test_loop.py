"""Known answers for bench loop's figures: lock_phase_pp_ps, the correction against the model,
the tail's fit and the settling time it extrapolates, and traces that cannot give a figure."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches", "loop"), os.path.join(ROOT, "benches", "lib"),
                os.path.join(ROOT, "model")]
import compare  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import sequence  # noqa: E402

T = 1 / sequence.FREF


def edges(t_from, t_to):
    return t_from + np.arange(math.floor((t_to - t_from) / T) + 1) * T


# lock_phase_pp_ps

def test_settled_loop_passes_and_a_ringing_one_fails():
    tf = edges(0.0, 2.3e-6)
    settled = 1e-12 * np.sin(2 * np.pi * tf / 0.4e-6)
    pp = loop.phase_pp(tf, settled, 1e-6, 2e-6)
    assert pp == pytest.approx(2e-12, rel=0.02)
    # R / 5: the phase error rings from -59 to +31 ps over the window
    ringing = 45e-12 * np.exp(-(tf - 1e-6) / 3e-6) * np.sin(2 * np.pi * tf / 0.6e-6)
    assert loop.phase_pp(tf, ringing, 1e-6, 2e-6) * 1e12 > 15


def test_phase_pp_needs_the_whole_window():
    tf = edges(0.0, 1.8e-6)
    with pytest.raises(measure.MeasureError):
        loop.phase_pp(tf, np.zeros_like(tf), 1e-6, 2e-6)
    tf = np.delete(edges(0.0, 2.3e-6), 200)
    with pytest.raises(measure.MeasureError):
        loop.phase_pp(tf, np.zeros_like(tf), 1e-6, 2e-6)


# the correction against the model: the model against itself, and a pump too weak or too strong

@pytest.fixture(scope="module")
def models(tmp_path_factory):
    d = tmp_path_factory.mktemp("models")
    start = dict(band=7, code=4, f_vco_hz=sequence.N * sequence.FREF * (1 + 424e-6),
                 phase_err_s=0.5e-9)
    out = {}
    for name, icp in (("nominal", 392e-6), ("weak10", 39.2e-6), ("strong3", 1176e-6)):
        p = str(d / f"{name}.txt")
        compare.loop_params(p, band=7, code=4, f0=4.484e9, k1=1.2e8, k2=-3e6, icp=icp,
                            r=11.25e3, c1=36.8e-12, c2=0.9e-12,
                            f_trim=sequence.ILFD_RATIO * sequence.FREF, f_lo=4.40e9, f_hi=4.61e9,
                            memory={"frac_fast": 0.945, "tau_s": 87.5e-9})
        out[name] = compare.closed_run(p, start, str(d / name), 0.2e-6)
    out["early"] = compare.closed_run(str(d / "nominal.txt"), dict(start, phase_err_s=-0.5e-9),
                                      str(d / "early"), 0.2e-6)
    return out


def as_transistors(m, cycles=11):
    err = [compare.error_at(m["tf"], m["err"], k) for k in range(cycles)]
    t0 = compare.first_cycle(err[0])
    dv = compare.window_mean(m["t"], m["v"], t0, t0 + T) - m["v0"]
    return np.array(err), dv


@pytest.mark.parametrize("name, ok", [("nominal", 1.0), ("weak10", 0.0), ("strong3", 0.0)])
def test_correction_known_answers(models, name, ok):
    err, dv = as_transistors(models[name])
    got = compare.correction(models["nominal"], err, dv, 10)
    assert got["correction_ok"] == ok
    if name == "nominal":
        assert got["corr_shrink_ratio"] == pytest.approx(1, abs=1e-6)
        assert got["corr_vctrl_ratio"] == pytest.approx(1, abs=1e-6)
    assert got["corr_shrink_model_ps"] > 0 and got["corr_vctrl_step_model_mv"] > 0


def test_a_frequency_offset_alone_is_no_correction(models):
    # no loop: the error shrinks by the VCO's 424 ppm alone and vctrl stays
    err = 0.5e-9 - 424e-6 * T * np.arange(11)
    got = compare.correction(models["nominal"], err, 0.0, 10)
    assert got["correction_ok"] == 0


def test_vctrl_the_wrong_way_fails(models):
    err, dv = as_transistors(models["nominal"])
    assert compare.correction(models["nominal"], err, -dv, 10)["correction_ok"] == 0


# the tail's fit and the settling time from it

@pytest.mark.parametrize("ringing", [0.0, 0.05])
def test_tail_fit_on_a_truncated_exponential(ringing):
    tau, final = 400e-9, 0.87
    t = edges(0.0, 0.8e-6)
    x = final + 0.1 * np.exp(-t / tau) + ringing * 0.1 * np.exp(-t / 60e-9) * np.cos(
        2 * np.pi * t / 250e-9)
    f, a, tau_fit, rms = compare.tail_fit(t, x, 0.4e-6)
    # the ringing's remains in the tail move the final value by 0.1% of the step at most
    assert f == pytest.approx(final, abs=1e-6 + ringing * 2e-3)
    assert tau_fit == pytest.approx(tau, rel=0.01 + ringing)
    assert rms < 1e-6 + ringing * 2e-3
    # the mean of the record's last tenth, the old final value, is 3.7 mV off
    assert abs(np.mean(x[t >= 0.72e-6]) - final) > 3e-3
    # 2% of 0.1 past the record's end: extrapolated, as the whole record would give it
    r = compare.response_figures(t, x, 0.1, 0.02)
    assert r["extrapolated"]
    assert r["settle_time"] == pytest.approx(tau * math.log(50), rel=0.01 + ringing)
    t3 = edges(0.0, 3e-6)
    x3 = final + 0.1 * np.exp(-t3 / tau)
    r3 = compare.response_figures(t3, x3, 0.1, 0.02)
    assert not r3["extrapolated"]
    assert r3["settle_time"] == pytest.approx(r["settle_time"], rel=0.01 + ringing)


def test_a_settled_record_is_measured_not_extrapolated():
    t = edges(0.0, 0.8e-6)
    x = 1e-9 * np.exp(-t / 50e-9)
    r = compare.response_figures(t, x, 1e-9, 0.02)
    assert not r["extrapolated"]
    assert r["settle_time"] == pytest.approx(50e-9 * math.log(50), rel=0.01)


def test_a_tail_that_does_not_decay_is_the_named_case():
    t = edges(0.0, 0.8e-6)
    with pytest.raises(compare.Unsettled):
        compare.response_figures(t, 1e-9 * (1 + t / 1e-6), 1e-9, 0.02)


# traces that cannot give a figure raise

def test_missing_or_garbled_traces_raise(tmp_path):
    with pytest.raises(compare.CompareError):
        compare.read_closed(tmp_path / "phase_step_traces.txt")
    p = tmp_path / "garbled.txt"
    p.write_text("# t_s vctrl_v phase_err_s\n" + "".join(f"{k * T} 0.8 1e-12\n" for k in range(20))
                 + "1e-7 0.8\n")
    with pytest.raises(compare.CompareError):
        compare.read_closed(p)
    p.write_text("".join(f"{k * T} 0.8 nan\n" for k in range(20)))
    with pytest.raises(compare.CompareError):
        compare.read_closed(p)
    with pytest.raises(compare.CompareError):
        compare.window_mean(np.arange(10) * 1e-9, np.zeros(10), 5e-9, 20e-9)
    with pytest.raises(compare.CompareError):
        compare.window_mean(np.arange(10) * 1e-9, np.zeros(10), -2e-9, 5e-9)

    with pytest.raises(compare.CompareError):
        compare.error_at(np.array([0.1e-9, 2 * T]), np.zeros(2), 1)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "missing.txt"), 4)

def test_window_mean_from_a_record_that_starts_a_rounding_late():
    t = 1e-15 + np.arange(1000) * 20e-12
    assert compare.window_mean(t, np.full(1000, 0.8), 0.0, T) == pytest.approx(0.8, rel=1e-12)


def test_a_feedback_edge_first_corrects_downwards(models):
    """With the feedback 0.5 ns early the first pump pulse comes before the first reference
    edge: the first cycle starts at it, vctrl falls, and the model against itself reads 1."""
    m = models["early"]
    err, dv = as_transistors(m)
    assert err[0] == pytest.approx(-0.5e-9, abs=5e-12) and dv < 0
    got = compare.correction(m, err, dv, 10)
    assert got["correction_ok"] == 1
    assert compare.correction(m, err, -dv, 10)["correction_ok"] == 0


# the settling run's oscillator takes the varactors' capacitance, the pump being on transistors

def test_the_varactors_alone_leave_the_pump_off_vctrl(tmp_path, monkeypatch):
    sys.path.insert(0, os.path.join(ROOT, "benches", "lpf"))
    import lpf
    import spice
    decks = {}

    def fake_run(tag, text, folder=None):
        decks[tag] = text
        raise measure.MeasureError("stop before reading")

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(spice, "run", fake_run)
    for tag, pump in (("node", True), ("var", False)):
        with pytest.raises(measure.MeasureError):
            lpf.node_capacitance(9, 0.7, tag, pump)
    on_vctrl = [ln for ln in decks["var"].splitlines() if ln.startswith("Xcp ")]
    assert decks["node"].count(lpf.PUMP) == 1
    assert len(on_vctrl) == 1 and " vctrl " not in on_vctrl[0] and " vctrl_cp " in on_vctrl[0]
    assert "\nVcp vctrl_cp 0 0.7" in decks["var"]
