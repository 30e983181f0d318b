import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
import budget  # noqa: E402
from budget import BudgetError  # noqa: E402

N = 30


def textbook(zeta, wn=2 * math.pi * 1e6, icp=400e-6, c1=25e-12):
    """The second-order loop (C2 = 0) with natural frequency wn and damping zeta: Kvco and R
    from wn^2 = Icp Kv / (2 pi N C1), zeta = R C1 wn / 2, Kv = 2 pi Kvco."""
    kv = wn ** 2 * 2 * math.pi * N * c1 / icp
    return dict(icp=icp, kvco=kv / (2 * math.pi), r=2 * zeta / (c1 * wn), c1=c1, c2=1e-22, n=N)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_second_order_crossover_and_margin(zeta):
    # |G| = 1 at wc^2 = wn^2 (2 zeta^2 + sqrt(4 zeta^4 + 1)); PM = atan(2 zeta wc / wn)
    wn = 2 * math.pi * 1e6
    lp = textbook(zeta, wn)
    x = math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    assert budget.bandwidth(**lp) == pytest.approx(x * wn / (2 * math.pi), rel=1e-6)
    assert budget.phase_margin(**lp) == pytest.approx(math.degrees(math.atan(2 * zeta * x)),
                                                      abs=1e-4)


def test_critically_damped_known_figures():
    lp = textbook(1.0)
    assert budget.bandwidth(**lp) / 1e6 == pytest.approx(2.0582, abs=1e-4)
    assert budget.phase_margin(**lp) == pytest.approx(76.35, abs=0.01)


def test_third_order_margin_peaks_between_zero_and_pole():
    # C1/C2 = 29: the most phase, atan((b - 1) / (2 sqrt b)) with b = 1 + C1/C2 = 69.3 deg, lies
    # at the geometric mean of the zero and the pole; put the crossover there
    r, c1 = 10.4e3, 25e-12
    c2 = c1 / 29
    wz = 1 / (r * c1)
    wp = (c1 + c2) / (r * c1 * c2)
    wc = math.sqrt(wz * wp)
    g1 = abs(budget.open_loop_gain(wc / (2 * math.pi), 1.0, 1.0, r, c1, c2, N))
    kvco = 1 / g1  # icp * kvco scaled for |G(wc)| = 1
    b = 1 + c1 / c2
    assert budget.bandwidth(1.0, kvco, r, c1, c2, N) == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    assert budget.phase_margin(1.0, kvco, r, c1, c2, N) == pytest.approx(
        math.degrees(math.atan((b - 1) / (2 * math.sqrt(b)))), abs=1e-4)


def test_delay_costs_w_tau():
    lp = textbook(1.0)
    fc = budget.bandwidth(**lp)
    tau = 1e-9
    # a delay leaves |G| alone, so the crossover stays and the margin drops by w_c tau
    assert budget.bandwidth(**lp, delay=tau) == pytest.approx(fc, rel=1e-9)
    assert budget.phase_margin(**lp) - budget.phase_margin(**lp, delay=tau) == pytest.approx(
        360 * fc * tau, abs=1e-6)
    assert budget.loop_delay(1 / 150e6, 0.5e-9) == pytest.approx(3.8333e-9, rel=1e-4)


def test_closed_loop_limits():
    lp = textbook(1.0)
    lo, hi = 1e3, 1e9
    assert budget.closed_loop_in(lo, **lp) == pytest.approx(N, rel=1e-3)
    assert budget.closed_loop_vco(hi, **lp) == pytest.approx(1, rel=1e-3)
    assert budget.closed_loop_vco(lo, **lp) < 1e-4


def test_integrated_jitter_flat_and_one_over_f2():
    f = budget.offsets()
    s0 = 1e-14
    want = math.sqrt(s0 * (40e6 - 1e4)) / (2 * math.pi * 750e6)
    assert budget.integrated_jitter(f, np.full_like(f, s0), 750e6) == pytest.approx(want, rel=1e-9)
    a = 1e-2
    want = math.sqrt(a * (1 / 1e4 - 1 / 40e6)) / (2 * math.pi * 4.5e9)
    # trapezoid on 50 points a decade: within 0.1% for 1/f^2
    assert budget.integrated_jitter(f, a / f ** 2, 4.5e9) == pytest.approx(want, rel=1e-3)


def test_jitter_in_seconds_is_the_same_at_any_divided_carrier():
    f = budget.offsets()
    s = 1e-3 / f ** 2
    assert budget.integrated_jitter(f, s, 4.5e9) == pytest.approx(
        budget.integrated_jitter(f, s / 36, 750e6), rel=1e-12)


def test_reference_floor_and_edge_psd():
    assert budget.reference_phase_psd(-150) == pytest.approx(2e-15)
    # white edge jitter sigma at f: integrated over B it is sigma sqrt(2 B / f)
    f = budget.offsets()
    sig, fe = 100e-15, 750e6
    s = np.full_like(f, budget.edge_jitter_phase_psd(sig, fe))
    assert budget.integrated_jitter(f, s, fe) == pytest.approx(
        sig * math.sqrt(2 * (40e6 - 1e4) / fe), rel=1e-9)


def test_pump_noise_known_answer():
    # 1e-22 A^2/Hz at 3% duty through 400 uA: 3e-24 (2 pi / 4e-4)^2
    s = budget.pump_phase_psd(budget.pump_noise_psd(1e-22, 0.2e-9, 6.6667e-9), 400e-6)
    assert float(s) == pytest.approx(1e-22 * 0.2 / 6.6667 * (2 * math.pi / 4e-4) ** 2, rel=1e-6)


def test_vco_phase_noise_white_and_flicker():
    f = np.array([1e4, 1e6])
    h = np.array([1.0, -1.0, 1.0, -1.0]) * 1e-3
    sw = np.full(4, 1e-22)
    sf = np.zeros((4, 2))
    w0 = 2 * math.pi * 4.5e9
    got = budget.vco_phase_noise(f, 4.5e9, h, sw, sf)
    assert got == pytest.approx(w0 ** 2 * 1e-6 * 1e-22 / (2 * math.pi * f) ** 2, rel=1e-12)
    # a flicker excess with an ISF of zero mean converts to nothing
    sf = np.full((4, 2), 1e-18)
    assert budget.vco_phase_noise(f, 4.5e9, h, sw, sf) == pytest.approx(got, rel=1e-12)


def test_resistor_noise_at_low_frequency_is_4ktr():
    # far below the zero the filter passes R's noise whole: 1/sC2 against 1/sC1 + 1/sC2
    s = budget.resistor_vctrl_psd(1e2, 10e3, 25e-12, 0.87e-12, 300)
    assert float(s) == pytest.approx(4 * budget.BOLTZMANN * 300 * 10e3 * (25 / 25.87) ** 2,
                                     rel=1e-3)


@pytest.mark.parametrize("bad", [None, "abc", float("nan"), -1.0, 0.0, float("inf")])
def test_missing_and_garbled_loop_inputs(bad):
    lp = textbook(1.0)
    lp["icp"] = bad
    with pytest.raises(BudgetError):
        budget.bandwidth(**lp)
    with pytest.raises(BudgetError):
        budget.phase_margin(**lp)


def test_no_crossing_is_an_error():
    lp = textbook(1.0)
    lp["icp"] = 1e-30
    with pytest.raises(BudgetError):
        budget.bandwidth(**lp)


def test_garbled_noise_inputs():
    f = budget.offsets()
    with pytest.raises(BudgetError):
        budget.integrated_jitter(f, np.full(len(f) - 1, 1e-14), 750e6)
    with pytest.raises(BudgetError):
        budget.integrated_jitter(f[5:], np.full(len(f) - 5, 1e-14), 750e6)
    s = np.full_like(f, 1e-14)
    s[3] = float("nan")
    with pytest.raises(BudgetError):
        budget.integrated_jitter(f, s, 750e6)
    s[3] = -1
    with pytest.raises(BudgetError):
        budget.integrated_jitter(f, s, 750e6)
    with pytest.raises(BudgetError):
        budget.vco_phase_noise(f, 4.5e9, [1.0, 2.0], [1.0], np.zeros((2, len(f))))
    with pytest.raises(BudgetError):
        budget.vco_phase_noise(f[:2], 4.5e9, [1.0, float("nan")], [1.0, 1.0], np.zeros((2, 2)))
    with pytest.raises(BudgetError):
        budget.edge_jitter(0.0, 1e10, 300)


def test_memory_none_and_whole_fast_share_change_nothing():
    lp = textbook(0.707)
    assert budget.bandwidth(**lp, memory=(1.0, 90e-9)) == pytest.approx(budget.bandwidth(**lp),
                                                                        rel=1e-9)
    assert budget.phase_margin(**lp, memory=(1.0, 90e-9)) == pytest.approx(
        budget.phase_margin(**lp), abs=1e-9)


def test_memory_known_answer_at_the_crossover():
    # 5.5% through a pole of 87.5 ns at 2.9 MHz: atan(0.945 x) - atan(x), x = w tau = 1.594,
    # costs 1.5 degrees, and |M| is 0.96
    f, fast, tau = 2.9e6, 0.945, 87.5e-9
    x = 2 * math.pi * f * tau
    m = budget.vco_memory(f, (fast, tau))
    assert complex(m) == pytest.approx(fast + (1 - fast) / (1 + 1j * x), rel=1e-12)
    assert abs(m) == pytest.approx(0.960, abs=1e-3)
    cost = math.degrees(math.atan(fast * x) - math.atan(x))
    assert cost == pytest.approx(-1.48, abs=0.01)
    r, c1, c2 = 10e3, 25e-12, 0.9e-12
    assert budget.open_loop_phase_deg(f, r, c1, c2, 1e-9, (fast, tau)) - \
        budget.open_loop_phase_deg(f, r, c1, c2, 1e-9) == pytest.approx(cost, abs=1e-9)


def test_memory_phase_is_the_gains_angle():
    r, c1, c2, tau = 9e3, 29e-12, 1e-12, 3.9e-9
    for f in (3e5, 2e6, 2.5e7):
        g = budget.open_loop_gain(f, 4e-4, 1.2e8, r, c1, c2, N, tau, (0.9, 80e-9))
        want = budget.open_loop_phase_deg(f, r, c1, c2, tau, (0.9, 80e-9))
        assert (math.degrees(np.angle(g)) - want) % 360 == pytest.approx(0, abs=1e-6)


def test_memory_lowers_the_crossover_and_the_margin():
    lp = textbook(1.0)
    fc = budget.bandwidth(**lp)
    mem = (0.9, 1 / (2 * math.pi * fc / 3))
    assert budget.bandwidth(**lp, memory=mem) < fc
    assert budget.phase_margin(**lp, memory=mem) < budget.phase_margin(**lp)


@pytest.mark.parametrize("mem", [(0.0, 9e-8), (1.5, 9e-8), (float("nan"), 9e-8), (None, 9e-8),
                                 (0.9, 0.0), (0.9, -1e-9), (0.9, float("inf"))])
def test_garbled_memory(mem):
    with pytest.raises(BudgetError):
        budget.bandwidth(**textbook(1.0), memory=mem)


# the fit's own functions (model/fit.py)
import fit  # noqa: E402
from fit import FitError  # noqa: E402


def test_kick_shifts_known_answer():
    # crossings every T, shifted by known steps at each kick
    period = 222e-12
    kicks = np.array([10, 16, 22, 28]) * period + 0.3 * period
    steps = np.array([0.5e-12, -0.2e-12, 0.1e-12, 0.0])
    n = np.arange(40)
    tc = n * period + 1e-9
    for k, tk in enumerate(kicks):
        tc = tc + np.where(n * period > tk, steps[k], 0.0)
    got = fit.kick_shifts(tc + 0.0, kicks + 1e-9, period)
    assert got == pytest.approx(steps, abs=1e-16)
    assert fit.kick_phases(tc, kicks + 1e-9, period) == pytest.approx(np.full(4, 0.3), abs=0.01)


def test_kick_shifts_lost_cycle_is_an_error():
    period = 1.0
    tc = np.array([0, 1, 2, 4, 5, 6, 7, 8.0])
    with pytest.raises(FitError):
        fit.kick_shifts(tc, [3.5], period)


def test_isf_grid_is_antisymmetric():
    ph = np.linspace(0, 1, 32, endpoint=False)
    h = np.sin(2 * np.pi * ph) + 0.1  # an offset that the mirror removes
    g = fit.isf_on_grid(ph, h, 16)
    assert g == pytest.approx(np.sin(2 * np.pi * np.arange(16) / 16), abs=0.02)
    assert g[:8] == pytest.approx(-g[8:], abs=1e-12)


def test_params_round_trip_and_garbled(tmp_path):
    p = tmp_path / "p.txt"
    fit.write_params(p, {"icp_a": 4e-4, "r_ohm": 12000}, ["a comment"])
    assert fit.read_params(p) == {"icp_a": 4e-4, "r_ohm": 12000}
    for bad in ("icp_a\n", "icp_a 1 2\n", "icp_a x\n", "icp_a nan\n", "icp_a 1\nicp_a 2\n"):
        p.write_text(bad)
        with pytest.raises(FitError):
            fit.read_params(p)
    with pytest.raises(FitError):
        fit.write_params(p, {"x": float("inf")})


def test_ilfd_lag_from_the_range():
    # +-2.4% about 4.5 GHz: a half-range of 36 MHz at 1.5 GHz, 1 / (2 pi 36 MHz) = 4.42 ns
    assert fit.ilfd_lag(4.5e9 * 0.976, 4.5e9 * 1.024) == pytest.approx(4.421e-9, rel=1e-3)
    for lo, hi in ((4.6e9, 4.4e9), (0.0, 4.5e9), (4.5e9, 4.5e9)):
        with pytest.raises(FitError):
            fit.ilfd_lag(lo, hi)


def test_psd_and_node_capacitance():
    f = np.logspace(3, 9, 61)
    assert fit.psd_at(f, np.full(61, 2e-11), 4.5e6) == pytest.approx(4e-22, rel=1e-9)
    with pytest.raises(FitError):
        fit.psd_at(f, np.full(61, 2e-11), 5e9)
    y = 2 * np.pi * f * 0.6e-12
    assert fit.node_capacitance(f, y, 20e6) == pytest.approx(0.6e-12, rel=1e-9)
    with pytest.raises(FitError):
        fit.node_capacitance(f, -y, 20e6)


# the comparison's figures (model/compare.py)
import compare  # noqa: E402
from compare import CompareError  # noqa: E402


def test_response_figures_known_answer():
    # x = A (t / tau) e^(1 - t / tau): peak A at tau; within 5% of A after u e^(1 - u) = 0.05
    tau, a = 100e-9, 0.2
    t = np.linspace(0, 3e-6, 30001)
    x = 0.85 + a * (t / tau) * np.exp(1 - t / tau)
    got = compare.response_figures(t, x, a, 0.05)
    u = 1.0
    for _ in range(60):
        u = 1 + math.log(u / 0.05)
    assert got["peak"] == pytest.approx(a, rel=1e-3)
    assert got["peak_time"] == pytest.approx(tau, rel=1e-3)
    assert got["settle_time"] == pytest.approx(u * tau, rel=1e-3)
    assert compare.initial_deviation(x, 0.85, got["peak"]) == pytest.approx(a, rel=1e-3)
    err, band, _, _ = compare.compare_responses((t, x), (t, x))
    assert err == pytest.approx(0, abs=1e-9)
    assert band == compare.BAND


def test_peak_between_rows_a_reference_period_apart():
    # the peak at 25 ns falls between rows at 0.5 + k 6.67 ns: the parabola finds it within 2%
    tau, a = 25e-9, 0.23
    t = 0.5e-9 + np.arange(150) / 150e6
    x = 0.85 + a * (t / tau) * np.exp(1 - t / tau)
    got = compare.response_figures(t, x, a, 0.02)
    assert got["peak_time"] == pytest.approx(tau, rel=0.02)
    assert got["peak"] == pytest.approx(a, rel=0.01)


def test_phase_step_size_is_its_start():
    t = np.linspace(0, 2e-6, 2001)
    x = 0.5e-9 * np.exp(-t / 100e-9)
    f = compare.response_figures(t, x, 0.5e-9, 0.02)
    assert compare.initial_deviation(x, f["final"], f["peak"]) == pytest.approx(0.5e-9, rel=1e-6)
    assert f["settle_time"] == pytest.approx(100e-9 * math.log(50), rel=1e-3)


def undershoot(depth, t):
    """A decaying response from 1 with one undershoot of `depth` near 8 tau, then settled."""
    tau = 50e-9
    s = t - t[0]
    return np.exp(-s / tau) - depth * np.exp(-((s - 8 * tau) / tau) ** 2)


@pytest.mark.parametrize("depth, band", [(0.021, 0.01), (0.018, 0.01), (0.03, 0.02),
                                         (0.010, 0.02)])
def test_band_moves_to_one_percent_near_an_extremum_at_two(depth, band):
    t = np.linspace(1e-9, 2e-6, 4001)
    x = undershoot(depth, t)
    ext = compare.extrema(t, x)
    assert ext[0] == pytest.approx(1.0, abs=1e-4)
    assert min(ext) == pytest.approx(-depth, rel=0.1)
    _, got, _, _ = compare.compare_responses((t, undershoot(0.0, t)), (t, x))
    assert got == band
    # either response's extremum moves it, and the same band serves both
    _, got, _, _ = compare.compare_responses((t, x), (t, undershoot(0.0, t)))
    assert got == band


def test_worst_of_peak_time_and_settling():
    t = np.linspace(0, 3e-6, 30001)
    tau = 100e-9
    tr = 0.2 * (t / tau) * np.exp(1 - t / tau)
    md = 0.2 * (t / (1.1 * tau)) * np.exp(1 - t / (1.1 * tau))
    err, _, a, b = compare.compare_responses((t, md), (t, tr))
    assert a["peak_time"] / b["peak_time"] == pytest.approx(1.1, rel=1e-3)
    assert err == pytest.approx(10, rel=2e-2)


def test_response_figures_garbled(tmp_path):
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(CompareError):
        compare.response_figures(t, np.full_like(t, 0.85), 0.1, 0.02)
    with pytest.raises(CompareError):
        compare.response_figures(t[:5], t[:5], 0.1, 0.02)
    # still moving at the record's end: settled where its tail's fit enters the band, labelled
    f = compare.response_figures(t, 0.85 + 0.1 * np.exp(-t / 400e-9), 0.1, 0.005)
    assert f["extrapolated"] and f["settle_time"] == pytest.approx(400e-9 * math.log(200), rel=1e-3)
    # a tail that does not decay gives no settling time
    with pytest.raises(compare.Unsettled):
        compare.response_figures(t, 0.85 + 0.1 * t / 1e-6, 0.1, 0.005)
    p = tmp_path / "closed.txt"
    p.write_text("t_s vctrl_v phase_err_s\n0 0.8 0\n1e-9 0.8\n")
    with pytest.raises(CompareError):
        compare.read_closed(p)
    p.write_text("".join(f"{k * 1e-9} 0.8 x\n" for k in range(20)))
    with pytest.raises(CompareError):
        compare.read_closed(p)
    with pytest.raises(CompareError):
        compare.read_closed(tmp_path / "missing.txt")


def test_per_edge_mean_is_the_period_integral():
    t = np.linspace(0, 100e-9, 100001)
    v = 0.8 + 0.01 * np.sin(2 * np.pi * 150e6 * t) + 0.001 * t / 1e-9
    tf = np.array([10e-9, 30e-9, 50e-9])
    tf_, vm, _ = compare.per_edge(t, v, tf, np.zeros(3))
    # a whole period of the sine averages out; the ramp gives its midpoint
    assert vm == pytest.approx(0.8 + 0.001 * (tf - compare.T_REF / 2) / 1e-9, abs=1e-7)


def test_step_error_model_against_itself(tmp_path):
    """The loop bench's path on the model alone: the model's own phase step written as a bench's
    traces (absolute times, one row a feedback edge) compares with the model run again from the
    same start within rounding."""
    params = str(tmp_path / "params.txt")
    compare.loop_params(params, band=7, code=4, f0=4.484e9, k1=1.2e8, k2=-3e6, icp=392e-6,
                        r=9.03e3, c1=29.4e-12, c2=0.99e-12, f_trim=1.5e9, f_lo=4.40e9,
                        f_hi=4.61e9, memory={"frac_fast": 0.945, "tau_s": 87.5e-9})
    start = dict(band=7, code=4, f_vco_hz=4.5e9, phase_err_s=0.5e-9)
    m = compare.closed_run(params, start, str(tmp_path / "ref"), 0.8e-6)
    t, v, e = compare.per_edge(m["t"], m["v"], m["tf"], m["err"])
    tr = tmp_path / "phase_step_traces.txt"
    np.savetxt(tr, np.column_stack([t + 1.234e-6, v, e]), header="t_s vctrl_v phase_err_s")
    got = compare.step_error("phase_step", params, start, str(tr), str(tmp_path / "out"))
    assert got["phase_step_err_pct"] < 0.5
    # the phase error starts at its largest deviation, the step itself: its peak is the undershoot
    assert -150 < got["phase_step_err_model_peak_ps"] < -20
    assert got["phase_step_err_model_peak_time_ns"] > 50
    assert got["phase_step_vctrl_band_pct"] in (1.0, 2.0)
    assert (tmp_path / "out" / "phase_step_model_traces.txt").exists()


def test_peak_of_a_response_that_starts_at_its_largest_deviation():
    """A decaying response with an undershoot peaks in the undershoot; without one it peaks at
    its start, and two such responses differ by no peak time."""
    t = np.arange(200) / 150e6
    tau = 60e-9
    under = np.exp(-t / tau) * np.cos(2 * np.pi * t / 400e-9)
    f = compare.response_figures(t, under, 1.0, 0.02)
    k = int(np.argmin(under))
    assert f["peak"] < 0
    assert f["peak_time"] == pytest.approx(t[k], abs=2 / 150e6)
    mono = np.exp(-t / tau)
    g = compare.response_figures(t, mono, 1.0, 0.02)
    assert g["peak_time"] == t[0] and g["peak"] == pytest.approx(1.0, abs=1e-3)
    err, _, a, b = compare.compare_responses((t, mono), (t, 1.02 * mono))
    assert err == pytest.approx(100 * (1 - 1 / 1.02), abs=0.5)


def test_the_dividers_lag_costs_its_phase_at_the_crossover():
    """A first-order lag in the feedback path takes atan(2 pi fc lag) from the phase margin
    and leaves the bandwidth within a few percent; the VCO's phase from the reference keeps
    the lag out, so at low offsets it still reads N."""
    p = dict(icp=392e-6, kvco=1.2e8, r=11.25e3, c1=36.8e-12, c2=0.94e-12, n=30, delay=4e-9,
             memory=(0.94, 80e-9))
    fc0, pm0 = budget.bandwidth(**p), budget.phase_margin(**p)
    fc1, pm1 = budget.bandwidth(**p, lag=4.8e-9), budget.phase_margin(**p, lag=4.8e-9)
    assert fc1 == pytest.approx(fc0, rel=0.03)
    assert pm0 - pm1 == pytest.approx(math.degrees(math.atan(2 * math.pi * fc1 * 4.8e-9)),
                                      abs=0.3)
    assert budget.closed_loop_in(1e4, **p, lag=4.8e-9) == pytest.approx(30, rel=1e-3)
