import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "benches", "lib")]
import fit  # noqa: E402
import sequence  # noqa: E402

T_REF = 1 / sequence.FREF
BAND = 0.02         # settled: within 2% of the step's initial deviation
BAND_NEAR = 0.01    # or 1% where an extremum of either response lies near 2%
NEAR = 0.005        # within half a point
TAIL = 0.5          # the tail: the record's last half
CHECK_S = 3e-6      # the model's own record, for the method's check beside the comparison
MODEL_STEP_NS = 0.02  # the model's trace step: its pump pulses are 0.2 ns wide
# model/sim.py's names for the closed case's start
START_NAMES = {"band": "closed_band", "code": "closed_code", "vctrl0": "closed_vctrl0_v",
               "phase_err": "closed_phase_err_ns", "tstop": "closed_us",
               "step": "closed_step_ns"}


class CompareError(Exception):
    """A trace or a run that cannot give the figures."""


class Unsettled(CompareError):
    """The one case that leaves a step without a figure: a response still out of its band at
    the record's end whose tail does not decay, so that no settling time can be extrapolated."""


def read_columns(path, ncol):
    """A whitespace table of ncol numbers a row (# comments and a header line allowed)."""
    if not os.path.exists(path):
        raise CompareError(f"{path}: no such file")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.split("#", 1)[0].split()
            if not s or re.match(r"^[A-Za-z_]", s[0]):
                continue
            if len(s) != ncol:
                raise CompareError(f"{path}:{n}: {len(s)} columns, expected {ncol}")
            try:
                rows.append([float(x) for x in s])
            except ValueError:
                raise CompareError(f"{path}:{n}: unparsed line: {line.strip()[:60]}")
    a = np.array(rows)
    if len(a) < 10 or not np.all(np.isfinite(a)) or np.any(np.diff(a[:, 0]) <= 0):
        raise CompareError(f"{path}: too few rows, non-finite values or time not rising")
    return a.T


def read_closed(path):
    """closed.txt or a bench's traces: columns t_s vctrl_v phase_err_s."""
    return tuple(read_columns(path, 3))


def model_vctrl(p, band, f):
    """The vctrl at which the model's VCO (model/vco.sv) runs f in the band."""
    fb = p[f"vco_f_b{band}_mhz"] * 1e6
    k1 = p["vco_kvco_mhz_per_v"] * 1e6 * (fb / 4.5e9) ** 3
    k2 = p["vco_curv_mhz_per_v2"] * 1e6
    c = fb - f
    dv = -c / k1 if abs(k2) < 1e-3 else (-k1 + math.sqrt(k1 * k1 - 4 * k2 * c)) / (2 * k2)
    return p["cp_hold_v"] + dv


def closed_run(params, start, out_dir, tstop):
    """Run `model/sim.py --case closed` from the start for tstop after its first reference
    edge. start: band, code, phase_err_s (feedback after reference > 0), and vctrl0_v or
    f_vco_hz (the model's VCO then starts at that frequency). Returns a dict: t, v (vctrl every
    MODEL_STEP_NS from the first reference edge), tf, err (one row a feedback edge, the first
    one before the reference's where the start's error is negative) and v0."""
    p = fit.read_params(params)
    v0 = start.get("vctrl0_v")
    if "f_vco_hz" in start:
        v0 = model_vctrl(p, int(start["band"]), start["f_vco_hz"])
    if v0 is None:
        raise CompareError("the start gives neither vctrl0_v nor f_vco_hz")
    sets = {START_NAMES["band"]: int(start["band"]), START_NAMES["code"]: int(start["code"]),
            START_NAMES["vctrl0"]: f"{v0:.6g}",
            START_NAMES["phase_err"]: f"{start['phase_err_s'] * 1e9:.6g}",
            START_NAMES["tstop"]: f"{(tstop + 2 * T_REF) * 1e6:.6g}",
            START_NAMES["step"]: MODEL_STEP_NS}
    cmd = [sys.executable, os.path.join(ROOT, "model", "sim.py"), "--params", params,
           "--case", "closed", "--out", out_dir]
    for k, v in sets.items():
        cmd += ["--set", f"{k}={v}"]
    os.makedirs(out_dir, exist_ok=True)
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    if r.returncode != 0:
        raise CompareError(f"model/sim.py --case closed: exit {r.returncode}: "
                           f"{(r.stderr or r.stdout).strip()[-300:]}")
    t, v, _ = read_closed(os.path.join(out_dir, "closed.txt"))
    tf, err = read_columns(os.path.join(out_dir, "closed_fb.txt"), 2)
    return {"t": t, "v": v, "tf": tf, "err": err, "v0": v0}


def per_edge(t, v, tf, err, t_ref=T_REF):
    """vctrl's mean over the reference period before each feedback edge (its exact integral, the
    period clipped at the trace's start, before which vctrl stood at its first value)."""
    q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    keep = (tf > t[0]) & (tf <= t[-1])
    tf, err = tf[keep], err[keep]
    lo = np.maximum(tf - t_ref, t[0])
    vm = (np.interp(tf, t, q) - np.interp(lo, t, q) + v[0] * (lo - (tf - t_ref))) / t_ref
    return tf, vm, err


def window_mean(t, x, t0, t1):
    """The exact mean of a sampled x over t0 to t1, inside the record; a window that starts less
    than a sample before the record's first (a rounding of the model's first row) takes x's first
    value there, as per_edge does."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if not (t0 < t1 <= t[-1] and t0 >= t[0] - (t[1] - t[0])):
        raise CompareError(f"the window {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns lies outside the "
                           f"record {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns")
    q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)])
    before = x[0] * max(t[0] - t0, 0.0)
    return float((np.interp(t1, t, q) - np.interp(max(t0, t[0]), t, q) + before) / (t1 - t0))


def error_at(tf, err, k, t_ref=T_REF):
    """The phase error of the feedback edge of the k-th reference edge after the first (the edge
    within half a period of k t_ref, t from the first reference edge)."""
    near = np.nonzero(np.abs(np.asarray(tf) - k * t_ref) < t_ref / 2)[0]
    if len(near) != 1:
        raise CompareError(f"{len(near)} feedback edges within half a period of reference "
                           f"edge {k}")
    return float(err[near[0]])


def first_cycle(err0):
    """The start of the first reference period after the release, from the first reference
    edge: that edge, or the first feedback edge where it comes first (err0 < 0), so that the
    period holds the whole first pump pulse."""
    return min(float(err0), 0.0)


def correction(model, err_tr, dv_tr, cycles, limit=0.3):
    """The first cycles on transistors against the model run from the same start: the phase
    error's shrink over cycles reference periods (its first value less the one cycles later,
    towards zero > 0) and the change of vctrl's mean from the period before the first reference
    edge (the release's, before which the detector is idle) to the one after it. model:
    closed_run's dict; err_tr: the transistors' errors, one a reference cycle from the first;
    dv_tr: their vctrl change. Returns the figures and ok: 1 when vctrl moves the way that
    shrinks the error and both lie within limit of the model's. The model's vctrl before the
    release is its start, v0."""
    if len(err_tr) < cycles + 1:
        raise CompareError(f"{len(err_tr)} phase errors, {cycles + 1} needed")
    e0 = float(err_tr[0])
    sign = math.copysign(1.0, e0)
    shrink_tr = (e0 - float(err_tr[cycles])) * sign
    em0 = error_at(model["tf"], model["err"], 0)
    shrink_m = (em0 - error_at(model["tf"], model["err"], cycles)) * sign
    t0 = first_cycle(em0)
    dv_m = window_mean(model["t"], model["v"], t0, t0 + T_REF) - model["v0"]
    if not (shrink_m > 0 and dv_m * sign > 0):
        raise CompareError(f"the model itself does not correct: shrink {shrink_m * 1e12:.1f} ps, "
                           f"vctrl {dv_m * 1e3:+.2f} mV")
    shrink_ratio = shrink_tr / shrink_m
    dv_ratio = dv_tr / dv_m
    ok = (dv_tr * sign > 0 and abs(shrink_ratio - 1) <= limit and abs(dv_ratio - 1) <= limit)
    return {"corr_err0_tr_ps": e0 * 1e12, "corr_err0_model_ps": em0 * 1e12,
            "corr_shrink_tr_ps": shrink_tr * 1e12, "corr_shrink_model_ps": shrink_m * 1e12,
            "corr_shrink_ratio": shrink_ratio, "corr_vctrl_step_tr_mv": dv_tr * 1e3,
            "corr_vctrl_step_model_mv": dv_m * 1e3, "corr_vctrl_ratio": dv_ratio,
            "correction_ok": float(ok)}


def tail_fit(t, x, t_from):
    """final + a exp(-(t - t_from) / tau) fitted to x over t >= t_from, least squares: for each
    tau the two linear terms exactly, tau by a search on a log grid refined by golden section.
    Returns (final, a, tau, rms residual); tau is inf where the tail does not decay within
    twenty of its spans (a straight line then fits as well)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    w = t >= t_from
    tt, xx = t[w] - t_from, x[w]
    if len(tt) < 8:
        raise CompareError(f"{len(tt)} points in the tail: too few for its fit")
    span = tt[-1]

    def solve(tau):
        a = np.column_stack([np.ones_like(tt), np.exp(-tt / tau)])
        coef, *_ = np.linalg.lstsq(a, xx, rcond=None)
        r = xx - a @ coef
        return float(np.sqrt(np.mean(r * r))), coef

    grid = np.logspace(math.log10(span / 200), math.log10(span * 20), 60)
    res = [solve(tau)[0] for tau in grid]
    k = int(np.argmin(res))
    if k == len(grid) - 1:
        rms, (final, a) = solve(grid[-1])
        return float(final), float(a), math.inf, rms
    lo, hi = math.log(grid[max(k - 1, 0)]), math.log(grid[k + 1])
    g = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        m1, m2 = hi - g * (hi - lo), lo + g * (hi - lo)
        if solve(math.exp(m1))[0] < solve(math.exp(m2))[0]:
            hi = m2
        else:
            lo = m1
    tau = math.exp((lo + hi) / 2)
    rms, (final, a) = solve(tau)
    return float(final), float(a), tau, rms


def extrema(t, dev):
    """The signed extremum of each stretch between the deviation's zero crossings, in order."""
    s = np.sign(dev)
    cut = np.nonzero(s[1:] * s[:-1] < 0)[0] + 1
    return [float(seg[np.argmax(np.abs(seg))]) for seg in np.split(dev, cut) if len(seg)]


def response_figures(t, x, size, band):
    """Peak (signed deviation from the final value) and its time, interpolated, and the settling
    time: the time, interpolated, after which |x - final| stays within band x size. The final
    value is that of an exponential fitted to the record's last half (tail_fit, its residual
    returned); a response still out of the band at the record's end settles where that fit
    enters it, labelled extrapolated (Unsettled where the tail does not decay)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if len(t) < 10 or t[-1] - t[0] < 10 * T_REF:
        raise CompareError("a trace shorter than ten reference periods")
    t_from = t[-1] - TAIL * (t[-1] - t[0])
    final, a, tau, rms = tail_fit(t, x, t_from)
    dev = x - final
    k = int(np.argmax(np.abs(dev)))
    if abs(dev[k]) <= 1e-9 * np.max(np.abs(x)):
        raise CompareError("a flat trace: no response")
    if k == 0:
        # a response that starts at its largest deviation (the step itself: the phase error of a
        # phase step, vctrl of a frequency step) peaks in its overshoot, the largest deviation
        # of the other sign beyond 1% of the start; with none, its peak stays the start and its
        # time the step's
        other = np.nonzero(-np.sign(dev[0]) * dev > 0.01 * abs(dev[0]))[0]
        if len(other):
            k = int(other[np.argmax(np.abs(dev[other]))])
    lim = band * abs(size)
    out = np.nonzero(np.abs(dev) > lim)[0]
    extrapolated = False
    if not len(out):
        settle = 0.0
    elif out[-1] + 1 < len(t):
        j = int(out[-1])
        d0, d1 = abs(dev[j]), abs(dev[j + 1])
        settle = float(t[j] + (d0 - lim) / (d0 - d1) * (t[j + 1] - t[j]))
    else:
        if not math.isfinite(tau) or abs(a) * math.exp(-(t[-1] - t_from) / tau) <= 0:
            raise Unsettled(f"out of its {band * 100:g}% band at the record's end and its tail "
                            "does not decay")
        extrapolated = True
        settle = max(float(t[-1]), t_from + tau * math.log(abs(a) / lim))
    peak, t_peak = float(dev[k]), float(t[k])
    if 0 < k < len(t) - 1:
        # the parabola through the largest sample and its neighbours: rows come a reference
        # period apart, coarse against a peak some four periods after the step
        pa, pb, pc = np.polyfit(t[k - 1:k + 2] - t[k], dev[k - 1:k + 2], 2)
        if pa * peak < 0:
            t_peak = float(t[k] - pb / (2 * pa))
            peak = float(pc - pb * pb / (4 * pa))
    return {"peak": peak, "peak_time": t_peak, "settle_time": settle, "final": final,
            "extrapolated": extrapolated, "tail_tau": tau, "tail_rms": rms}


def initial_deviation(x, final, peak):
    """The step's initial deviation of a response: its first value's distance from the final
    value, or its peak where it starts near its final value (vctrl after a phase step)."""
    d = abs(x[0] - final)
    return d if d >= 0.25 * abs(peak) else abs(peak)


def settle_band(model, transistor, size):
    """2%, or 1% where an extremum of either response after its peak lies within half a point
    of 2% of size: model, transistor are (t, dev) pairs."""
    for t, dev in (model, transistor):
        ext = extrema(t, dev)
        k = int(np.argmax(np.abs(ext)))
        if any(abs(abs(e) / size - BAND) <= NEAR for e in ext[k + 1:]):
            return BAND_NEAR
    return BAND


def compare_responses(model, transistor):
    """Figures of one response (t, x) of the model and of the transistors, on the same record,
    sampling, fit and band: the transistors' initial deviation sets its size. Returns (error %,
    band, model's, transistors')."""
    pre = {}
    for name, (t, x) in (("model", model), ("tr", transistor)):
        f = response_figures(t, x, 1.0, 1e9)
        pre[name] = (t, np.asarray(x) - f["final"], f)
    _, dev_tr, f_tr = pre["tr"]
    size = initial_deviation(dev_tr + f_tr["final"], f_tr["final"], f_tr["peak"])
    band = settle_band(pre["model"][:2], pre["tr"][:2], size)
    a = response_figures(*model, size, band)
    b = response_figures(*transistor, size, band)
    errs = []
    for k in ("peak", "peak_time", "settle_time"):
        if k == "peak_time" and a[k] == b[k] == transistor[0][0]:
            errs.append(0.0)  # both peak at the step itself
            continue
        if b[k] == 0:
            raise CompareError(f"the transistors' {k} is zero")
        errs.append(abs(a[k] - b[k]) / abs(b[k]) * 100)
    if not all(math.isfinite(e) for e in errs):
        raise CompareError("an error is not finite")
    a["size"] = b["size"] = size
    return max(errs), band, a, b


def step_error(kind, params_path, start, traces_path, out_dir, model=None):
    """The model's response against the transistors' for one step (kind: phase_step or
    freq_step): the model run from the transistors' start (closed_run, or its dict given as
    model) for CHECK_S, read one row a feedback edge from the first reference edge and cut to
    the transistors' record. traces_path: the bench's traces (t_s vctrl_v phase_err_s, one row a
    feedback edge, t from any origin). Beside each figure, the model's settling time on its own
    CHECK_S record, the method's check. Returns figures named KIND_..., the largest error
    first."""
    t, v, e = read_closed(traces_path)
    # the first reference edge: the one nearest the first feedback edge
    t = t - (t[0] - e[0])
    if model is None:
        model = closed_run(params_path, start, os.path.join(out_dir, kind), max(t[-1], CHECK_S))
    if model["t"][-1] < max(t[-1], CHECK_S) - T_REF:
        raise CompareError(f"the model's record ends at {model['t'][-1] * 1e6:.3f} us")
    tm_all, vm_all, em_all = per_edge(model["t"], model["v"], model["tf"], model["err"])
    long_ = tm_all <= CHECK_S
    keep = tm_all <= t[-1] + T_REF / 2
    tm, vm, em = tm_all[keep], vm_all[keep], em_all[keep]
    out = {f"{kind}_model_vctrl0_v": model["v0"]}
    errs = []
    for name, unit, scale, xm, xt, xl in (("vctrl", "mv", 1e3, vm, v, vm_all),
                                          ("err", "ps", 1e12, em, e, em_all)):
        err, band, a, b = compare_responses((tm, xm), (t, xt))
        errs.append(err)
        out[f"{kind}_{name}_err_pct"] = err
        out[f"{kind}_{name}_band_pct"] = band * 100
        out[f"{kind}_{name}_band_{unit}"] = band * a["size"] * scale
        for src, x in (("model", a), ("tr", b)):
            out[f"{kind}_{name}_{src}_peak_{unit}"] = x["peak"] * scale
            out[f"{kind}_{name}_{src}_peak_time_ns"] = x["peak_time"] * 1e9
            out[f"{kind}_{name}_{src}_settle_ns"] = x["settle_time"] * 1e9
            out[f"{kind}_{name}_{src}_settle_extrapolated"] = float(x["extrapolated"])
            out[f"{kind}_{name}_{src}_final_{unit}"] = x["final"] * scale
            out[f"{kind}_{name}_{src}_tail_rms_{unit}"] = x["tail_rms"] * scale
            out[f"{kind}_{name}_{src}_tail_tau_ns"] = x["tail_tau"] * 1e9
        # the method's check: the model's own settling time on its whole record, same size and band
        c = response_figures(tm_all[long_], xl[long_], a["size"], band)
        out[f"{kind}_{name}_model_check_settle_ns"] = c["settle_time"] * 1e9
        out[f"{kind}_{name}_model_check_extrapolated"] = float(c["extrapolated"])
        out[f"{kind}_{name}_model_check_record_us"] = float(tm_all[long_][-1]) * 1e6
    np.savetxt(os.path.join(out_dir, f"{kind}_model_traces.txt"), np.column_stack([tm, vm, em]),
               header="t_s vctrl_v phase_err_s, one row a feedback edge")
    return dict({f"{kind}_err_pct": max(errs)}, **out)


def loop_params(path, band, code, f0, k1, k2, icp, r, c1, c2, f_trim, f_lo, f_hi, memory,
                vctrl=None, kvco=None, f_vco=None):
    """Write the model's parameters for the loop bench's steps: model/params_default.txt with
    what the loop bench measured at its corner. The band's tuning f0 + k1 dv + k2 dv^2 about
    0.85 V (the hold voltage), moved so that it runs f_vco at vctrl with the slope kvco where
    those are given (the whole deck's own VCO); the pump's current, the filter with the vctrl
    node in c2; the ILFD's trim-state frequency at its code, its locked input range and the
    lag from it; the varactors' memory (vco.memory's dict). SI units."""
    p = fit.read_params(os.path.join(ROOT, "model", "params_default.txt"))
    v_hold = p["cp_hold_v"]
    if vctrl is not None and kvco is not None:
        k1 = kvco - 2 * k2 * (vctrl - v_hold)
    if vctrl is not None and f_vco is not None:
        f0 = f_vco - k1 * (vctrl - v_hold) - k2 * (vctrl - v_hold) ** 2
    g = (f0 / 4.5e9) ** 3
    p.update({f"vco_f_b{band}_mhz": f0 / 1e6, "vco_kvco_mhz_per_v": k1 / g / 1e6,
              "vco_curv_mhz_per_v2": k2 / 1e6, "vco_fast_frac": memory["frac_fast"],
              "vco_memory_ns": memory["tau_s"] * 1e9,
              f"ilfd_ftrim_c{code}_mhz": f_trim / 1e6,
              "ilfd_lock_low_pct": (1 - f_lo / (3 * f_trim)) * 100,
              "ilfd_lock_high_pct": (f_hi / (3 * f_trim) - 1) * 100,
              "ilfd_lag_ns": fit.ilfd_lag(f_lo, f_hi) * 1e9,
              "cp_icp_ua": icp * 1e6, "cp_mismatch_pct": 0.0,
              "lpf_r_kohm": r / 1e3, "lpf_c1_pf": c1 * 1e12, "lpf_c2_pf": c2 * 1e12,
              "closed_band": band, "closed_code": code})
    fit.write_params(path, p, ["loop model parameters for the step comparison, from the loop "
                               "bench's own measurements at its corner"])
    return p
