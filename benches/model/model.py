"""model bench: each block measured at the corner through its own bench functions, the loop
model's parameters fitted to them and written to $SIGNOFF_DIR/params.txt, the SystemVerilog model
run around the real logic (model/sim.py), and the Python budget (model/budget.py). Every budget
figure is an estimate."""
import math
import os
import re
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
                for d in ("lib", "ilfd", "lpf", "pfd", "pump", "vco")]
import ilfd  # noqa: E402
import lpf  # noqa: E402
import measure  # noqa: E402
import pfd  # noqa: E402
import pump  # noqa: E402
import sequence  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

WORKERS = 3
FREF = sequence.FREF
N = sequence.N
N_OUT = 6                         # VCO / the 750 MHz output
WINDOW = (0.35, 0.85, 1.35)
F_POINTS = (4.40e9, 4.50e9, 4.60e9)
KVCO_STEP = 0.05
ILFD_SPAN = 0.12                  # lock search brackets: -+12% about the start
ILFD_STEPS = 6                    # 0.19% of 4.5 GHz
REF_FLOOR_DBC = -150              # the reference's floor: an assumption, not a measurement
C_NODE_AT = 20e6                  # the vctrl node's capacitance taken near the filter's pole
KICKS = 32                        # charge kicks in the impulse-sensitivity run
KICK_Q = 10e-15                   # C a kick, about 1% of the tank's charge swing
KICK_W = 5e-12
KICK_GAP = 6                      # cycles between kicks
NOISE_POINTS = 8                  # bias points over half a cycle (the other half is its mirror)
# CMOS stages from an edge in to the edge out, for each block's edge jitter
STAGES = {"ilfd_buf": 3, "div2": 3, "div5": 3, "drv": 4}


P1_START = "band_start"           # model/sim.py's name for the band the search starts from


def job_vco(band, v, tag):
    return vco.vco_freq(band, v, tag)


def job_ilfd_free(code):
    return ilfd.ilfd_free_freq(code, f"free_{code}")


def ilfd_locks(fin, code, tag):
    """Whether the ILFD at this code locks to fin (ilfd.locked_at gives a tuple or a dict)."""
    r = ilfd.locked_at(fin, code, tag)
    return bool(r["ok"]) if isinstance(r, dict) else bool(r[0])


def job_ilfd_edge(code, f_in, f_out, side):
    """Bisection between a locked f_in and an unlocked f_out: the last locked input, Hz."""
    ok = ilfd_locks(f_out, code, f"lock_{side}_bound")
    if ok:
        raise measure.MeasureError(f"ILFD code {code} still locks at {f_out / 1e9:.4f} GHz: "
                                   "widen the bracket")
    for k in range(ILFD_STEPS):
        f = (f_in + f_out) / 2
        ok = ilfd_locks(f, code, f"lock_{side}_{k}")
        if ok:
            f_in = f
        else:
            f_out = f
    return f_in


def job_ilfd_start(code, f0):
    return ilfd_locks(f0, code, "lock_start")


def job_lpf():
    return lpf.lpf_values("lpf_ac")


def job_pump_static():
    up = pump.static_current("pump_up", 1, 0)
    dn = -pump.static_current("pump_dn", 0, 1)
    return up, dn


def job_pfd():
    return pfd.pulses("pfd_0", 0.0)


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
    """ilfd_buf, div2, div5 and drv from the ILFD's sine: the feedback path's delay, and each
    block's current and output slew for its edge jitter."""
    vdd = spice.corner()["vdd"]
    d = spice.run("model_chain", spice.deck("model_chain"))
    t, (vp, vn, clk, q, fb, out, ibuf, id2, id5, idrv) = measure.read_wrdata(
        os.path.join(d, "model_chain.txt"), 10)
    t0 = 30e-9
    e_in = measure.crossings(t, vp - vn, 0.0)
    e_clk = measure.crossings(t, clk, vdd / 2)
    e_q = measure.crossings(t, q, vdd / 2)
    e_fb = measure.crossings(t, fb, vdd / 2)
    e_out = measure.crossings(t, out, vdd / 2)

    def lag(later, earlier):
        later = later[later >= t0]
        if len(later) < 3:
            raise measure.MeasureError("model_chain: too few edges after settling")
        return float(np.mean([x - earlier[earlier < x][-1] for x in later]))

    res = {"delay_ilfd_buf": lag(e_clk, e_in), "delay_div2": lag(e_q, e_clk),
           "delay_div5": lag(e_fb, e_q), "delay_drv": lag(e_out, e_q)}
    res["delay_fb"] = res["delay_ilfd_buf"] + res["delay_div2"] + res["delay_div5"]
    m = t >= t0
    span = t[m][-1] - t[m][0]
    for name, i, v, f_out in (("ilfd_buf", ibuf, clk, 1.5e9), ("div2", id2, q, 0.75e9),
                              ("div5", id5, fb, 0.15e9), ("drv", idrv, out, 0.75e9)):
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
    at its own phase: returns kick phases, timing shifts per charge, and tp, tn at NOISE_POINTS
    phases over half a cycle before the first kick."""
    period = 1 / f0
    t_start = 10e-9
    kicks = [t_start + k * KICK_GAP * period + (k / KICKS) * period for k in range(KICKS)]
    tstop = kicks[-1] + (KICK_GAP + 1) * period
    peak = 2 * KICK_Q / KICK_W
    pwl = ["0 0"] + [f"{t:.6e} 0 {t + KICK_W / 2:.6e} {peak:.6e} {t + KICK_W:.6e} 0"
                     for t in kicks]
    lines = ["* impulse-sensitivity kicks: charge out of tp into tn",
             "Iisf tp tn PWL(" + " ".join(pwl) + ")"]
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


MEASURED = ["vco_f_b*_mhz", "vco_kvco_mhz_per_v", "vco_curv_mhz_per_v2", "ilfd_ftrim_c*_mhz",
            "ilfd_ffree_c*_mhz (trim-state figure times the nominal pull)", "ilfd_lock_low_pct",
            "ilfd_lock_high_pct", "ilfd_buf_delay_ps", "div2_delay_ps", "div5_delay_ps",
            "drv_delay_ps", "pfd_reset_ps", "cp_icp_ua", "cp_mismatch_pct", "lpf_r_kohm",
            "lpf_c1_pf", "lpf_c2_pf (the vctrl node's own capacitance included)"]


def fitted_params(c, curves, kvco45, lock_point, free, code, lock_lo, lock_hi, icp_up, icp_dn,
                  r, c1, c2, t_on, chain):
    """The model's parameter set at this corner: model/params_default.txt with every measured
    name replaced."""
    p = fit.read_params(os.path.join(ROOT, "model", "params_default.txt"))
    v_hold = p["cp_hold_v"]
    f_band = [float(np.interp(v_hold, WINDOW, fs)) for fs in curves]
    for b, fb in enumerate(f_band):
        p[f"vco_f_b{b}_mhz"] = fb / 1e6
    # f = f_b + kvco (f_b / 4.5 GHz)^3 dv + curv dv^2, its slope held to the measured Kvco at the
    # lock point and the curvature fitted to every band's window ends
    b45, v45 = lock_point
    dv45 = v45 - v_hold
    g45 = (f_band[b45] / 4.5e9) ** 3
    rows, rhs = [], []
    for b, fs in enumerate(curves):
        g = (f_band[b] / 4.5e9) ** 3
        for v, fv in zip(WINDOW, fs):
            dv = v - v_hold
            if abs(dv) < 1e-9:
                continue
            # kvco = (kvco45 - 2 curv dv45) / g45
            rows.append(dv * dv - 2 * dv45 * g * dv / g45)
            rhs.append(fv - f_band[b] - kvco45 * g * dv / g45)
    curv = float(np.dot(rows, rhs) / np.dot(rows, rows))
    p["vco_curv_mhz_per_v2"] = curv / 1e6
    p["vco_kvco_mhz_per_v"] = (kvco45 - 2 * curv * dv45) / g45 / 1e6
    pull = {k: p[f"ilfd_ffree_c{k}_mhz"] / p[f"ilfd_ftrim_c{k}_mhz"] for k in range(8)}
    for k in range(8):
        if free[k] is not None:
            p[f"ilfd_ftrim_c{k}_mhz"] = free[k] / 1e6
            p[f"ilfd_ffree_c{k}_mhz"] = free[k] / 1e6 * pull[k]
    p["ilfd_lock_low_pct"] = (1 - lock_lo / (3 * free[code])) * 100
    p["ilfd_lock_high_pct"] = (lock_hi / (3 * free[code]) - 1) * 100
    for k in ("ilfd_buf", "div2", "div5", "drv"):
        p[f"{k}_delay_ps"] = chain[f"delay_{k}"] * 1e12
    p["pfd_reset_ps"] = t_on * 1e12
    p["cp_icp_ua"] = (icp_up + icp_dn) / 2 * 1e6
    p["cp_mismatch_pct"] = 200 * (icp_up - icp_dn) / (icp_up + icp_dn)
    p["lpf_r_kohm"] = r / 1e3
    p["lpf_c1_pf"] = c1 * 1e12
    p["lpf_c2_pf"] = c2 * 1e12
    return p


def band_ok(band, curves):
    """A band that the logic's count may choose: its count at the hold voltage lies within one
    count (the window's phase) of the nearest band's."""
    def dist(b):
        f = float(np.interp(sequence.HOLD_V, WINDOW, curves[b]))
        return abs(sequence.WINDOW * f / (N * FREF) - sequence.BAND_TARGET)
    b = int(round(band))
    return 0 <= b < len(curves) and dist(b) <= min(dist(k) for k in range(len(curves))) + 1


def band_for(curves, f_target):
    """The band whose window holds f_target with its vctrl nearest the middle: (band, vctrl)."""
    c = [(abs(float(np.interp(f_target, fs, WINDOW)) - WINDOW[1]), b,
          float(np.interp(f_target, fs, WINDOW)))
         for b, fs in enumerate(curves) if fs[0] <= f_target <= fs[-1]]
    if not c:
        raise measure.MeasureError(f"no band reaches {f_target / 1e9:.2f} GHz inside the window")
    _, b, v = min(c)
    return b, v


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
        for k in ("model_locked", "lock_us", "band", "sim_us", "sim_us_per_cpu_s"):
            if k not in figs:
                raise measure.MeasureError(f"model/sim.py power_up printed no {k}")
        if bool(figs["model_locked"]) == unlocked:
            raise measure.MeasureError("model/sim.py: model_locked and its exit status disagree")
        figs["locked"] = figs["model_locked"]
        if unlocked:
            print(f"model: no lock within {figs['lock_us']:.1f} us ({' '.join(sets)}); lock_us "
                  "is printed as that window, a lower bound", file=sys.stderr)
    return figs


def bench(figs):
    c = spice.corner()
    base = spice.workdir()
    temp_k = c["temp"] + 273.15
    timing = {}
    pool = spice.pool(WORKERS)

    # blocks: VCO bands, ILFD codes, filter, pump, detector, dividers
    t0 = time.time()
    fut_vco = {(b, v): pool.submit(job_vco, b, v, f"vco_b{b:02d}_v{int(round(v * 100)):03d}")
               for b in range(vco.BANDS) for v in WINDOW}
    fut_free = {k: pool.submit(job_ilfd_free, k) for k in range(8)}
    fut_lpf = pool.submit(job_lpf)
    fut_pump = pool.submit(job_pump_static)
    fut_pfd = pool.submit(job_pfd)
    fut_chain = pool.submit(job_chain)
    curves = [[fut_vco[(b, v)].result() for v in WINDOW] for b in range(vco.BANDS)]
    for b, fs in enumerate(curves):
        if not fs[0] < fs[1] < fs[2]:
            raise measure.MeasureError(f"band {b}: f does not rise with vctrl: {fs}")
    timing["vco_bands"] = time.time() - t0

    # Kvco at 4.40, 4.50, 4.60 GHz: two runs 50 mV either side of the point
    pts = {fx: band_for(curves, fx) for fx in F_POINTS}
    fut_kv = {fx: (pool.submit(job_vco, b, v - KVCO_STEP, f"kvco_{int(fx / 1e7)}_lo"),
                   pool.submit(job_vco, b, v + KVCO_STEP, f"kvco_{int(fx / 1e7)}_hi"))
              for fx, (b, v) in pts.items()}
    b45, v45 = pts[4.50e9]
    fut_isf = pool.submit(job_isf, b45, v45, 4.5e9)
    fut_vctrl = pool.submit(job_vctrl, b45, v45)

    free = {k: fu.result() for k, fu in fut_free.items()}
    code, counts, trim_fail = sequence.trim_ilfd(lambda k: free[k])
    if trim_fail or free.get(code) is None:
        raise measure.MeasureError(f"ILFD trim failed at this corner: counts {counts}")
    f_start = 4.5e9 if pool.submit(job_ilfd_start, code, 4.5e9).result() else 3 * free[code]
    if f_start != 4.5e9 and not pool.submit(job_ilfd_start, code, f_start).result():
        raise measure.MeasureError(f"ILFD code {code} locks neither at 4.5 GHz nor at 3 f_free")
    fut_lo = pool.submit(job_ilfd_edge, code, f_start, f_start * (1 - ILFD_SPAN), "low")
    fut_hi = pool.submit(job_ilfd_edge, code, f_start, f_start * (1 + ILFD_SPAN), "high")

    kvco = {}
    for fx, (a, b_) in fut_kv.items():
        kv = (b_.result() - a.result()) / (2 * KVCO_STEP)
        if not kv > 0:
            raise measure.MeasureError(f"Kvco at {fx / 1e9:.2f} GHz is {kv:g} Hz/V")
        kvco[fx] = kv

    phases, h, bias_pts, t_per = fut_isf.result()
    fut_vn = [pool.submit(job_vco_noise, b45, v45, vp, vn, j) for j, (vp, vn) in enumerate(bias_pts)]
    r, c1, c2_block = fut_lpf.result()
    c_node, fpn, pump_dens = fut_vctrl.result()
    up, dn = fut_pump.result()
    pulses = fut_pfd.result()
    chain = fut_chain.result()
    lock_lo = fut_lo.result()
    lock_hi = fut_hi.result()
    noise = [fu.result() for fu in fut_vn]
    pool.shutdown()
    timing["blocks"] = time.time() - t0

    # fitted parameters
    icp_up = float(np.interp(v45, WINDOW, up))
    icp_dn = float(np.interp(v45, WINDOW, dn))
    icp = (icp_up + icp_dn) / 2
    c2 = c2_block + c_node
    t_ref = 1 / FREF
    t_on = (pulses["up"][0] + pulses["dn"][0]) / 2
    delay = budget.loop_delay(t_ref, chain["delay_fb"])
    params = fitted_params(c, curves, kvco[4.5e9], (b45, v45), free, code, lock_lo, lock_hi,
                           icp_up, icp_dn, r, c1, c2, t_on, chain)
    params_path = os.path.join(base, "params.txt")
    fit.write_params(params_path, params, [
        f"loop model parameters fitted at corner {c['name']} ({c['vdd']} V, {c['temp']:g} C)",
        "by benches/model/model.py from the block benches on the schematic transistors; names that",
        "no bench measures keep their nominal value from model/params_default.txt",
        f"measured: {', '.join(MEASURED)}"])

    # budget: bandwidth and phase margin at 4.40, 4.50, 4.60 GHz
    bws, pms = [], []
    for fx in F_POINTS:
        tag = int(fx / 1e7)
        lp = dict(icp=icp, kvco=kvco[fx], r=r, c1=c1, c2=c2, n=N, delay=delay)
        bw = budget.bandwidth(**lp)
        pm = budget.phase_margin(**lp)
        figs[f"bw_mhz_{tag}"] = bw / 1e6
        figs[f"pm_deg_{tag}"] = pm
        figs[f"kvco_mhz_per_v_{tag}"] = kvco[fx] / 1e6
        bws.append(bw / 1e6)
        pms.append(pm)
    figs["icp_ua"] = icp * 1e6
    figs["r_kohm"] = r / 1e3
    figs["c1_pf"] = c1 * 1e12
    figs["c2_pf"] = c2 * 1e12
    figs["c_node_pf"] = c_node * 1e12
    figs["delay_ns"] = delay * 1e9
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
    p = dict(icp=icp, kvco=kvco[4.5e9], r=r, c1=c1, c2=c2, n=N, delay=delay, t_ref=t_ref,
             temp_k=temp_k, s_pump_on=s_pump_on, t_on=t_on, vco=s_vco,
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
    figs["vco_curv_mhz_per_v2"] = params["vco_curv_mhz_per_v2"]
    timing["budget"] = time.time() - t0

    # the SystemVerilog model around the real logic
    t1 = time.time()
    if not os.path.exists(os.path.join(ROOT, "model", "sim.py")):
        raise measure.MeasureError("model/sim.py is not there: no lock_us, no model cases")
    pu = run_sim(params_path, "power_up", out=os.path.join(base, "power_up"))
    figs["lock_us"] = pu["lock_us"]
    figs["model_locked"] = pu["locked"]
    figs["sim_us_per_cpu_s"] = pu["sim_us_per_cpu_s"]
    figs["trim_code_model"] = pu.get("code", -1)
    # the band that the logic's own search finds on the transistors' curves at the hold voltage
    want, _, _ = sequence.search_band(lambda b: float(np.interp(sequence.HOLD_V, WINDOW,
                                                                curves[b])))
    figs["band_expected"] = want
    # the band nearest N x fref in frequency at the hold voltage, which a count may miss by one
    f_hold = [float(np.interp(sequence.HOLD_V, WINDOW, cv)) for cv in curves]
    figs["band_nearest"] = min(range(len(curves)), key=lambda b: abs(f_hold[b] - N * FREF))
    figs["band_model"] = pu["band"]
    for fr, name in ((146.7, "ref_low"), (153.3, "ref_high")):
        r_ = run_sim(params_path, "power_up", [f"ref_mhz={fr}"], out=os.path.join(base, name))
        figs[f"lock_us_{name}"] = r_["lock_us"]
        figs[f"locked_{name}"] = r_["locked"]
    figs["band_ok"] = float(band_ok(pu["band"], curves))
    # the band search run after the vco stood on the band furthest from the answer, the ilfd code
    # following it: it must end on the nearest band all the same, and lock (its row holds at
    # ss_hot and ff_cold; the case runs at every corner)
    far = 0 if want >= 8 else 15
    r_ = run_sim(params_path, "power_up", [f"{P1_START}={far}"], out=os.path.join(base, "p1"))
    figs["p1_band_start"] = far
    figs["p1_band_model"] = r_["band"]
    figs["p1_band_ok"] = float(band_ok(r_["band"], curves))
    figs["p1_lock_us"] = r_["lock_us"]
    figs["p1_locked"] = r_["locked"]
    timing["sim"] = time.time() - t1
    for k, v in timing.items():
        figs[f"time_s_{k}"] = v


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
