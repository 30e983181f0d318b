"""Bench loop: the loop at one corner in the specification's two runs, a settling run on
behavioural blocks fitted here and ten reference cycles on transistors, both from the closure's
worst phase error (docs/failures.md, "loop", for why the whole transistor loop does not fit).
"""
import math
import os
import resource
import sys
import time

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib", "align", "cp", "ilfd", "lpf", "vco")]
import align  # noqa: E402
import cp  # noqa: E402
import ilfd  # noqa: E402
import loop_swap  # noqa: E402
import lpf  # noqa: E402
import measure  # noqa: E402
import sequence  # noqa: E402
import spice  # noqa: E402
from vco import vco_freq  # noqa: E402

FREF = sequence.FREF
N = sequence.N
T_REF = 1 / FREF
WINDOW = (0.35, 0.85, 1.35)
TMAX = "4.4p"                # 50 steps a cycle at 4.5 GHz, in every loop run and its prediction
START_ERR_MIN = 0.5e-9
SETTLE_S = 2.3e-6            # settling run: 1.3 us from a 0.5 ns start, then the 1 us measured
LOCK_WINDOW_S = 1e-6
TREL = 40e-9                 # the dividers' release, once the ILFD has locked (about 30 ns)
REF_HALF_EDGE = 25e-12       # the reference crosses vdd/2 half its 50 ps edge after tref0
FIRST_RUN_S = 54e-9          # the feedback's first edge comes about 4 ns after the release
MEAS_S = (28e-9, 36e-9)      # the deck's VCO and ILFD clock measures, before the release
TARM_S = 5e-9                # settling run: the reference's edge that arms align
FREE_FROM_S = 10e-9          # the free-running oscillator's frequency, after its release
VCO_FIT_PCT = 0.02
CYCLES = 10                  # reference cycles of the transistor run
FREQ_STEP_V = 0.05
ILFD_STEPS = 7               # bisection steps of the ILFD's range: 0.08% of 4.5 GHz


def timed(fig, key, fn, *args):
    """Run fn, whose last result is the simulated time of its ngspice runs; record their wall
    time and simulated microseconds per CPU second."""
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    out = fn(*args)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    fig[f"{key}_wall_s"] = time.time() - t0
    if not cpu > 0:
        raise measure.MeasureError(f"{key}: no CPU time recorded for its ngspice runs")
    fig[f"{key}_us_per_cpu_s"] = out[-1] * 1e6 / cpu
    return out


def tuning_fit(band):
    """f(vctrl) of the band through its three window points (quadratic about 0.85 V), run at the
    loop's own step, and the vctrl of N x FREF in it."""
    f = [vco_freq(band, v, f"band{band}_v{v:.2f}", tmax=TMAX) for v in WINDOW]
    f0 = f[1]
    k1 = (f[2] - f[0]) / (WINDOW[2] - WINDOW[0])
    k2 = (f[2] + f[0] - 2 * f0) / (2 * 0.5 ** 2)
    target = N * FREF
    if not (min(f) <= target <= max(f)):
        raise measure.MeasureError(f"band {band} spans {min(f)/1e9:.4f}-{max(f)/1e9:.4f} GHz "
                                   f"inside the window: 4.5 GHz is out of its reach")
    roots = np.roots([k2, k1, f0 - target]) if k2 else np.array([(target - f0) / k1])
    roots = [r.real + 0.85 for r in np.atleast_1d(roots) if abs(r.imag) < 1e-12
             and WINDOW[0] <= r.real + 0.85 <= WINDOW[2]]
    if len(roots) != 1:
        raise measure.MeasureError(f"band {band}: {len(roots)} vctrl values give 4.5 GHz")
    return roots[0], f0, k1, k2


def pump_current(vctrl):
    vs, i_up, _, _, _, _ = cp.sweep("loop_cp_up", vup=1)
    _, i_dn, _, _, _, _ = cp.sweep("loop_cp_dn", vdn=1)
    up, dn = cp.at(vctrl, vs, i_up), -cp.at(vctrl, vs, i_dn)
    if up <= 0 or dn <= 0:
        raise measure.MeasureError(f"no pump current at {vctrl:.3f} V")
    return (up + dn) / 2


def ilfd_range(code):
    """The ILFD's locked input range at its code, driven through the CML buffer, by bisection
    from 4.5 GHz (bench ilfd's method with fewer steps)."""
    def edge(f_out, side):
        return ilfd.edge(code, f0, f_out, side, ILFD_STEPS, "loop_ilfd")[0]
    f0 = N * FREF
    if not ilfd.locked_at(f0, code, "loop_ilfd_start")["ok"]:
        raise measure.MeasureError(f"ILFD code {code} does not lock at {f0 / 1e9:.4f} GHz")
    return edge(f0 * 0.9, "low"), edge(f0 * 1.1, "high")


def transistor_start(tag, band, code, vctrl0, kvco):
    """A first run with the reference still: the VCO's own frequency in the whole deck over 36
    cycles before the release, the mean vctrl over them, the ILFD's clock (a third of it once
    locked) and the feedback's first edge. The VCO here runs off the vco bench's curve by a few
    tenths of a percent, so vctrl0 is corrected by Kvco until the VCO runs within 0.05% of
    N x FREF, in two more runs at most (kvco None: no correction, a frequency step). Returns
    vctrl0, the VCO's frequency, the waveform of the last run and the time simulated."""
    sim_s = 0.0
    tried = []
    for k in range(3):
        if k:
            # the deck's own slope once two runs give it (a secant), the bench's before
            if len(tried) > 1 and abs(tried[-1][0] - tried[-2][0]) > 2e-3:
                kvco = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            vctrl0 += (N * FREF - f_vco) / kvco
            if not WINDOW[0] <= vctrl0 <= WINDOW[2]:
                raise measure.MeasureError(f"{tag}: the VCO runs {f_vco / 1e9:.4f} GHz; 4.5 GHz "
                                           f"would need vctrl {vctrl0:.3f} V, outside the window")
        params = dict(band=band, code=code, vctrl0=f"{vctrl0:.4f}", tmax=TMAX, trel=TREL)
        name = f"{tag}_first{k}"
        d = spice.run(name, spice.deck("loop", tstop=FIRST_RUN_S, **params)
                      .replace("loop.txt", f"{name}.txt")
                      .replace("loop_osc.txt", f"{name}_osc.txt"))
        sim_s += FIRST_RUN_S
        v = measure.read_values(os.path.join(d, f"{name}.log"),
                                ["t_vco_a", "t_vco_b", "t_clk_a", "t_clk_b"])
        if not MEAS_S[0] < v["t_vco_a"] < v["t_vco_b"] < TREL:
            raise measure.MeasureError(f"{name}: the VCO's 36 cycles do not fall before the "
                                       f"release ({v['t_vco_a']:.3e}-{v['t_vco_b']:.3e} s)")
        f_vco = 36 / (v["t_vco_b"] - v["t_vco_a"])
        f_clk3 = 36 / (v["t_clk_b"] - v["t_clk_a"])
        if abs(f_clk3 / f_vco - 1) > 1e-4:
            raise measure.MeasureError(f"{name}: the ILFD is not locked before the release "
                                       f"(3 x its clock {f_clk3 / 1e9:.4f} GHz, the VCO "
                                       f"{f_vco / 1e9:.4f} GHz)")
        t, (_, fb, vctrl, _) = measure.read_wrdata(os.path.join(d, f"{name}.txt"), 4)
        w = (t >= v["t_vco_a"]) & (t <= v["t_vco_b"])
        v_mean = float(np.trapezoid(vctrl[w], t[w]) / (t[w][-1] - t[w][0]))
        print(f"{name}: vctrl0 {vctrl0:.4f} V, mean {v_mean:.4f} V: the VCO {f_vco / 1e9:.5f} "
              f"GHz, 3 x the ILFD clock {f_clk3 / 1e9:.5f} GHz", file=sys.stderr)
        tried.append((v_mean, f_vco))
        if kvco is None or abs(f_vco / (N * FREF) - 1) < 5e-4:
            break
    return vctrl0, f_vco, t, fb, sim_s


def transistor_run(tag, band, code, start, start_err, cycles):
    """The whole transistor deck from the preset codes and the start that transistor_start
    found: the run proper starts the reference start_err before the feedback's first edge
    (positive: feedback late) and lasts `cycles` reference periods. Returns t, ref, fb, vctrl,
    supply current, the reference's first edge, the end, and the time simulated."""
    vdd = spice.corner()["vdd"]
    vctrl0, _, t, fb, _ = start
    params = dict(band=band, code=code, vctrl0=f"{vctrl0:.4f}", tmax=TMAX, trel=TREL)
    d = spice.workdir()
    fb_up = measure.crossings(t, fb, vdd / 2)
    fb_up = fb_up[fb_up > TREL]
    if len(fb_up) < 1:
        raise measure.MeasureError(f"{tag}: no feedback edge within {FIRST_RUN_S * 1e9:.0f} ns")
    tref0 = fb_up[0] - start_err - REF_HALF_EDGE
    tstop = tref0 + (cycles + 0.3) * T_REF
    spice.run(tag, spice.deck("loop", tstop=f"{tstop:.6e}", tref0=f"{tref0:.6e}", **params)
              .replace("loop.txt", f"{tag}.txt").replace("loop_osc.txt", f"{tag}_osc.txt"))
    t, (ref, fb, vctrl, idd) = measure.read_wrdata(os.path.join(d, f"{tag}.txt"), 4)
    return t, ref, fb, vctrl, -idd, tref0, tstop, tstop


def clock_to_q(t, clk, q, vdd):
    """The mean time from a rising crossing of clk to the next rising crossing of q."""
    c = measure.crossings(t, clk, vdd / 2)
    e = measure.crossings(t, q, vdd / 2)
    e = e[e > c[0]] if len(c) else e
    if len(e) < 1:
        raise measure.MeasureError("no output edge after a clock edge: no clock-to-q delay")
    return float(np.mean(e - c[np.searchsorted(c, e) - 1]))


def behavioural_run(tag, band, code, vctrl0, start_err, fit):
    """The settling run on hagli with the oscillator and the dividers behavioural
    (benches/loop/behav.spice) and bias, pfd, cp, lpf and align in transistors. The oscillator
    takes the band's curve from fit and is checked free-running against it; the dividers take
    their clock-to-q from one closure of bench align's deck on transistors at this corner. A first
    run finds the feedback's first edge after align's release; the run proper moves the
    reference's edges after the arming one so that the first of them comes start_err before it.
    Prints the oscillator's error, the delays and the CPU time; returns t, fb, ref, vctrl, supply
    current, the reference's first edge after arming, the end, and the time simulated."""
    vdd = spice.corner()["vdd"]
    d = os.path.join(spice.workdir(), tag)
    os.makedirs(d, exist_ok=True)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)

    # the dividers' clock to q on transistors
    text = spice.deck("align", phi="0").replace("align_wave.txt", "dividers.txt")
    spice.run("dividers", text, d)
    t, (_, clk, _, clk750, fb, _) = measure.read_wrdata(os.path.join(d, "dividers.txt"), 6)
    div2_s = clock_to_q(t, clk, clk750, vdd)
    div5_s = clock_to_q(t, clk750, fb, vdd)
    sim_s = t[-1]
    model = dict(vco_f0=fit["vco_f0"], vco_k1=fit["vco_k1"], vco_k2=fit["vco_k2"],
                 div2_delay=f"{div2_s:.5e}", div5_delay=f"{div5_s:.5e}")

    # the oscillator free-running at vctrl0 against its fit, the delays as set
    spice.run("osc_free", loop_swap.deck("osc_free", d, dict(model, vctrl0=f"{vctrl0:.4f}")), d)
    t, (clk, clk750, fb) = measure.read_wrdata(os.path.join(d, "osc_free.txt"), 3)
    f0, k1, k2 = (float(fit[k]) for k in ("vco_f0", "vco_k1", "vco_k2"))
    f_fit = f0 + k1 * (vctrl0 - 0.85) + k2 * (vctrl0 - 0.85) ** 2
    f_clk = 3 * measure.frequency(t, clk, vdd / 2, FREE_FROM_S)
    f_fb = N * measure.frequency(t, fb, vdd / 2, FREE_FROM_S)
    vco_err_pct = 100 * max(abs(f_clk / f_fit - 1), abs(f_fb / f_fit - 1))
    delay_err = max(abs(clock_to_q(t, clk, clk750, vdd) - div2_s),
                    abs(clock_to_q(t, clk750, fb, vdd) - div5_s))
    sim_s += t[-1]
    print(f"settle_vco_err_pct = {vco_err_pct:.6g}")
    print(f"settle_div2_ps = {div2_s * 1e12:.6g}")
    print(f"settle_div5_ps = {div5_s * 1e12:.6g}")
    if vco_err_pct > VCO_FIT_PCT:
        raise measure.MeasureError(f"{tag}: the behavioural oscillator runs {vco_err_pct:.4f}% "
                                   f"off its fit at {vctrl0:.4f} V")
    if delay_err > 1e-12:
        raise measure.MeasureError(f"{tag}: the behavioural dividers' delays are "
                                   f"{delay_err * 1e12:.2f} ps off those measured")

    # a first run to the feedback's first edge after the release
    params = dict(model, band=band, code=code, vctrl0=f"{vctrl0:.4f}", tarm=f"{TARM_S:.6e}")
    t_first = TARM_S + 1.5 * T_REF
    spice.run("first", loop_swap.deck("loop_behav", d, dict(params, tstop=f"{t_first:.6e}")), d)
    t, (fb, ref, _, _, _, _, rst_n) = measure.read_wrdata(os.path.join(d, "loop.txt"), 7)
    sim_s += t_first
    fb_up = measure.crossings(t, fb, vdd / 2)
    rel = measure.crossings(t, rst_n, vdd / 2)
    if len(fb_up) < 1 or len(rel) != 1:
        raise measure.MeasureError(f"{tag}: {len(rel)} releases and {len(fb_up)} feedback edges "
                                   f"in {t_first * 1e9:.1f} ns")
    tref0 = fb_up[0] - start_err - REF_HALF_EDGE
    if not (TARM_S < rel[0] < tref0 and TARM_S + T_REF / 2 < tref0):
        raise measure.MeasureError(f"{tag}: released at {rel[0] * 1e9:.3f} ns, the first compared "
                                   f"reference edge due at {tref0 * 1e9:.3f} ns")
    print(f"{tag}: released at {rel[0] * 1e9:.3f} ns, first feedback edge {fb_up[0] * 1e9:.3f} "
          f"ns, {(fb_up[0] - TARM_S - T_REF - REF_HALF_EDGE) * 1e9:+.3f} ns from the reference "
          "as align leaves it", file=sys.stderr)

    # the run proper
    tend = tref0 + SETTLE_S
    spice.run("settle", loop_swap.deck("loop_behav", d, dict(
        params, tref0=f"{tref0:.6e}", tstop=f"{tend:.6e}")), d)
    t, (fb, ref, vctrl, isup, _, _, _) = measure.read_wrdata(os.path.join(d, "loop.txt"), 7)
    sim_s += tend
    fb_up = measure.crossings(t, fb, vdd / 2)
    ref_up = measure.crossings(t, ref, vdd / 2)
    err0 = fb_up[0] - ref_up[ref_up > tref0][0]
    if abs(err0 - start_err) > 5e-12:
        raise measure.MeasureError(f"{tag}: the first phase error is {err0 * 1e9:+.4f} ns, not "
                                   f"{start_err * 1e9:+.4f} ns")
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"settle_cpu_s = {(cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime):.6g}")
    return t, fb, ref, vctrl, -isup, tref0, tend, sim_s


def ilfd_in_run(tag, t0, n):
    """From a transistor run's oscillator waveforms: whether every period of the ILFD's clock
    from t0 holds three VCO periods (a slip of the ILFD gives two or four), and the VCO's mean
    frequency in each of n reference periods from t0."""
    vdd = spice.corner()["vdd"]
    t, (tp, tn, clk) = measure.read_wrdata(os.path.join(spice.workdir(), f"{tag}_osc.txt"), 3)
    t_vco = measure.crossings(t, tp - tn, 0.0)
    t_clk = measure.crossings(t, clk, vdd / 2)
    t_clk = t_clk[(t_clk >= t0) & (t_clk <= t0 + n * T_REF)]
    if len(t_clk) < 10 * n - 2:
        raise measure.MeasureError(f"{tag}: {len(t_clk)} ILFD clock edges in {n} reference "
                                   "periods")
    per = np.array([np.count_nonzero((t_vco >= a) & (t_vco < b))
                    for a, b in zip(t_clk[:-1], t_clk[1:])])
    f = []
    for k in range(n):
        w = t_vco[(t_vco >= t0 + k * T_REF) & (t_vco < t0 + (k + 1) * T_REF)]
        f.append((len(w) - 1) / (w[-1] - w[0]))
    return bool(np.all(per == 3)), np.array(f)


def cycle_means(t, x, t0, n):
    """The mean of x over each of n reference periods from t0."""
    return np.array([np.mean(x[(t >= t0 + k * T_REF) & (t < t0 + (k + 1) * T_REF)])
                     for k in range(n)])


def power_mw(t, idd, t_from, t_to, vdd):
    n = math.floor((t_to - t_from) / T_REF + 1e-9)
    w = (t >= t_to - n * T_REF) & (t <= t_to)
    return float(np.trapezoid(idd[w], t[w]) / (t[w][-1] - t[w][0])) * vdd * 1e3


def run():
    c = spice.corner()
    vdd = c["vdd"]
    figs = {}

    code, code_counts, trim_fail = sequence.trim_ilfd(
        lambda k: ilfd.ilfd_free_freq(k, f"trim_code{k}"))
    if trim_fail:
        raise measure.MeasureError(f"ILFD trim failed: counts {code_counts}")
    f_free = ilfd.ilfd_free_freq(code, "trim_state")
    band, band_counts, band_fail = sequence.search_band(
        lambda b: vco_freq(b, sequence.HOLD_V, f"band{b}_hold"))
    if band_fail:
        raise measure.MeasureError(f"band search failed: counts {band_counts}")
    print(f"trim counts {code_counts}; band counts {band_counts}", file=sys.stderr)
    figs.update(trim_code=code, band=band)

    # fits at this corner
    vctrl0, f0, k1, k2 = tuning_fit(band)
    icp = pump_current(vctrl0)
    r, c1, c2 = lpf.lpf_values("loop_lpf_ac")
    c_node = lpf.node_capacitance(band, vctrl0, "loop_lpf_node")
    kvco = k1 + 2 * k2 * (vctrl0 - 0.85)
    f_lo, f_hi = ilfd_range(code)
    figs.update(vctrl0_v=vctrl0, kvco_mhz_per_v=kvco / 1e6, icp_ua=icp * 1e6, r_kohm=r / 1e3,
                c1_pf=c1 * 1e12, c2_total_pf=(c2 + c_node) * 1e12,
                fc_mhz=icp * r * kvco / (2 * math.pi * N) / 1e6,
                ilfd_lock_low_ghz=f_lo / 1e9, ilfd_lock_high_ghz=f_hi / 1e9)

    # the closure's first phase error, its worse sign for the ILFD: the locked range is centred
    # on the trim-state frequency, so 4.5 GHz below 3 f_free lies nearer the low edge, which a
    # feedback edge early (detector down) pushes the VCO towards
    e_min, e_max, margin, fb_ok, reset_ok = align.sweep("closure")
    if not (fb_ok and reset_ok):
        raise measure.MeasureError("the closure does not divide by 30 or does not reset")
    sign = -1.0 if 3 * f_free > N * FREF else 1.0
    start_err = sign * max(-e_min, e_max, START_ERR_MIN)
    figs.update(first_err_min_ns=e_min * 1e9, first_err_max_ns=e_max * 1e9,
                release_margin_ns=margin * 1e9, start_err_ns=start_err * 1e9)

    # the VCO in the whole deck: the vctrl that gives 4.5 GHz there; the behavioural VCO takes
    # the same offset from the vco bench's curve
    start = timed(figs, "start", transistor_start, "phase_step", band, code, vctrl0, kvco)
    vctrl_tr, f_tr = start[0], start[1]
    f_curve = f0 + k1 * (vctrl_tr - 0.85) + k2 * (vctrl_tr - 0.85) ** 2
    f0 += f_tr - f_curve
    figs.update(tr_vctrl0_v=vctrl_tr, tr_f_vco_start_ghz=f_tr / 1e9,
                vco_deck_offset_pct=100 * (f_tr / f_curve - 1))

    # settling run, behavioural, fitted here
    fit = dict(icp_a=f"{icp:.5e}", lpf_r=f"{r:.5e}", lpf_c1=f"{c1:.5e}",
               lpf_c2=f"{c2 + c_node:.5e}", vco_f0=f"{f0:.6e}", vco_k1=f"{k1:.6e}",
               vco_k2=f"{k2:.6e}")
    t, fb, ref, vctrl, isup, tref0, tend, _ = timed(
        figs, "settle", behavioural_run, "settle", band, code, vctrl_tr, start_err, fit)
    ref_up = measure.crossings(t, ref, vdd / 2)
    fb_up = measure.crossings(t, fb, vdd / 2)
    figs["lock_ppm"] = measure.frequency_error_ppm(fb_up, FREF, tend - LOCK_WINDOW_S)
    figs["settle_vctrl_end_v"] = float(np.mean(vctrl[t >= tend - LOCK_WINDOW_S]))
    figs["settle_power_mw"] = power_mw(t, isup, tend - LOCK_WINDOW_S, tend, vdd)
    _, _, err = measure.write_traces(os.path.join(spice.workdir(), "settle_traces.txt"), t, vctrl,
                             ref_up, fb_up)
    figs["settle_err_end_ps"] = float(err[-1]) * 1e12
    # the VCO's frequency a reference period at a time, against the ILFD's locked range at its
    # code: a static range, so a short excursion beyond it is judged on the transistor run below
    n_settle = int(SETTLE_S / T_REF) - 1
    v_cyc = cycle_means(t, vctrl, tref0, n_settle)
    f_vco = f0 + k1 * (v_cyc - 0.85) + k2 * (v_cyc - 0.85) ** 2
    figs["settle_ilfd_margin_pct"] = 100 * min(np.min(f_vco) / f_lo - 1, 1 - np.max(f_vco) / f_hi)
    figs["settle_f_vco_min_ghz"] = float(np.min(f_vco)) / 1e9
    figs["settle_f_vco_max_ghz"] = float(np.max(f_vco)) / 1e9
    beyond = np.nonzero((f_vco < f_lo) | (f_vco > f_hi))[0]
    figs["settle_cycles_beyond"] = len(beyond)

    # ten reference cycles on transistors, the phase step
    t, ref, fb, vctrl, idd, tref0, tstop, _ = timed(
        figs, "phase_step", transistor_run, "phase_step", band, code, start, start_err, CYCLES)
    ref_up = measure.crossings(t, ref, vdd / 2)
    fb_up = measure.crossings(t, fb, vdd / 2)
    fb_in = fb_up[(fb_up > tref0 - T_REF / 2) & (fb_up <= tref0 + (CYCLES - 0.5) * T_REF)]
    _, v_err, err = measure.write_traces(os.path.join(spice.workdir(), "phase_step_traces.txt"), t,
                                 vctrl, ref_up, fb_in)
    vm = cycle_means(t, vctrl, tref0, CYCLES)
    figs.update(tr_count=len(fb_in), tr_err_first_ns=err[0] * 1e9, tr_err_last_ns=err[-1] * 1e9,
                tr_vctrl_step_mv=(vm[1] - vctrl_tr) * 1e3,
                power_mw=power_mw(t, idd, tref0 + 2 * T_REF, tref0 + CYCLES * T_REF, vdd))
    # a correction of the right sign: vctrl moves the way the error asks, the error shrinks
    figs["tr_correction_ok"] = float(np.sign(vm[1] - vctrl_tr) == np.sign(start_err)
                                     and abs(err[-1]) < abs(err[0]))
    figs["tr_count_ok"] = float(len(fb_in) == CYCLES)
    held, f_tr = ilfd_in_run("phase_step", tref0, CYCLES)
    figs.update(tr_ilfd_held=float(held), tr_f_vco_min_ghz=float(np.min(f_tr)) / 1e9,
                tr_f_vco_max_ghz=float(np.max(f_tr)) / 1e9)

    # the ILFD in the settling run: it would unlock where the VCO leaves its range after the ten
    # transistor cycles; within them the transistor run decides, whose ILFD must divide by three
    # throughout (the behavioural ILFD cannot unlock)
    unlocked = None
    late = beyond[beyond >= CYCLES]
    early = beyond[beyond < CYCLES]
    span = (f"the VCO ran {np.min(f_vco) / 1e9:.4f}-{np.max(f_vco) / 1e9:.4f} GHz against the "
            f"ILFD's range {f_lo / 1e9:.4f}-{f_hi / 1e9:.4f} GHz")
    if len(late):
        unlocked = f"settling run: {span}, beyond it in reference cycle {late[0] + 1}"
    elif not held:
        unlocked = (f"the transistor run's ILFD slipped (settling run: {span}"
                    + (f", beyond it in reference cycles {early[0] + 1}-{early[-1] + 1})"
                       if len(early) else ")"))
    if unlocked:
        del figs["lock_ppm"]
        unlocked += ": it would unlock, so the run shows no lock"

    # a frequency step on transistors at tt: vctrl started 50 mV off, no phase error
    if c["name"] == "tt":
        fs_start = timed(figs, "freq_step_start", transistor_start, "freq_step", band, code,
                         vctrl_tr + FREQ_STEP_V, None)
        t, ref, fb, vctrl, _, tref0, _, _ = timed(
            figs, "freq_step", transistor_run, "freq_step", band, code, fs_start, 0.0, CYCLES)
        ref_up = measure.crossings(t, ref, vdd / 2)
        fb_up = measure.crossings(t, fb, vdd / 2)
        fb_in = fb_up[(fb_up > tref0 - T_REF / 2) & (fb_up <= tref0 + (CYCLES - 0.5) * T_REF)]
        _, _, err = measure.write_traces(os.path.join(spice.workdir(), "freq_step_traces.txt"), t,
                                 vctrl, ref_up, fb_in)
        figs["fs_err_peak_ps"] = float(err[np.argmax(np.abs(err))]) * 1e12
    if unlocked:
        for k, v in figs.items():
            print(f"{k} = {v:.6g}", file=sys.stderr)
        raise measure.MeasureError(unlocked)
    return figs


if __name__ == "__main__":
    spice.main(run)
