import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "model"))
import budget  # noqa: E402
import fit  # noqa: E402
sys.path[:0] = [os.path.join(ROOT, "benches", d)
                for d in ("lib", "cp", "ilfd", "lpf", "pfd", "vco")]
import cp  # noqa: E402
import ilfd  # noqa: E402
import lpf  # noqa: E402
import measure  # noqa: E402
import pfd  # noqa: E402
import sequence  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

WORKERS = 4                       # the ilfd range's two chains hold two, the rest share two
FREF = sequence.FREF
N = sequence.N
N_OUT = 6                         # VCO / the 750 MHz output
WINDOW = (0.35, 1.35)             # vctrl's window
F_POINTS = (4.40e9, 4.50e9, 4.60e9)  # the specified range's ends and middle, any reference
KVCO_STEP = 0.05
KVCO_PLACE = 130e6                # Hz/V at 4.5 GHz: places the first Kvco runs, then measured
T_SETTLE = 5e-9                   # model_kvco.sp: 5 ns to settle, 16 ns measured
MIN_CYCLES = 60
# the bank adds its bits' capacitance: 1/f^2 of every band from these five, the rest run only
# when the operating points' runs miss the sum by more than BAND_FIT_TOL
BASIS = (0, 1, 2, 4, 8)
BAND_FIT_TOL = 1e-3
ILFD_SPAN = 0.05                  # the off-lock runs: -+5% about the start
REF_FLOOR_DBC = -150              # the reference's floor: an assumption, not a measurement
C_NODE_AT = 20e6                  # the vctrl node's capacitance taken near the filter's pole
KICKS = 32                        # charge kicks in the impulse-sensitivity run
KICK_Q = 10e-15                   # C a kick, about 1% of the tank's charge swing
KICK_W = 5e-12
KICK_GAP = 6                      # cycles between kicks
# 16 kicks from 6 ns read an ISF three times this run's (the VCO's drift)
KICK_START = 10e-9
NOISE_POINTS = 8                  # bias points over half a cycle (the other half is its mirror)
# CMOS stages from an edge in to the edge out, for each block's edge jitter
STAGES = {"ilfd_buf": 3, "div2": 3, "div5": 3, "drv": 4}
PFD_EDGE = 50e-12                 # pfd.sp's clock edges: ref crosses vdd/2 half of it late


P1_START = "band_start"           # model/sim.py's name for the band the search starts from


def job_cp():
    """The pump's DC sweeps of vctrl: up, down, idle and hold, currents into vctrl (A), and the
    window comparators' trips (V)."""
    vdd = spice.corner()["vdd"]
    vs, i_up, _, _, _, _ = cp.sweep("model_cp_up", vup=1)
    _, i_dn, _, _, _, _ = cp.sweep("model_cp_dn", vdn=1)
    _, i_idle, _, vlo, vhi, _ = cp.sweep("model_cp_idle")
    _, i_hold, _, _, _, _ = cp.sweep("model_cp_hold", vhold=1)
    trips = (cp.trip(vs, vlo, vdd / 2, rising=False), cp.trip(vs, vhi, vdd / 2, rising=True))
    return vs, i_up, i_dn, i_idle, i_hold, trips


def job_vco(band, vctrl, tag, hold=0):
    """The VCO as the loop drives it (benches/model/model_kvco.sp): its frequency, vctrl's mean
    and its ripple peak to peak over the measured cycles."""
    d = spice.run(tag, spice.deck("model_kvco", band=band, vctrl=f"{vctrl:.4f}", hold=hold))
    path = os.path.join(d, tag + ".txt")
    os.replace(os.path.join(d, "model_kvco.txt"), path)
    t, (vp, vn, vc) = measure.read_wrdata(path, 3)
    f = measure.frequency(t, vp - vn, 0.0, T_SETTLE, MIN_CYCLES)
    m = t >= T_SETTLE
    v_mean = float(np.trapezoid(vc[m], t[m]) / (t[m][-1] - t[m][0]))
    return float(f), v_mean, float(np.max(vc[m]) - np.min(vc[m]))


def job_ilfd_free(code):
    return ilfd.ilfd_free_freq(code, f"free_{code}")


def job_ilfd_lock(fin, code, tag, delays=False):
    """One locked run of bench ilfd's deck: (locked, output frequency, delays). delays: the CML
    buffer's from the VCO's crossings to the injection's, the ILFD's from the injection's to its
    tank's rising crossings, each against the latest crossing either way (s)."""
    r = ilfd.locked_at(fin, code, tag, extra="v(injp)-v(injn)", nvec=6)
    if not (delays and r["ok"]):
        return bool(r["ok"]), float(r["f_out"]), None
    t, m = r["t"], r["m"]
    vin, vtank, vinj = r["v"][0], r["v"][1], r["v"][5]
    t0 = t[m][0]

    def lag(later, earlier):
        later = later[later >= t0]
        return float(np.mean([x - earlier[earlier < x][-1] for x in later]))

    both = np.sort(np.concatenate([measure.crossings(t, vin, 0.0),
                                   measure.crossings(t, vin, 0.0, rising=False)]))
    inj_up = measure.crossings(t, vinj, 0.0)
    inj = np.sort(np.concatenate([inj_up, measure.crossings(t, vinj, 0.0, rising=False)]))
    return True, float(r["f_out"]), (lag(inj_up, both), lag(measure.crossings(t, vtank, 0.0), inj))


def job_ilfd_edge(code, f_start, side):
    """The locked range's edge on one side of f_start as bench ilfd finds it, on the same decks,
    whose runs make test shares, and the output's frequency off lock ILFD_SPAN out (Hz)."""
    f_out = f_start * (1 + (1 if side == "high" else -1) * ILFD_SPAN)
    ok, f_off, _ = job_ilfd_lock(f_out, code, f"lock_{side}_bound")
    if ok:
        raise measure.MeasureError(f"ILFD code {code} still locks at {f_out / 1e9:.4f} GHz: "
                                   "widen the bracket")
    inside, _, _ = ilfd.range_edge(code, f_start, side)
    return inside, f_off


def job_lpf():
    return lpf.lpf_values("lpf_ac")


def job_pfd():
    return pfd.pulses("pfd_0", 0.0)


def job_memory(band, vctrl):
    if not hasattr(vco, "memory"):
        raise measure.MeasureError("benches/vco/vco.py has no memory(band, vctrl, tag): the "
                                   "varactors' memory cannot be fitted")
    return vco.memory(band, vctrl, "memory")


def job_vctrl(band, vc):
    """The vctrl node's capacitance (pump idle, VCO in its band) and the pump's noise density
    (both switches on), at the lock point."""
    d = spice.run("model_vctrl_ac", spice.deck("model_vctrl", band=band, vc=f"{vc:.4f}", mode=0))
    f, (yim,) = measure.read_wrdata(os.path.join(d, "model_vctrl_ac.txt"), 1)
    c_node = fit.node_capacitance(f, yim, C_NODE_AT)
    spice.run("model_pump_noise", spice.deck("model_vctrl", band=band, vc=f"{vc:.4f}", mode=1))
    fn, (dens,) = measure.read_wrdata(os.path.join(d, "model_pump_noise.txt"), 1)
    return c_node, fn, dens


def job_chain():
    """ilfd_buf, div2, div5, drv and the feedback div4 from the ILFD's sine: the feedback path's
    delay, each block's delay, and each block's current and output slew for its edge jitter."""
    vdd = spice.corner()["vdd"]
    d = spice.run("model_chain", spice.deck("model_chain"))
    t, (vp, vn, clk, q, fb, out, q0, q1, ibuf, id2, id5, idrv) = measure.read_wrdata(
        os.path.join(d, "model_chain.txt"), 12)
    t0 = 30e-9
    e_in = measure.crossings(t, vp - vn, 0.0)
    e_clk = measure.crossings(t, clk, vdd / 2)
    e_q = measure.crossings(t, q, vdd / 2)
    e_fb = measure.crossings(t, fb, vdd / 2)
    e_out = measure.crossings(t, out, vdd / 2)
    e_d4 = np.sort(np.concatenate([measure.crossings(t, x, vdd / 2, rising=r)
                                   for x in (q0, q1) for r in (True, False)]))

    def lag(later, earlier):
        later = later[later >= t0]
        if len(later) < 3:
            raise measure.MeasureError("model_chain: too few edges after settling")
        return float(np.mean([x - earlier[earlier < x][-1] for x in later]))

    res = {"delay_ilfd_buf": lag(e_clk, e_in), "delay_div2": lag(e_q, e_clk),
           "delay_div5": lag(e_fb, e_q), "delay_drv": lag(e_out, e_q),
           "delay_div4": lag(e_d4, e_fb)}
    res["delay_fb"] = res["delay_ilfd_buf"] + res["delay_div2"] + res["delay_div5"]
    m = t >= t0
    span = t[m][-1] - t[m][0]
    for name, i, v, f_out in (("ilfd_buf", ibuf, clk, 10 * FREF), ("div2", id2, q, 5 * FREF),
                              ("div5", id5, fb, FREF), ("drv", idrv, out, 5 * FREF)):
        i_avg = abs(np.trapezoid(i[m], t[m]) / span)
        r20 = measure.crossings(t, v, 0.2 * vdd)
        r80 = measure.crossings(t, v, 0.8 * vdd)
        r20 = r20[r20 >= t0]
        rise = [r80[r80 > x][0] - x for x in r20 if np.any(r80 > x)]
        if not rise:
            raise measure.MeasureError(f"model_chain: no rising edge at {name}'s output")
        res[name] = (i_avg, f_out, 0.6 * vdd / float(np.mean(rise)))
    return res


def job_isf(band, vc, f0):
    """One transient of the VCO with KICKS differential charge kicks, one a KICK_GAP cycles, each
    at its own phase: returns kick phases, timing shifts per charge, and tp, tn at
    NOISE_POINTS phases over half a cycle before the first kick."""
    period = 1 / f0
    kicks = [KICK_START + k * KICK_GAP * period + (k / KICKS) * period for k in range(KICKS)]
    tstop = kicks[-1] + (KICK_GAP + 1) * period
    peak = 2 * KICK_Q / KICK_W
    pwl = ["0 0"] + [f"{t:.6e} 0 {t + KICK_W / 2:.6e} {peak:.6e} {t + KICK_W:.6e} 0"
                     for t in kicks]
    lines = ["* impulse-sensitivity kicks: charge out of tp into tn",
             "Iisf tp tn PWL(" + " ".join(pwl) + ")", ".option klu"]
    text = spice.before_end(vco._deck(band, vc, tstop=f"{tstop:.6e}", tmax="1p"),
                            "\n".join(lines))
    d = spice.run("model_isf", text)
    t, (vp, vn, _i) = measure.read_wrdata(os.path.join(d, "vco.txt"), 3)
    os.replace(os.path.join(d, "vco.txt"), os.path.join(d, "model_isf.txt"))
    vd = vp - vn
    tc = measure.crossings(t, vd, 0.0)
    tc = tc[tc >= 5e-9]
    t_per = float(np.mean(np.diff(tc[tc < kicks[0]])))
    mid = np.array(kicks) + KICK_W / 2
    shifts = fit.kick_shifts(tc, mid, t_per)
    phases = fit.kick_phases(tc, mid, t_per)
    # bias points: tp and tn at each phase, averaged over the 10 cycles before the first kick
    base = tc[(tc < kicks[0]) & (tc > kicks[0] - 11 * t_per)][:10]
    if len(base) < 10:
        raise measure.MeasureError(f"model_isf: {len(base)} cycles before the first kick")
    pts = []
    for j in range(NOISE_POINTS):
        tj = base + j / (2 * NOISE_POINTS) * t_per
        pts.append((float(np.mean(np.interp(tj, t, vp))), float(np.mean(np.interp(tj, t, vn)))))
    return phases, shifts / (-KICK_Q), pts, t_per


def job_vco_noise(band, vc, vp, vn, j):
    d = spice.run(f"model_vco_noise_{j}", spice.deck("model_vco_noise", band=band,
                                                     vc=f"{vc:.4f}", vp=f"{vp:.5f}",
                                                     vn=f"{vn:.5f}"))
    f, (dens,) = measure.read_wrdata(os.path.join(d, "model_vco_noise.txt"), 1)
    os.replace(os.path.join(d, "model_vco_noise.txt"), os.path.join(d, f"model_vco_noise_{j}.txt"))
    return f, dens


def bits(b):
    return [(b >> i) & 1 for i in range(4)]


def bank_sum(f_basis):
    """Every band's frequency from BASIS's: 1/f^2 grows with the tank's capacitance, and each bit
    of the bank adds its own."""
    a0 = f_basis[0] ** -2.0
    a = [f_basis[1 << i] ** -2.0 - a0 for i in range(4)]
    return [(a0 + sum(x * y for x, y in zip(bits(b), a))) ** -0.5 for b in range(16)]


def point_for(f_hold, v_hold, f_target, kvco45):
    """The band whose hold frequency gives f_target nearest the hold voltage, and that vctrl
    (Kvco scaling as f^3)."""
    c = []
    for b, fb in enumerate(f_hold):
        v = v_hold + (f_target - fb) / (kvco45 * (fb / 4.5e9) ** 3)
        if WINDOW[0] + KVCO_STEP <= v <= WINDOW[1] - KVCO_STEP:
            c.append((abs(v - v_hold), b, v))
    if not c:
        raise measure.MeasureError(f"no band reaches {f_target / 1e9:.2f} GHz inside the window")
    _, b, v = min(c)
    return b, v


def vco_curve(f_hold, v_hold, slopes):
    """kvco (Hz/V at 4.5 GHz, scaling as f^3) and curvature (Hz/V^2) of
    f = f_b + kvco (f_b / 4.5 GHz)^3 dv + curv dv^2, dv = v - v_hold, from the slopes measured
    at the operating points: [(band, vctrl, slope)], least squares."""
    a = np.array([[(f_hold[b] / 4.5e9) ** 3, 2 * (v - v_hold)] for b, v, _ in slopes])
    y = np.array([k for _, _, k in slopes])
    (kvco, curv), *_ = np.linalg.lstsq(a, y, rcond=None)
    return float(kvco), float(curv)


def vco_model_f(f_hold, v_hold, kvco, curv, b, v):
    dv = v - v_hold
    return f_hold[b] + kvco * (f_hold[b] / 4.5e9) ** 3 * dv + curv * dv * dv


MEASURED = ["vco_f_b*_mhz", "vco_kvco_mhz_per_v", "vco_curv_mhz_per_v2", "vco_fast_frac",
            "vco_memory_ns", "cml_buf_delay_ps", "ilfd_ftrim_c*_mhz", "ilfd_ffree_c*_mhz",
            "ilfd_lock_low_pct", "ilfd_lock_high_pct", "ilfd_lag_ns", "ilfd_delay_ps",
            "ilfd_buf_delay_ps", "div2_delay_ps", "div5_delay_ps", "div4_delay_ps",
            "drv_delay_ps", "pfd_reset_ps", "pfd_delay_ps", "cp_icp_ua", "cp_mismatch_pct",
            "cp_leak_ua", "cp_hold_v", "cp_hold_kohm", "cp_vlo_v", "cp_vhi_v",
            "cp_release_*_frac", "lpf_r_kohm",
            "lpf_c1_pf",
            "lpf_c2_pf (the vctrl node's own capacitance included)"]


def band_ok(band, f_hold):
    """A band that the logic's count may choose: its count at the hold voltage lies within one
    count (the window's phase) of the nearest band's."""
    def dist(b):
        return abs(sequence.WINDOW * f_hold[b] / (N * FREF) - sequence.BAND_TARGET)
    b = int(round(band))
    return 0 <= b < len(f_hold) and dist(b) <= min(dist(k) for k in range(len(f_hold))) + 1


def closure_swing(path, fref):
    """The VCO's frequency over each of its cycles from align's release (model/run.sv's
    closure.txt) against N x fref: the largest deviation above and below (fractions), the time of
    the larger after the release (s), the highest and lowest frequency (Hz), the span traced (s)."""
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise measure.MeasureError(f"closure trace {path}: {e}")
    if d.shape[1] != 3 or d.shape[0] < 2 * N:
        raise measure.MeasureError(f"closure trace {path}: {d.shape[0]} vco edges after the release")
    t = d[:, 0] * 1e-9
    f = 1 / np.diff(t)
    dev = f / (N * fref) - 1
    k = int(np.argmax(np.abs(dev)))
    return (float(dev.max()), float(dev.min()), float(t[k + 1] - t[0]), float(f.max()),
            float(f.min()), float(t[-1] - t[0]))


def run_sim(params_path, case, sets=(), out=None):
    """model/sim.py for one case: its figures as a dict; a failure raises."""
    cmd = [sys.executable, os.path.join(ROOT, "model", "sim.py"), "--params", params_path,
           "--case", case]
    for s in sets:
        cmd += ["--set", s]
    if out:
        os.makedirs(out, exist_ok=True)
        cmd += ["--out", out]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    # a power-up that does not lock in its window is a result, not a failure of the run
    unlocked = case == "power_up" and "no lock within" in r.stderr
    if r.returncode != 0 and not unlocked:
        raise measure.MeasureError(f"model/sim.py --case {case} {' '.join(sets)}: exit "
                                   f"{r.returncode}: {(r.stderr or r.stdout).strip()[-300:]}")
    figs = {}
    for ln in r.stdout.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", ln)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise measure.MeasureError(f"model/sim.py: unparsed figure: {ln.strip()[:60]}")
    if case == "power_up":
        for k in ("model_locked", "lock_us", "band", "code", "ilfd_unlocks", "sim_us",
                  "sim_us_per_cpu_s"):
            if k not in figs:
                raise measure.MeasureError(f"model/sim.py power_up printed no {k}")
        if bool(figs["model_locked"]) == unlocked:
            raise measure.MeasureError("model/sim.py: model_locked and its exit status disagree")
        figs["locked"] = figs["model_locked"]
        if unlocked:
            print(f"model: no lock within {figs['lock_us']:.1f} us ({' '.join(sets)}); lock_us "
                  "is printed as that window, a lower bound", file=sys.stderr)
    return figs


def fitted_params(c, m):
    """The model's parameter set at this corner: model/params_default.txt with every measured
    name replaced (m: what the bench measured, SI units)."""
    p = fit.read_params(os.path.join(ROOT, "model", "params_default.txt"))
    for b, fb in enumerate(m["f_hold"]):
        p[f"vco_f_b{b}_mhz"] = fb / 1e6
    p["vco_kvco_mhz_per_v"] = m["kvco"] / 1e6
    p["vco_curv_mhz_per_v2"] = m["curv"] / 1e6
    p["vco_fast_frac"] = m["memory"]["frac_fast"]
    p["vco_memory_ns"] = m["memory"]["tau_s"] * 1e9
    code, free = m["code"], m["free"]
    for k in range(8):
        if free[k] is not None:
            p[f"ilfd_ftrim_c{k}_mhz"] = free[k] / 1e6
            p[f"ilfd_ffree_c{k}_mhz"] = free[k] * m["pull"] / 1e6
    p["ilfd_lock_low_pct"] = (1 - m["lock_lo"] / (3 * free[code])) * 100
    p["ilfd_lock_high_pct"] = (m["lock_hi"] / (3 * free[code]) - 1) * 100
    p["ilfd_lag_ns"] = fit.ilfd_lag(m["lock_lo"], m["lock_hi"]) * 1e9
    p["cml_buf_delay_ps"] = m["delay_cml"] * 1e12
    p["ilfd_delay_ps"] = m["delay_ilfd"] * 1e12
    for k in ("ilfd_buf", "div2", "div5", "div4", "drv"):
        p[f"{k}_delay_ps"] = m["chain"][f"delay_{k}"] * 1e12
    p["pfd_reset_ps"] = m["t_on"] * 1e12
    p["pfd_delay_ps"] = m["pfd_delay"] * 1e12
    p["cp_icp_ua"] = (m["icp_up"] + m["icp_dn"]) / 2 * 1e6
    p["cp_mismatch_pct"] = 200 * (m["icp_up"] - m["icp_dn"]) / (m["icp_up"] + m["icp_dn"])
    p["cp_leak_ua"] = m["leak"] * 1e6
    p["cp_hold_v"] = m["v_hold"]
    p["cp_hold_kohm"] = m["r_hold"] / 1e3
    p["cp_vlo_v"] = m["v_lo"]
    p["cp_vhi_v"] = m["v_hi"]
    for side, (_, frac) in m["release"].items():
        for a, x in zip(cp.RELEASE_AFTER_NS, frac):
            p[f"cp_release_{side}_{a}ns_frac"] = x
    p["lpf_r_kohm"] = m["r"] / 1e3
    p["lpf_c1_pf"] = m["c1"] * 1e12
    p["lpf_c2_pf"] = m["c2"] * 1e12
    p["vdd_v"] = c["vdd"]
    return p


def bench(figs):
    c = spice.corner()
    base = spice.workdir()
    temp_k = c["temp"] + 273.15
    timing = {}
    m = {}
    pool = spice.pool(WORKERS)

    # the ilfd's trim first, so that its range's two chains of runs, the longest, start early;
    # beside it the pump's sweeps, whose hold voltage places the bands' runs
    t0 = time.time()
    fut_free = {k: pool.submit(job_ilfd_free, k) for k in range(8)}
    fut_cp = pool.submit(job_cp)
    free = {k: fu.result() for k, fu in fut_free.items()}
    code, counts, trim_fail = sequence.trim_ilfd(lambda k: free[k])
    if trim_fail or free.get(code) is None:
        raise measure.MeasureError(f"ILFD trim failed at this corner: counts {counts}")
    f_start = 3 * free[code]
    fut_lo = pool.submit(job_ilfd_edge, code, f_start, "low")
    fut_hi = pool.submit(job_ilfd_edge, code, f_start, "high")
    fut_start = pool.submit(job_ilfd_lock, f_start, code, "lock_start", True)

    vs, i_up, i_dn, i_idle, i_hold, (v_lo, v_hi) = fut_cp.result()
    v_rel = cp.POINTS[1]
    fut_release = pool.submit(cp.release, "model_cp_release", cp.at(v_rel, vs, i_up),
                              cp.at(v_rel, vs, i_dn), v_rel)
    v_hold = measure.zero_crossing(vs, i_hold)
    # the hold buffer's output resistance: its current falls 1/R a volt about the hold voltage
    r_hold = -1 / fit.slope_at(vs, i_hold, v_hold)
    if not r_hold > 0:
        raise measure.MeasureError(f"the hold buffer's resistance is {r_hold:g} ohm")
    m.update(v_hold=v_hold, r_hold=r_hold, v_lo=v_lo, v_hi=v_hi)

    # vco: the bank's five basis bands at the hold voltage, through the filter and hold buffer
    fut_band = {b: pool.submit(job_vco, b, v_hold, f"band{b:02d}_hold", 1) for b in BASIS}
    fut_lpf = pool.submit(job_lpf)
    fut_pfd = pool.submit(job_pfd)
    fut_chain = pool.submit(job_chain)

    f_basis = {b: fu.result() for b, fu in fut_band.items()}
    f_hold = bank_sum({b: x[0] for b, x in f_basis.items()})
    for b, x in f_basis.items():
        f_hold[b] = x[0]
    measured = set(BASIS)
    timing["vco_bands"] = time.time() - t0

    # kvco at 4.50 GHz, then 4.40 and 4.60 placed by it: two runs 50 mV either side
    def kvco_at(fx, kvco45):
        b, v = point_for(f_hold, v_hold, fx, kvco45)
        tag = f"kvco_{int(fx / 1e7)}"
        lo = pool.submit(job_vco, b, v - KVCO_STEP, tag + "_lo")
        hi = pool.submit(job_vco, b, v + KVCO_STEP, tag + "_hi")
        return b, lo, hi

    def slope(b, lo, hi):
        (f_lo, vm_lo, rip_lo), (f_hi, vm_hi, rip_hi) = lo.result(), hi.result()
        k = (f_hi - f_lo) / (vm_hi - vm_lo)
        if not k > 0:
            raise measure.MeasureError(f"band {b}: Kvco {k:g} Hz/V")
        return (b, (vm_lo + vm_hi) / 2, k, (f_lo + f_hi) / 2, max(rip_lo, rip_hi))

    pts = {F_POINTS[1]: slope(*kvco_at(F_POINTS[1], KVCO_PLACE))}
    k45 = pts[F_POINTS[1]][2]
    futs = {fx: kvco_at(fx, k45) for fx in (F_POINTS[0], F_POINTS[2])}
    b45, v45 = pts[F_POINTS[1]][0], pts[F_POINTS[1]][1] + (F_POINTS[1] - pts[F_POINTS[1]][3]) / k45
    fut_vctrl = pool.submit(job_vctrl, b45, v45)
    fut_isf = pool.submit(job_isf, b45, v45, F_POINTS[1])
    for fx, fu in futs.items():
        pts[fx] = slope(*fu)
    kvco, curv = vco_curve(f_hold, v_hold, [(b, v, k) for b, v, k, _, _ in pts.values()])
    # the sum against the runs at the operating points; where it misses, every band is run
    miss = max(abs(vco_model_f(f_hold, v_hold, kvco, curv, b, v) / f - 1)
               for b, v, _, f, _ in pts.values())
    if miss > BAND_FIT_TOL:
        rest = {b: pool.submit(job_vco, b, v_hold, f"band{b:02d}_hold", 1)
                for b in range(16) if b not in measured}
        for b, fu in rest.items():
            f_hold[b] = fu.result()[0]
        kvco, curv = vco_curve(f_hold, v_hold, [(b, v, k) for b, v, k, _, _ in pts.values()])
        figs["vco_bands_run"] = 16
    else:
        figs["vco_bands_run"] = len(measured)
    figs["vco_bank_sum_err_pct"] = miss * 100
    for b in range(1, 16):
        if not f_hold[b] > f_hold[b - 1]:
            raise measure.MeasureError(f"band {b} runs below band {b - 1} at the hold voltage")
    kvco_pt = {fx: k for fx, (_, _, k, _, _) in pts.items()}
    m.update(f_hold=f_hold, kvco=kvco, curv=curv)

    # filter, pump, detector, chain
    r, c1, c2_block = fut_lpf.result()
    icp_idle = float(np.interp(v45, vs, i_idle))
    icp_up = float(np.interp(v45, vs, i_up)) - icp_idle
    icp_dn = -(float(np.interp(v45, vs, i_dn)) - icp_idle)
    icp = (icp_up + icp_dn) / 2
    pulses = fut_pfd.result()
    t_on = (pulses["up"][0] + pulses["dn"][0]) / 2
    ref_mean = (pfd.N_SETTLE + (pfd.N_MEASURE - 1) / 2) * pfd.T_REF + PFD_EDGE / 2
    pfd_delay = (pulses["up"][1] + pulses["dn"][1]) / 2 - ref_mean
    chain = fut_chain.result()
    c_node, fpn, pump_dens = fut_vctrl.result()
    c2 = c2_block + c_node
    m.update(icp_up=icp_up, icp_dn=icp_dn, leak=-icp_idle, r=r, c1=c1, c2=c2, t_on=t_on,
             pfd_delay=pfd_delay, chain=chain, release=fut_release.result())
    for side, (settled, _) in m["release"].items():
        figs[f"release_{side}_ns"] = cp.release_ns(settled)

    # ilfd: range, injected free-running frequency (off lock at the brackets' ends), delays
    (lock_lo, off_lo), (lock_hi, off_hi) = fut_lo.result(), fut_hi.result()
    ok_start, _, delays = fut_start.result()
    if not ok_start:
        raise measure.MeasureError(f"ILFD code {code} does not lock at 3 f_trim = "
                                   f"{f_start / 1e9:.4f} GHz")
    lock_lo = lock_lo or f_start
    lock_hi = lock_hi or f_start
    pull = (off_lo + off_hi) / 2 / free[code]
    tau_l = fit.ilfd_lag(lock_lo, lock_hi)
    # the ILFD's delay at the range's centre: the run at 3 f_trim lags by tau_l times its offset
    f_c = (lock_lo + lock_hi) / 6
    t_in = 1 / f_start
    d_ilfd = (delays[1] - tau_l * (f_start / 3 - f_c) / (f_start / 3)) % (t_in / 2)
    m.update(code=code, free=free, lock_lo=lock_lo, lock_hi=lock_hi, pull=pull,
             delay_cml=delays[0], delay_ilfd=d_ilfd)

    # the VCO's noise, then the varactors' memory (vco.memory runs its two runs at once, so it
    # waits for the pool)
    phases, h, bias_pts, t_per = fut_isf.result()
    fut_vn = [pool.submit(job_vco_noise, b45, v45, vp, vn, j)
              for j, (vp, vn) in enumerate(bias_pts)]
    noise = [fu.result() for fu in fut_vn]
    pool.shutdown()
    mem = job_memory(b45, v45)
    for k in ("kvco_dc_hz_per_v", "frac_fast", "tau_s"):
        if k not in mem or not math.isfinite(mem[k]):
            raise measure.MeasureError(f"vco.memory gave no {k}")
    if not (0 < mem["frac_fast"] <= 1 and mem["tau_s"] > 0):
        raise measure.MeasureError(f"vco.memory: fast share {mem['frac_fast']:g}, "
                                   f"pole {mem['tau_s']:g} s")
    m["memory"] = mem
    memory = (mem["frac_fast"], mem["tau_s"])
    timing["blocks"] = time.time() - t0

    # fitted parameters
    t_ref = 1 / FREF
    delay = budget.loop_delay(t_ref, chain["delay_fb"])
    params = fitted_params(c, m)
    params_path = os.path.join(base, "params.txt")
    fit.write_params(params_path, params, [
        f"loop model parameters fitted at corner {c['name']} ({c['vdd']} V, {c['temp']:g} C)",
        "by benches/model/model.py from its own runs of the blocks at this corner; names that",
        "no run measures keep their nominal value from model/params_default.txt",
        f"measured: {', '.join(MEASURED)}"])

    # budget: bandwidth and phase margin at 4.40, 4.50, 4.60 GHz, the memory in the loop gain
    bws, pms = [], []
    for fx in F_POINTS:
        tag = int(fx / 1e7)
        lp = dict(icp=icp, kvco=kvco_pt[fx], r=r, c1=c1, c2=c2, n=N, delay=delay, memory=memory,
                  lag=tau_l)
        bw = budget.bandwidth(**lp)
        pm = budget.phase_margin(**lp)
        figs[f"bw_mhz_{tag}"] = bw / 1e6
        figs[f"pm_deg_{tag}"] = pm
        figs[f"kvco_mhz_per_v_{tag}"] = kvco_pt[fx] / 1e6
        figs[f"vctrl_ripple_mv_{tag}"] = pts[fx][4] * 1e3
        bws.append(bw / 1e6)
        pms.append(pm)
    figs["icp_ua"] = icp * 1e6
    figs["r_kohm"] = r / 1e3
    figs["c1_pf"] = c1 * 1e12
    figs["c2_pf"] = c2 * 1e12
    figs["c_node_pf"] = c_node * 1e12
    figs["delay_ns"] = delay * 1e9
    figs["memory_fast"] = memory[0]
    figs["memory_ns"] = memory[1] * 1e9
    figs["kvco_dc_source_mhz_per_v"] = mem["kvco_dc_hz_per_v"] / 1e6
    figs["kvco_loop_ratio"] = kvco_pt[F_POINTS[1]] / mem["kvco_dc_hz_per_v"]
    # the row takes the worst: the bandwidth furthest outside or nearest an edge of 2-4 MHz
    figs["bw_mhz"] = max(bws, key=lambda x: abs(x - 3.0))
    figs["pm_deg"] = min(pms)

    # budget: jitter at the 4.5 GHz point, 10 kHz to 40 MHz, by source
    f = budget.offsets()
    f_pump, pump_d = np.asarray(fpn), np.asarray(pump_dens)
    s_pump_on = np.array([fit.psd_at(f_pump, pump_d, x) for x in f])
    f_vn = noise[0][0]
    f0 = 1 / t_per
    # v(ip, in) carries i_p - i_n; a differential kick of q is -q at tp and +q at tn, so the
    # kicks' current is (i_n - i_p) / 2: a quarter of that PSD
    s_white = np.array([fit.psd_at(f_vn, d_, f0) for _, d_ in noise]) / 4
    s_lf = np.array([[fit.psd_at(f_vn, d_, x) for x in f] for _, d_ in noise]) / 4
    # half a cycle measured, the other half its mirror
    s_white = np.concatenate([s_white, s_white])
    s_fl = np.clip(np.concatenate([s_lf, s_lf]) - s_white[:, None], 0, None)
    h_grid = fit.isf_on_grid(phases, h, 2 * NOISE_POINTS)
    s_vco = budget.vco_phase_noise(f, f0, h_grid, s_white, s_fl)
    # the ILFD follows the VCO inside its locking range (tens of MHz, beyond 40 MHz): its own
    # noise is left out; ilfd_buf, the dividers and the driver add their edges' jitter
    sig = {}
    for name, (i_avg, f_out, slew) in ((k, chain[k]) for k in STAGES):
        c_sw = i_avg / (f_out * c["vdd"] * STAGES[name])
        sig[name] = STAGES[name] * budget.edge_jitter(c_sw, slew, temp_k)
    sigma_fb = math.sqrt(sig["ilfd_buf"] ** 2 + sig["div2"] ** 2 + sig["div5"] ** 2)
    sigma_out = math.sqrt(sig["ilfd_buf"] ** 2 + sig["div2"] ** 2 + sig["drv"] ** 2)
    p = dict(icp=icp, kvco=kvco_pt[F_POINTS[1]], r=r, c1=c1, c2=c2, n=N, delay=delay,
             memory=memory, lag=tau_l,
             t_ref=t_ref, temp_k=temp_k, s_pump_on=s_pump_on, t_on=t_on, vco=s_vco,
             ref_floor_dbc=REF_FLOOR_DBC, sigma_fb=sigma_fb, sigma_out=sigma_out, n_out=N_OUT)
    f, src = budget.phase_noise_by_source(p, f)
    total = sum(src.values())
    f_carrier = N * FREF
    for name, s in src.items():
        figs[f"jitter_ps_{name}"] = budget.integrated_jitter(f, s, f_carrier) * 1e12
    figs["jitter_ps"] = budget.integrated_jitter(f, total, f_carrier) * 1e12
    figs["vco_pn_dbc_1mhz"] = 10 * math.log10(float(np.interp(1e6, f, s_vco)) / 2)
    figs["pump_noise_pa_per_rthz_1mhz"] = math.sqrt(float(np.interp(1e6, f, s_pump_on))) * 1e12
    figs["pfd_reset_ps"] = t_on * 1e12
    figs["sigma_fb_fs"] = sigma_fb * 1e15
    figs["sigma_out_fs"] = sigma_out * 1e15
    figs["isf_rms_s_per_c"] = float(np.sqrt(np.mean(h_grid ** 2)))
    with open(os.path.join(base, "phase_noise.txt"), "w") as fh:
        fh.write("# offset_hz " + " ".join(src) + " total (rad^2/Hz at 4.5 GHz, one-sided)\n")
        for k in range(len(f)):
            fh.write(f"{f[k]:.6e} " + " ".join(f"{s[k]:.6e}" for s in src.values())
                     + f" {total[k]:.6e}\n")
    figs["ilfd_code"] = code
    figs["ilfd_lock_low_ghz"] = lock_lo / 1e9
    figs["ilfd_lock_high_ghz"] = lock_hi / 1e9
    figs["ilfd_lock_low_pct"] = params["ilfd_lock_low_pct"]
    figs["ilfd_lock_high_pct"] = params["ilfd_lock_high_pct"]
    figs["ilfd_pull_pct"] = (pull - 1) * 100
    figs["ilfd_lag_ns"] = tau_l * 1e9
    figs["vco_curv_mhz_per_v2"] = curv / 1e6
    figs["hold_v"] = v_hold
    figs["hold_kohm"] = r_hold / 1e3
    figs["vlo_v"] = v_lo
    figs["vhi_v"] = v_hi
    figs["leak_ua"] = -icp_idle * 1e6
    timing["budget"] = time.time() - t0

    # the SystemVerilog model around the real logic
    t1 = time.time()
    if not os.path.exists(os.path.join(ROOT, "model", "sim.py")):
        raise measure.MeasureError("model/sim.py is not there: no lock_us, no model cases")
    pu = run_sim(params_path, "power_up", [f"ref_mhz={FREF / 1e6:.6g}"],
                 out=os.path.join(base, "power_up"))
    figs["lock_us"] = pu["lock_us"]
    figs["model_locked"] = pu["locked"]
    figs["sim_us_per_cpu_s"] = pu["sim_us_per_cpu_s"]
    figs["trim_code_model"] = pu.get("code", -1)
    # the band that the logic's own search finds on the transistors' frequencies at hold
    want, _, _ = sequence.search_band(lambda b: f_hold[b])
    figs["band_expected"] = want
    # the band nearest N x fref in frequency at the hold voltage, which a count may miss by one
    figs["band_nearest"] = min(range(16), key=lambda b: abs(f_hold[b] - N * FREF))
    figs["band_model"] = pu["band"]
    runs = {"ref_nom": (FREF, pu, "power_up")}
    for fr, name in ((sequence.FREF_LOW, "ref_low"), (sequence.FREF_HIGH, "ref_high")):
        r_ = run_sim(params_path, "power_up", [f"ref_mhz={fr / 1e6:.6g}"],
                     out=os.path.join(base, name))
        figs[f"lock_us_{name}"] = r_["lock_us"]
        figs[f"locked_{name}"] = r_["locked"]
        runs[name] = (fr, r_, name)

    # the closure's swing: the vco's cycles after align's release in those three runs, against
    # the model ilfd's range at the code that each run's trim picked (the range measured at the
    # trimmed code, in percent, taken for every code)
    swings = []
    for name, (fr, r_, folder) in runs.items():
        up, down, at, f_max, f_min, span = closure_swing(
            os.path.join(base, folder, "closure.txt"), fr)
        k = int(r_["code"])
        f3 = 3e6 * params[f"ilfd_ftrim_c{k}_mhz"]
        edge_lo = f3 * (1 - params["ilfd_lock_low_pct"] / 100)
        edge_hi = f3 * (1 + params["ilfd_lock_high_pct"] / 100)
        figs[f"closure_swing_pct_{name}"] = 100 * max(up, -down)
        figs[f"closure_swing_up_pct_{name}"] = 100 * up
        figs[f"closure_swing_down_pct_{name}"] = 100 * down
        figs[f"closure_swing_at_us_{name}"] = at * 1e6
        figs[f"closure_traced_us_{name}"] = span * 1e6
        figs[f"closure_ilfd_code_{name}"] = k
        figs[f"closure_ilfd_margin_pct_{name}"] = 100 * min(edge_hi - f_max,
                                                            f_min - edge_lo) / (N * fr)
        figs[f"closure_ilfd_unlocks_{name}"] = r_["ilfd_unlocks"]
        swings.append(max(up, -down))
    figs["closure_swing_pct"] = 100 * max(swings)
    figs["band_ok"] = float(band_ok(pu["band"], f_hold))
    # the band search run after the vco stood on the band furthest from the answer, the ilfd code
    # following it: it must end on the nearest band all the same, and lock (its row holds at
    # ss_hot and ff_cold; the case runs at every corner)
    far = 0 if want >= 8 else 15
    r_ = run_sim(params_path, "power_up", [f"{P1_START}={far}"], out=os.path.join(base, "p1"))
    figs["p1_band_start"] = far
    figs["p1_band_model"] = r_["band"]
    figs["p1_band_ok"] = float(band_ok(r_["band"], f_hold))
    figs["p1_lock_us"] = r_["lock_us"]
    figs["p1_locked"] = r_["locked"]
    timing["sim"] = time.time() - t1
    for k, v in timing.items():
        figs[f"time_s_{k}"] = v
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    figs["cpu_s"] = ru.ru_utime + ru.ru_stime


def main():
    """Print every figure measured, then exit non-zero if any step failed."""
    start = time.time()
    figs = {}
    err = None
    try:
        bench(figs)
    except (measure.MeasureError, fit.FitError, budget.BudgetError) as e:
        err = e
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"run_s = {time.time() - start:.0f}")
    if err is not None:
        print(f"bench failed after {time.time() - start:.0f} s: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
