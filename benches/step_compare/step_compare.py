import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
OUT = os.path.join(ROOT, "build", "step_compare")
sys.path[:0] = [os.path.join(ROOT, "benches", d)
                for d in ("lib", "cp", "ilfd", "loop", "lpf", "pfd", "pump", "vco")]
RUN = os.path.join(OUT, "tt")
CONFIG = "signoff/hagli.toml"
CORNER = "tt"
CYCLES = 150                 # reference cycles of each transistor run, about 1.0 us
START_ERR = 0.5e-9           # the phase step's size, bench loop's START_ERR_MIN
T_REF = 1 / 150e6
GRID_S = 0.1e-9              # the compared traces' step
MODEL_STEP_NS = 0.02         # the model's trace step: its pump pulses are 0.2 ns wide


def signoff_env():
    """The tt corner's header as signoff writes it (from the divide-by-4's bench, seconds long)
    and every loop cell in one netlist, in the variables that signoff sets for bench loop."""
    ref = os.path.join(OUT, "signoff")
    header = os.path.join(ref, "spec", "div4", CORNER, "header.spice")
    if not os.path.exists(header):
        r = subprocess.run(["signoff", "sim", CONFIG, "div4", "--corner", CORNER, "--out", ref],
                           cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            sys.exit(f"signoff sim div4 failed:\n{r.stdout}{r.stderr}")
    with open(os.path.join(ROOT, CONFIG), "rb") as f:
        cfg = tomllib.load(f)
    with open(os.path.join(ROOT, "signoff/hagli.limits.toml"), "rb") as f:
        c = {c["name"]: c for c in tomllib.load(f)["corner"]}[CORNER]
    cells = next(b for b in cfg["bench"] if b["name"] == "loop")["cell"]
    os.makedirs(RUN, exist_ok=True)
    netlist = os.path.join(RUN, "cells.spice")
    with open(netlist, "w") as f:
        f.write("* The cells of bench loop\n")
        for cell in cells:
            f.write(open(os.path.join(ROOT, "blocks", cell + ".spice")).read() + "\n")
    os.environ.update(
        TMPDIR="/tmp", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", PDK="sky130A",
        SPICE_USERINIT_DIR=os.path.join(ref, "spice"), SIGNOFF_CORNER=CORNER,
        SIGNOFF_PROCESS=c["process"], SIGNOFF_VDD=str(c["vdd"]), SIGNOFF_TEMP=str(float(c["temp"])),
        SIGNOFF_RES=c.get("res", "typ"), SIGNOFF_CAP=c.get("cap", "typ"), SIGNOFF_HBT="typ",
        SIGNOFF_SEED="", SIGNOFF_DIR=RUN, SIGNOFF_NETLIST=netlist, SIGNOFF_HEADER=header,
        **{f"SIGNOFF_{k.upper()}": str(v) for k, v in c.get("params", {}).items()})
    

def transistors():
    """Bench loop's trim, band search and start at tt, then the two steps on the whole
    transistor deck at once: the phase step from the VCO at 4.5 GHz, the frequency step from
    vctrl 50 mV above that with no phase error. Each writes its traces and its start."""
    signoff_env()
    import cp
    import ilfd
    import loop
    import lpf
    import measure
    import pfd
    import sequence
    from vco import vco_freq

    code, _, trim_fail = sequence.trim_ilfd(lambda k: ilfd.ilfd_free_freq(k, f"trim_code{k}"))
    f_free = ilfd.ilfd_free_freq(code, "trim_state")
    band, _, band_fail = sequence.search_band(lambda b: vco_freq(b, sequence.HOLD_V, f"band{b}_hold"))
    if trim_fail or band_fail:
        sys.exit(f"trim or band search failed (code {code}, band {band})")
    vctrl0, f0, k1, k2 = loop.tuning_fit(band)
    kvco = k1 + 2 * k2 * (vctrl0 - 0.85)
    # bench loop's sign: the step towards the ILFD's nearer edge
    start_err = (-1.0 if 3 * f_free > loop.N * loop.FREF else 1.0) * START_ERR
    start = loop.transistor_start("phase_step", band, code, vctrl0, kvco)
    info = dict(band=band, code=code, f_free_hz=f_free, curve_vctrl0_v=vctrl0, f0_hz=f0, k1=k1,
                k2=k2, kvco_hz_per_v=kvco, start_err_s=start_err)
    with open(os.path.join(RUN, "start.json"), "w") as f:
        json.dump(info, f, indent=1)

    def step(tag, st, err):
        t, ref, fb, vctrl, _, tref0, tstop, _ = loop.transistor_run(tag, band, code, st, err, CYCLES)
        vdd = loop.spice.corner()["vdd"]
        ref_up = measure.crossings(t, ref, vdd / 2)
        fb_up = measure.crossings(t, fb, vdd / 2)
        fb_in = fb_up[(fb_up > tref0 - loop.T_REF / 2) & (fb_up <= tstop)]
        measure.write_traces(os.path.join(RUN, f"{tag}_traces.txt"), t - tref0 - loop.REF_HALF_EDGE,
                          vctrl, ref_up - tref0 - loop.REF_HALF_EDGE,
                          fb_in - tref0 - loop.REF_HALF_EDGE)
        out = dict(vctrl0_v=st[0], f_vco_hz=st[1], tref0_s=tref0, err_s=err)
        with open(os.path.join(RUN, f"{tag}.json"), "w") as f:
            json.dump(out, f, indent=1)
        return out

    def phase():
        return step("phase_step", start, start_err)

    def freq():
        # the model's fit from the blocks' benches at tt, then the step
        vs, i_up, _, _, _, _ = cp.sweep("fit_cp_up", vup=1)
        _, i_dn, _, _, _, _ = cp.sweep("fit_cp_dn", vdn=1)
        up, dn = cp.at(start[0], vs, i_up), -cp.at(start[0], vs, i_dn)
        r, c1, c2 = lpf.lpf_values("fit_lpf_ac")
        c_node = lpf.node_capacitance(band, start[0], "fit_lpf_node")
        p0 = pfd.pulses("fit_pfd_0", 0.0)
        fit = dict(icp_up_a=up, icp_dn_a=dn, r_ohm=r, c1_f=c1, c2_f=c2, c_node_f=c_node,
                   pfd_reset_s=(p0["up"][0] + p0["dn"][0]) / 2)
        with open(os.path.join(RUN, "fit.json"), "w") as f:
            json.dump(fit, f, indent=1)
        st = loop.transistor_start("freq_step", band, code, start[0] + loop.FREQ_STEP_V, None)
        return step("freq_step", st, 0.0)

    with ThreadPoolExecutor(max_workers=2) as pool:
        fp, ff = pool.submit(phase), pool.submit(freq)
        fp.result(), ff.result()


def pump_gain():
    """The detector and pump's charge a period per second of phase error at the start's vctrl,
    as an equivalent current: bench pump's deck (ideal clocks, vctrl held) at +-0.1 and
    +-0.5 ns."""
    signoff_env()
    import pump
    st = json.load(open(os.path.join(RUN, "phase_step.json")))
    vc = round(st["vctrl0_v"], 3)
    out = {"vctrl_v": vc}
    for dt in (0.1e-9, 0.5e-9):
        i_p = pump.pump_current(f"gain_p{dt * 1e12:.0f}", vc, dt)[2]
        i_m = pump.pump_current(f"gain_m{dt * 1e12:.0f}", vc, -dt)[2]
        out[f"icp_eff_{dt * 1e12:.0f}ps_ua"] = (i_p - i_m) / (2 * dt) * T_REF * 1e6
        out[f"offset_{dt * 1e12:.0f}ps_ua"] = (i_p + i_m) / 2 * 1e6
    with open(os.path.join(RUN, "pump_gain.json"), "w") as f:
        json.dump(out, f, indent=1)
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


def fitted_params(path, info, fit, extra=None):
    """model/params_default.txt with the loop's parameters fitted at tt: the band's tuning curve
    from bench loop's fit, the ILFD's trim-state frequency at its code, the pump, the filter with
    the vctrl node's own capacitance and the detector's reset pulse."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import fit as model_fit
    p = model_fit.read_params(os.path.join(ROOT, "model", "params_default.txt"))
    band, code = info["band"], info["code"]
    g = (info["f0_hz"] / 4.5e9) ** 3
    pull = p[f"ilfd_ffree_c{code}_mhz"] / p[f"ilfd_ftrim_c{code}_mhz"]
    p.update({f"vco_f_b{band}_mhz": info["f0_hz"] / 1e6,
              "vco_kvco_mhz_per_v": info["k1"] / g / 1e6, "vco_curv_mhz_per_v2": info["k2"] / 1e6,
              f"ilfd_ftrim_c{code}_mhz": info["f_free_hz"] / 1e6,
              f"ilfd_ffree_c{code}_mhz": info["f_free_hz"] * pull / 1e6,
              "cp_icp_ua": (fit["icp_up_a"] + fit["icp_dn_a"]) / 2 * 1e6,
              "cp_mismatch_pct": 200 * (fit["icp_up_a"] - fit["icp_dn_a"])
              / (fit["icp_up_a"] + fit["icp_dn_a"]),
              "lpf_r_kohm": fit["r_ohm"] / 1e3, "lpf_c1_pf": fit["c1_f"] * 1e12,
              "lpf_c2_pf": (fit["c2_f"] + fit["c_node_f"]) * 1e12,
              "pfd_reset_ps": fit["pfd_reset_s"] * 1e12})
    p.update(extra or {})
    model_fit.write_params(path, p, ["loop model parameters at tt for the step comparison: "
                                     "model/params_default.txt with the loop's own fits "
                                     "(benches/step_compare/step_compare.py)"])
    return p


def model_vctrl(p, band, f):
    """The vctrl at which the model's VCO (model/vco.sv) runs f in the band."""
    fb = p[f"vco_f_b{band}_mhz"] * 1e6
    k1 = p["vco_kvco_mhz_per_v"] * 1e6 * (fb / 4.5e9) ** 3
    k2 = p["vco_curv_mhz_per_v2"] * 1e6
    c = fb - f
    dv = -c / k1 if abs(k2) < 1e-3 else (-k1 + math.sqrt(k1 * k1 - 4 * k2 * c)) / (2 * k2)
    return p["cp_hold_v"] + dv


def deck_curve():
    """The VCO's frequency against vctrl in the whole transistor deck, from the start runs (the
    36 cycles before the release, vctrl's mean over them): the model's VCO names that give it,
    a quadratic about the hold voltage through every point."""
    import measure
    pts = []
    for name in sorted(n[:-4] for n in os.listdir(RUN) if "_first" in n and n.endswith(".log")):
        v = measure.read_values(os.path.join(RUN, f"{name}.log"), ["t_vco_a", "t_vco_b"])
        t, (_, _, vctrl, _) = measure.read_wrdata(os.path.join(RUN, f"{name}.txt"), 4)
        w = (t >= v["t_vco_a"]) & (t <= v["t_vco_b"])
        pts.append((float(np.trapezoid(vctrl[w], t[w]) / (t[w][-1] - t[w][0])),
                    36 / (v["t_vco_b"] - v["t_vco_a"])))
    if len(pts) < 3:
        raise SystemExit(f"{len(pts)} start runs: too few for the deck's curve")
    v, f = np.array(pts).T
    k2, k1, f0 = np.polyfit(v - 0.85, f, 2)
    g = (f0 / 4.5e9) ** 3
    print("deck's VCO: " + ", ".join(f"{a:.4f} V {b / 1e9:.5f} GHz" for a, b in pts), file=sys.stderr)
    return {"vco_kvco_mhz_per_v": k1 / g / 1e6, "vco_curv_mhz_per_v2": k2 / 1e6}, f0 / 1e6


def period_mean(t, x, grid):
    """x's exact mean over the reference period centred on each grid time (the window clipped
    at the first reference edge, t = 0). vctrl carries the tank's ripple at twice the VCO
    frequency, 80 mV peak to peak at tt, which a sampled trace would alias."""
    t_ref = 1 / 150e6
    q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)])
    lo = np.maximum(grid - t_ref / 2, 0.0)
    hi = grid + t_ref / 2
    return (np.interp(hi, t, q) - np.interp(lo, t, q)) / (hi - lo)


def transistor_trace(tag, st):
    """The transistor run from its first reference edge: t, vctrl and the phase error at the
    detector (held from one feedback edge to the next, the start's error before the first), as
    the model's closed case writes its own."""
    import loop
    import measure
    vdd = loop.spice.corner()["vdd"]
    t, (ref, fb, vctrl, _) = measure.read_wrdata(os.path.join(RUN, f"{tag}.txt"), 4)
    t = t - st["tref0_s"] - loop.REF_HALF_EDGE
    ref_up = measure.crossings(t, ref, vdd / 2)
    fb_up = measure.crossings(t, fb, vdd / 2)
    tf, err = measure.phase_errors(ref_up, fb_up[fb_up > -loop.T_REF / 2], loop.T_REF)
    w = t >= 0
    k = np.searchsorted(tf, t[w], side="right")
    pe = np.where(k > 0, err[np.maximum(k - 1, 0)], st["err_s"])
    return t[w], vctrl[w], pe


def model(attempt="1", *sets):
    """The model's closed case from each transistor step's start, its figures against the
    transistors' (model/compare.py), for vctrl and for the phase error."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import compare
    signoff_env()
    info = json.load(open(os.path.join(RUN, "start.json")))
    fit = json.load(open(os.path.join(RUN, "fit.json")))
    extra = {"closed_step_ns": MODEL_STEP_NS}
    base = None
    for a in sets:
        if a.startswith("base="):
            base = a[5:]
        elif a.startswith("pump_gain="):
            # the pump's charge gain at +-dt ps from bench pump's deck (step_compare.py pump_gain)
            g = json.load(open(os.path.join(RUN, "pump_gain.json")))
            extra["cp_icp_ua"] = g[f"icp_eff_{a[10:]}ps_ua"]
        elif a == "deck_vco":
            names, f0 = deck_curve()
            extra.update(names, **{f"vco_f_b{info['band']}_mhz": f0})
        else:
            k, v = a.split("=")
            extra[k] = float(v)
    d = os.path.join(OUT, f"model_{attempt}")
    os.makedirs(d, exist_ok=True)
    params = os.path.join(d, "params.txt")
    if base:
        # a whole parameter file (bench model's fit at tt) in place of the loop's own fits
        sys.path.insert(0, os.path.join(ROOT, "model"))
        import fit as model_fit
        p = dict(model_fit.read_params(base), **extra)
        model_fit.write_params(params, p, [f"{base} with {extra}"])
    else:
        p = fitted_params(params, info, fit, extra)
    figs = {}
    for tag in ("phase_step", "freq_step"):
        st = json.load(open(os.path.join(RUN, f"{tag}.json")))
        tt, vt, et = transistor_trace(tag, st)
        grid = np.arange(0.0, tt[-1] - T_REF / 2, GRID_S)
        tr = np.column_stack([grid, period_mean(tt, vt, grid), period_mean(tt, et, grid)])
        v0 = model_vctrl(p, info["band"], st["f_vco_hz"])
        tm, vm, em = compare.closed_traces(params, info["band"], info["code"], v0, st["err_s"],
                                           os.path.join(d, tag), tstop=tt[-1])
        md = np.column_stack([grid, period_mean(tm, vm, grid), period_mean(tm, em, grid)])
        head = "t_s vctrl_v phase_err_s, means over the reference period centred on t"
        np.savetxt(os.path.join(RUN, f"{tag}_mean.txt"), tr, header=head)
        np.savetxt(os.path.join(d, f"{tag}_mean.txt"), md, header=head)
        tm, vm, em = md.T
        figs[f"{tag}_model_vctrl0_v"] = v0
        errs = []
        for name, col, unit, scale in (("vctrl", 1, "mv", 1e3), ("err", 2, "ps", 1e12)):
            e, a, b = compare.response_error_pct((tm, [vm, em][col - 1]), (tr[:, 0], tr[:, col]))
            errs.append(e)
            for src, x in (("model", a), ("tr", b)):
                figs[f"{tag}_{name}_{src}_peak_{unit}"] = x["peak"] * scale
                figs[f"{tag}_{name}_{src}_peak_time_ns"] = x["peak_time"] * 1e9
                figs[f"{tag}_{name}_{src}_settle_ns"] = x["settle_time"] * 1e9
            figs[f"{tag}_{name}_err_pct"] = e
        figs[f"{tag}_err_pct"] = max(errs)
    with open(os.path.join(d, "figures.txt"), "w") as f:
        for k, v in figs.items():
            f.write(f"{k} = {v:.6g}\n")
            print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    {"transistors": transistors, "pump_gain": pump_gain, "model": model}[sys.argv[1]](*sys.argv[2:])
