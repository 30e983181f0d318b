import concurrent.futures as cf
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
import vco  # noqa: E402
from vco import vco_freq  # noqa: E402

sys.path.insert(0, os.path.join(spice.ROOT, "model"))
import compare  # noqa: E402

FREF = sequence.FREF
N = sequence.N
T_REF = 1 / FREF
WINDOW = (0.35, 0.85, 1.35)
TMAX = "4.4p"                # 50 steps a cycle at 4.5 GHz, in every loop run and its prediction
START_ERR_MIN = 0.5e-9
SETTLE_S = 2.05e-6           # settling run: lock_settled's 1.0 to 2.0 us after the release, and
                             # lock_ppm's last 1 us
LOCK_WINDOW_S = 1e-6
REF_HALF_EDGE = 25e-12       # the behavioural reference crosses vdd/2 half its 50 ps edge late
TREF0 = 1e-9                 # the transistor deck's first reference edge
NBEFORE = 7                  # reference edges up to the one that arms align
FIRST_RUN_S = TREF0 + (NBEFORE + 0.275) * T_REF   # past the feedback's first edge, which
                                                  # comes near the 8th reference edge
MEAS_S = 28e-9               # the deck's VCO and ILFD clock measures, before the request
CYCLES = 10                  # reference cycles that show the count and the correction
# each step from its first reference edge: the phase step's comparison at tt gave 16.27, 16.21
# and 15.86% on the record of the CI run on 97d7c99 cut to 0.8, 0.7 and 0.6 us, and no figure at
# 0.5 us, its tail not yet decaying (docs/attempts/ci_time.md)
STEP_S = 0.6e-6
# the corners whose phase step runs its 0.6 us for model_phase_step and the power row, and those
# whose frequency step runs beside it for model_freq_step; elsewhere the phase step's deck runs
# the specification's ten reference cycles alone (CI time, docs/attempts/ci_time.md); make steps
# sets both to another corner
STEP_CORNERS = os.environ.get("HAGLI_STEP_CORNERS", "tt").split(",")
FREQ_STEP_CORNERS = os.environ.get("HAGLI_FREQ_STEP_CORNERS", "").split(",")
TEN_S = (CYCLES + 2) * T_REF   # the ten cycles, the first's pump pulse and one more edge
TARM_S = 5e-9                # settling run: the reference's edge that arms align
FREE_FROM_S = 10e-9          # the free-running oscillator's frequency, after its release
VCO_FIT_PCT = 0.02           # the behavioural oscillator against the curve it was given
PP_WINDOW_S = (1.0e-6, 2.0e-6)  # lock_settled: after the release in the settling run
FREQ_STEP_V = 0.05
# the release run's largest step, twice the settling run's: at tt its margin moved 0.6 mV (0.1691
# V at 10 ps, 0.1697 V at 20 ps) for a third less CPU time (docs/attempts/ci_time.md)
RELEASE_TMAX = "20p"
POWER_CYCLES = 40            # the power row's reference periods, at the phase step's end
KLU = ".option method=trap klu"


def timed(fig, key, fn, *args):
    """Run fn, whose result holds the simulated time of its ngspice runs (a dict's sim_s or a
    tuple's last item); record their wall time and simulated microseconds per CPU second."""
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    out = fn(*args)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    fig[f"{key}_wall_s"] = time.time() - t0
    if not cpu > 0:
        raise measure.MeasureError(f"{key}: no CPU time recorded for its ngspice runs")
    sim_s = out["sim_s"] if isinstance(out, dict) else out[-1]
    fig[f"{key}_us_per_cpu_s"] = sim_s * 1e6 / cpu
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
    """The pump's mean current at vctrl, its window comparators' trips and its hold voltage."""
    vdd = spice.corner()["vdd"]
    vs, i_up, _, vlo, vhi, _ = cp.sweep("loop_cp_up", vup=1)
    _, i_dn, _, _, _, _ = cp.sweep("loop_cp_dn", vdn=1)
    # hold: vctrl fed through 10 Mohm, as bench cp does
    _, _, v_hold, _, _, _ = cp.sweep("loop_cp_hold", vhold=1, rsrc="1e7")
    up, dn = cp.at(vctrl, vs, i_up), -cp.at(vctrl, vs, i_dn)
    if up <= 0 or dn <= 0:
        raise measure.MeasureError(f"no pump current at {vctrl:.3f} V")
    trips = (cp.trip(vs, vlo, vdd / 2, rising=False), cp.trip(vs, vhi, vdd / 2, rising=True))
    return (up + dn) / 2, trips, float(np.mean(v_hold))


def hagli_deck(tag, **params):
    """Bench deck loop.sp on the corner's cells, blocks/hagli.spice after them, its files named
    after tag."""
    netlist = f".include {spice.env('SIGNOFF_NETLIST')}"
    text = spice.deck("loop", fref=f"{FREF:.9g}", tmax=TMAX, tref0=TREF0, nbefore=NBEFORE,
                      **params)
    if netlist not in text:
        raise measure.MeasureError("the loop deck does not include the corner's netlist")
    text = text.replace(netlist, f"{netlist}\n.include {spice.ROOT}/blocks/hagli.spice", 1)
    for f in ("loop.txt", "loop_osc.txt", "loop_pump.txt"):
        text = text.replace(f, f.replace("loop", tag))
    return text


def operating_point(tag, text, folder):
    """The .nodeset lines that start the deck's klu run at its transient operating point, found
    by the same deck on sparse up to its first time point, since klu's own operating point fails
    at ff_cold. Nodes that a top-level source fixes stay out (a nodeset on them stops klu, 'out of
    memory'), as do the devices' internal nodes."""
    if text.count(KLU) != 1 or text.count(".control") != 1:
        raise measure.MeasureError(f"{tag}: the deck has no single '{KLU}' and .control block")
    head, _, rest = text.partition(".control")
    _, _, tail = rest.partition(".endc")
    op = head.replace(KLU, ".option method=trap") + (
        f".control\nset num_threads=1\nset filetype=ascii\ntran 1p 1p\n"
        f"write {tag}_op.raw all\n.endc") + tail
    op = "\n".join(ln for ln in op.split("\n") if not ln.lower().startswith(".meas"))
    spice.run(f"{tag}_op", op, folder)
    point = spice.read_point(os.path.join(folder, f"{tag}_op.raw"))
    if point.get("time") != 0.0:
        raise measure.MeasureError(f"{tag}_op: its first point is not at time 0")
    fixed = spice.source_nodes(text) | {"0"}
    lines = [f"+ {k}={v:.9g}" for k, v in point.items()
             if k.startswith("v(") and "#" not in k and k[2:-1] not in fixed]
    if not any(k == "v(xhagli.vctrl)" for k, _ in (ln[2:].split("=") for ln in lines)):
        raise measure.MeasureError(f"{tag}_op: no vctrl in the operating point")
    return ".nodeset\n" + "\n".join(lines)


def first_run(name, band, code, vctrl0, folder=None):
    """One run of the whole deck up to the feedback's first edge: the VCO's own frequency over
    36 cycles before the request, the mean vctrl over them, the ILFD's clock (a third of it once
    locked), and the closure as align makes it, the first feedback edge against the reference
    edge it meets; with the run's operating point as a nodeset, for the steps from it."""
    d = folder or spice.workdir()
    vdd = spice.corner()["vdd"]
    trq = TREF0 + (NBEFORE - 1.5) * T_REF + 0.5e-9
    text = hagli_deck(name, tstop=FIRST_RUN_S, band=band, code=code, vctrl0=f"{vctrl0:.4f}")
    nodeset = operating_point(name, text, d)
    spice.run(name, spice.before_end(text, nodeset), d)
    v = measure.read_values(os.path.join(d, f"{name}.log"),
                            ["t_vco_a", "t_vco_b", "t_clk_a", "t_clk_b"])
    if not MEAS_S < v["t_vco_a"] < v["t_vco_b"] < trq:
        raise measure.MeasureError(f"{name}: the VCO's 36 cycles do not fall before the "
                                   f"request ({v['t_vco_a']:.3e}-{v['t_vco_b']:.3e} s)")
    f_vco = 36 / (v["t_vco_b"] - v["t_vco_a"])
    f_clk3 = 36 / (v["t_clk_b"] - v["t_clk_a"])
    if abs(f_clk3 / f_vco - 1) > 1e-4:
        raise measure.MeasureError(f"{name}: the ILFD is not locked before the request "
                                   f"(3 x its clock {f_clk3 / 1e9:.4f} GHz, the VCO "
                                   f"{f_vco / 1e9:.4f} GHz)")
    t, (ref, fb, vctrl, _) = measure.read_wrdata(os.path.join(d, f"{name}.txt"), 4)
    w = (t >= v["t_vco_a"]) & (t <= v["t_vco_b"])
    v_mean = float(np.trapezoid(vctrl[w], t[w]) / (t[w][-1] - t[w][0]))
    print(f"{name}: vctrl0 {vctrl0:.4f} V, mean {v_mean:.4f} V: the VCO {f_vco / 1e9:.5f} "
          f"GHz, 3 x the ILFD clock {f_clk3 / 1e9:.5f} GHz", file=sys.stderr)

    # the closure: one release after the request, one feedback edge, at the reference edge
    # after the one that armed align
    tp, (_, _, rst_n) = measure.read_wrdata(os.path.join(d, f"{name}_pump.txt"), 3)
    rel = measure.crossings(tp, rst_n, vdd / 2)
    ref_up = measure.crossings(t, ref, vdd / 2)
    fb_up = measure.crossings(t, fb, vdd / 2)
    if len(rel) != 1 or not trq < rel[0] < FIRST_RUN_S or len(fb_up) != 1:
        raise measure.MeasureError(f"{name}: {len(rel)} releases and {len(fb_up)} feedback "
                                   f"edges after the request at {trq * 1e9:.2f} ns")
    _, err = measure.phase_errors(ref_up, fb_up, T_REF)
    t_ref = fb_up[0] - err[0]
    if abs(t_ref - (TREF0 + NBEFORE * T_REF)) > 0.3e-9:
        raise measure.MeasureError(f"{name}: the first feedback edge meets the reference edge at "
                                   f"{t_ref * 1e9:.3f} ns, not the one after align's arming")
    print(f"{name}: released at {rel[0] * 1e9:.3f} ns, the first feedback edge "
          f"{err[0] * 1e12:+.1f} ps from the reference", file=sys.stderr)
    return {"vctrl0": vctrl0, "v_mean": v_mean, "f_vco": f_vco, "closure_err": float(err[0]),
            "t_release": float(rel[0]), "t_ref": float(t_ref), "nodeset": nodeset,
            "sim_s": FIRST_RUN_S}


def transistor_starts(tag, band, code, vctrl0, kvco, other=None, offset=0.0):
    """The whole deck's start for tag: vctrl0 corrected by Kvco until the VCO runs within 0.05%
    of N x FREF, in two more runs at most (the deck's VCO runs off the vco bench's curve by a few
    tenths of a percent), and the start of the second step, other, offset volts above it, each
    of its runs beside the first's (none without other). Returns the two starts and the time
    simulated."""
    tried, sim_s = [], 0.0
    with spice.pool(1) as pool:
        for k in range(3):
            if k:
                # the deck's own slope once two runs give it (a secant), the bench's before
                if len(tried) > 1 and abs(tried[-1]["v_mean"] - tried[-2]["v_mean"]) > 2e-3:
                    kvco = ((tried[-1]["f_vco"] - tried[-2]["f_vco"])
                            / (tried[-1]["v_mean"] - tried[-2]["v_mean"]))
                vctrl0 += (N * FREF - tried[-1]["f_vco"]) / kvco
                if not WINDOW[0] <= vctrl0 <= WINDOW[2]:
                    raise measure.MeasureError(
                        f"{tag}: the VCO runs {tried[-1]['f_vco'] / 1e9:.4f} GHz; {N} x fref "
                        f"would need vctrl {vctrl0:.3f} V, outside the window")
            beside = (pool.submit(first_run, f"{other}_first{k}", band, code, vctrl0 + offset)
                      if other else None)
            tried.append(first_run(f"{tag}_first{k}", band, code, vctrl0))
            second = beside.result() if beside else None
            sim_s += (2 if other else 1) * FIRST_RUN_S
            if abs(tried[-1]["f_vco"] / (N * FREF) - 1) < 5e-4:
                break
    return tried[-1], second, sim_s


def step_deck(tag, band, code, start, start_err, span_s):
    """The whole deck from a start, at the start's operating point: the reference's edges from
    the closure's on come late by what turns the closure's own error into start_err (positive:
    feedback late). Returns the deck and the time of that reference edge."""
    tjump = start["closure_err"] - start_err
    t_ref = start["t_ref"] + tjump
    text = hagli_deck(tag, tstop=f"{t_ref + span_s + 1e-9:.6e}", tjump=f"{tjump:.6e}", band=band,
                      code=code, vctrl0=f"{start['vctrl0']:.4f}")
    return spice.before_end(text, start["nodeset"]), t_ref


def simulate(tag, text):
    """One ngspice run in this worker's folder: the folder, its wall and CPU seconds."""
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    d = spice.run(tag, text)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return d, time.time() - t0, (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)


def step_run(d, tag, t_ref, span_s):
    """A step's waveforms from its first reference edge: t, vctrl and supply current, the
    reference's and the feedback's edges, the VCO's edges and the ILFD clock's."""
    vdd = spice.corner()["vdd"]
    t, (ref, fb, vctrl, idd) = measure.read_wrdata(os.path.join(d, f"{tag}.txt"), 4)
    ref_up = measure.crossings(t, ref, vdd / 2)
    fb_up = measure.crossings(t, fb, vdd / 2)
    fb_up = fb_up[fb_up > t_ref - T_REF / 2]
    if len(fb_up) < math.floor(span_s * FREF):
        raise measure.MeasureError(f"{tag}: {len(fb_up)} feedback edges in "
                                   f"{span_s * 1e9:.0f} ns")
    to, (tp, tn, clk) = measure.read_wrdata(os.path.join(d, f"{tag}_osc.txt"), 3)
    tp_, (_, _, rst_n) = measure.read_wrdata(os.path.join(d, f"{tag}_pump.txt"), 3)
    rel = measure.crossings(tp_, rst_n, vdd / 2)
    if len(rel) != 1 or not t_ref - T_REF < rel[0] < t_ref:
        raise measure.MeasureError(f"{tag}: {len(rel)} releases, not one in the reference period "
                                   "before the first compared edge")
    return {"t": t, "vctrl": vctrl, "idd": -idd, "ref_up": ref_up, "fb_up": fb_up,
            "t_rel": float(rel[0]),
            "vco_up": measure.crossings(to, tp - tn, 0.0),
            "clk_up": measure.crossings(to, clk, vdd / 2)}


def ilfd_divides(r):
    """Whether every period of the ILFD's clock between the first and the last feedback edge
    holds three VCO periods (a slip of the ILFD gives two or four)."""
    clk = r["clk_up"][(r["clk_up"] >= r["fb_up"][0]) & (r["clk_up"] <= r["fb_up"][-1])]
    if len(clk) < 10 * (len(r["fb_up"]) - 1) - 2:
        raise measure.MeasureError(f"{len(clk)} ILFD clock edges in {len(r['fb_up']) - 1} "
                                   "feedback periods")
    return measure.count_error(clk, r["vco_up"], 3) == 0


def cycle_means(t, x, t0, n):
    """The mean of x over each of n reference periods from t0."""
    return np.array([np.mean(x[(t >= t0 + k * T_REF) & (t < t0 + (k + 1) * T_REF)])
                     for k in range(n)])


def power_mw(t, idd, t_from, t_to, vdd):
    n = math.floor((t_to - t_from) / T_REF + 1e-9)
    w = (t >= t_to - n * T_REF) & (t <= t_to)
    return float(np.trapezoid(idd[w], t[w]) / (t[w][-1] - t[w][0])) * vdd * 1e3


def write_start(path, start, start_err, band, code, t_ref):
    with open(path, "w") as f:
        for k, v in (("vctrl0_v", start["vctrl0"]), ("start_err_s", start_err),
                     ("band", band), ("code", code), ("f_vco_hz", start["f_vco"]),
                     ("t_ref_s", t_ref)):
            f.write(f"{k} = {v:.9g}\n")


def clock_to_q(t, clk, q, vdd):
    """The mean time from a rising crossing of clk to the next rising crossing of q."""
    c = measure.crossings(t, clk, vdd / 2)
    e = measure.crossings(t, q, vdd / 2)
    e = e[e > c[0]] if len(c) else e
    if len(e) < 1:
        raise measure.MeasureError("no output edge after a clock edge: no clock-to-q delay")
    return float(np.mean(e - c[np.searchsorted(c, e) - 1]))


def divider_delays(folder):
    """The dividers' clock to q on transistors, from one closure of bench align's deck: div2's and
    div5's (s), and the time simulated."""
    vdd = spice.corner()["vdd"]
    text = spice.deck("align", phi="0").replace("align_wave.txt", "dividers.txt")
    spice.run("dividers", text, folder)
    t, (_, clk, _, clk750, fb, _) = measure.read_wrdata(os.path.join(folder, "dividers.txt"), 6)
    return clock_to_q(t, clk, clk750, vdd), clock_to_q(t, clk750, fb, vdd), t[-1]


def behavioural_run(tag, band, code, vctrl0, start_err, fit, delays, held=False, span=SETTLE_S,
                    tmax=None):
    """A run on hagli with the oscillator and the dividers behavioural (benches/loop/behav.spice)
    and bias, pfd, cp, lpf and align in transistors, the oscillator's curve, capacitance and lag
    from fit, the dividers' delays as given: the settling run from vctrl0, or with held the
    release run, started in hold with vctrl0 the hold voltage; tmax, the largest time step, where
    it is not the deck's. Its figures are printed under tag.
    Returns t, fb, ref, vctrl, supply current, vlo, vhi, the reference's first edge after arming,
    the end, the release, hold's fall (None without held) and the time simulated."""
    vdd = spice.corner()["vdd"]
    d = os.path.join(spice.workdir(), tag)
    os.makedirs(d, exist_ok=True)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    div2_s, div5_s, sim_s = delays
    model = dict(fref=f"{FREF:.9g}", vco_f0=fit["vco_f0"], vco_k1=fit["vco_k1"],
                 vco_k2=fit["vco_k2"], vco_cvar=fit["vco_cvar"], ilfd_lag=fit["ilfd_lag"],
                 div2_delay=f"{div2_s:.5e}", div5_delay=f"{div5_s:.5e}")

    # the behavioural oscillator free-running at vctrl0 against the curve it was given: a check
    # of its code and its lag's start, not of the curve, and the delays as set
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
    print(f"{tag}_osc_vs_curve_pct = {vco_err_pct:.6g}")
    print(f"{tag}_div2_ps = {div2_s * 1e12:.6g}")
    print(f"{tag}_div5_ps = {div5_s * 1e12:.6g}")
    if vco_err_pct > VCO_FIT_PCT:
        raise measure.MeasureError(f"{tag}: the behavioural oscillator runs {vco_err_pct:.4f}% "
                                   f"off the curve it was given at {vctrl0:.4f} V")
    if delay_err > 1e-12:
        raise measure.MeasureError(f"{tag}: the behavioural dividers' delays are "
                                   f"{delay_err * 1e12:.2f} ps off those measured")

    # a first run to the feedback's first edge after the release
    params = dict(model, band=band, code=code, vctrl0=f"{vctrl0:.4f}", tarm=f"{TARM_S:.6e}",
                  held=int(held), **({"tmax": tmax} if tmax else {}))
    t_first = TARM_S + 1.5 * T_REF
    spice.run("first", loop_swap.deck("loop_behav", d, dict(params, tstop=f"{t_first:.6e}")), d)
    t, (fb, ref, _, _, _, _, rst_n, _, _, _) = measure.read_wrdata(os.path.join(d, "loop.txt"),
                                                                   10)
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
    tend = tref0 + span
    spice.run(tag, loop_swap.deck("loop_behav", d, dict(
        params, tref0=f"{tref0:.6e}", tstop=f"{tend:.6e}")), d)
    t, (fb, ref, vctrl, isup, _, _, rst_n, hold, vlo, vhi) = measure.read_wrdata(
        os.path.join(d, "loop.txt"), 10)
    sim_s += tend
    rel = measure.crossings(t, rst_n, vdd / 2)
    if len(rel) != 1 or not TARM_S < rel[0] < tref0:
        raise measure.MeasureError(f"{tag}: {len(rel)} releases before the first compared "
                                   "reference edge")
    falls = measure.crossings(t, hold, vdd / 2, rising=False)
    if held and (len(falls) != 1 or not rel[0] < falls[0] < rel[0] + 5 * T_REF):
        raise measure.MeasureError(f"{tag}: hold falls {len(falls)} times, not once within "
                                   "a clk_logic period of the release")
    if not held and np.any(hold > vdd / 2):
        raise measure.MeasureError(f"{tag}: hold rises in a run closed from time zero")
    fb_up = measure.crossings(t, fb, vdd / 2)
    ref_up = measure.crossings(t, ref, vdd / 2)
    err0 = fb_up[0] - ref_up[ref_up > tref0][0]
    if abs(err0 - start_err) > 5e-12:
        raise measure.MeasureError(f"{tag}: the first phase error is {err0 * 1e9:+.4f} ns, not "
                                   f"{start_err * 1e9:+.4f} ns")
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{tag}_cpu_s = {(cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime):.6g}")
    return (t, fb, ref, vctrl, -isup, vlo, vhi, tref0, tend, float(rel[0]),
            float(falls[0]) if held else None, sim_s)


def release_run(band, code, v_hold, start_err, fit, delays, trips):
    """The release run, started in hold and released as the sequencer releases it: vctrl's margin
    inside the window comparators' trips from hold's fall to the first lock window's end, its
    lowest and highest there, whether vlo or vhi rose, and hold's fall after align's release."""
    vdd = spice.corner()["vdd"]
    span = (3 + sequence.FIRST_LOCK_WINDOW) * T_REF
    t, _, _, vctrl, _, vlo, vhi, _, _, t_rel, t_hold, _ = behavioural_run(
        "release", band, code, v_hold, start_err, fit, delays, held=True, span=span,
        tmax=RELEASE_TMAX)
    t_end = t_hold + sequence.FIRST_LOCK_WINDOW * T_REF
    margin, v_min, v_max = measure.window_margin(t, vctrl, t_hold, t_end, *trips)
    w = (t >= t_hold) & (t <= t_end)
    f0, k1, k2 = (float(fit[k]) for k in ("vco_f0", "vco_k1", "vco_k2"))
    v_cyc = cycle_means(t, vctrl, t_hold, sequence.FIRST_LOCK_WINDOW)
    f_vco = f0 + k1 * (v_cyc - 0.85) + k2 * (v_cyc - 0.85) ** 2
    print(f"release: hold falls {(t_hold - t_rel) * 1e9:.1f} ns after align's release; vctrl "
          f"{v_min:.3f} to {v_max:.3f} V until the first lock window's end", file=sys.stderr)
    return dict(release_margin_v=margin, release_vctrl_min_v=v_min, release_vctrl_max_v=v_max,
                release_vlo_trip_v=trips[0], release_vhi_trip_v=trips[1], release_hold_v=v_hold,
                release_hold_after_ns=(t_hold - t_rel) * 1e9,
                release_f_vco_min_ghz=float(np.min(f_vco)) / 1e9,
                release_f_vco_max_ghz=float(np.max(f_vco)) / 1e9,
                release_flagged=float(np.any(vlo[w] > vdd / 2) or np.any(vhi[w] > vdd / 2)))


def trim_step():
    """The ILFD trim as the sequencer makes it: the code, its counts and its trim-state
    frequency."""
    f_trim = {}

    def free_freq(k):
        f_trim[k] = ilfd.ilfd_free_freq(k, f"trim_code{k}")
        return f_trim[k]

    code, counts, fail = sequence.trim_ilfd(free_freq)
    if fail:
        raise measure.MeasureError(f"ILFD trim failed: counts {counts}")
    return code, counts, f_trim[code]


def band_step():
    """The band search as the sequencer makes it, then the band's tuning fit."""
    band, counts, fail = sequence.search_band(
        lambda b: vco_freq(b, sequence.HOLD_V, f"band{b}_hold"))
    if fail:
        raise measure.MeasureError(f"band search failed: counts {counts}")
    return band, counts, tuning_fit(band)


def phase_pp(tf, err, t_from, t_to):
    """Peak-to-peak phase error over the feedback edges from t_from to t_to, one a reference
    cycle; the window must lie in the record and hold every cycle."""
    tf = np.asarray(tf, float)
    w = (tf >= t_from) & (tf <= t_to)
    need = math.floor((t_to - t_from) * FREF) - 1
    if tf[-1] < t_to or np.count_nonzero(w) < need or np.any(np.diff(tf[w]) > 1.5 * T_REF):
        raise measure.MeasureError(f"{np.count_nonzero(w)} feedback edges from "
                                   f"{t_from * 1e6:.3f} to {t_to * 1e6:.3f} us, {need} needed")
    e = np.asarray(err, float)[w]
    return float(np.max(e) - np.min(e))


def model_run(p_path, start, folder):
    """The model's closed case from a start, long enough for the steps and the method's
    check; any failure fails the bench."""
    try:
        return compare.closed_run(p_path, start, folder, max(STEP_S, compare.CHECK_S))
    except compare.CompareError as e:
        raise measure.MeasureError(f"the model's run: {e}")


def run():
    # every run of this bench takes slots before the other benches' (within all but two): its
    # step, settling and release runs are CI's longest, and the settling run waits for the side
    # runs (docs/attempts/ci_time.md)
    with spice.at_level(spice.CHAIN):
        return run_urgent()


def run_urgent():
    c = spice.corner()
    vdd = c["vdd"]
    figs = {}

    # at once: the ILFD trim, the band search and its tuning fit, the filter, the closure's sweep
    # over the clock's phase (bench align's decks under its names, so that make test runs each
    # once); the ILFD's range edges as soon as the trim gives the code, since the settling run
    # waits for them
    side = spice.pool(6)
    chain = spice.pool(2)
    trim_job = chain.submit(trim_step)
    band_job = chain.submit(band_step)
    lpf_job = side.submit(lpf.lpf_values, "loop_lpf_ac")
    with cf.ThreadPoolExecutor(1) as sweep:
        closure_job = sweep.submit(align.sweep)
        code, code_counts, f_free = trim_job.result()
        # the range from 3 f_free, as bench ilfd finds it, on its decks
        edge_jobs = [side.submit(ilfd.range_edge, code, 3 * f_free, s) for s in ("low", "high")]
        e_min, e_max, margin, fb_ok, reset_ok = closure_job.result()
    band, band_counts, (vctrl0, f0, k1, k2) = band_job.result()
    chain.shutdown()
    print(f"trim counts {code_counts}; band counts {band_counts}", file=sys.stderr)
    figs.update(trim_code=code, band=band)
    kvco = k1 + 2 * k2 * (vctrl0 - 0.85)

    # the closure's first phase error, its worse sign for the ILFD: the locked range is centred
    # on the trim-state frequency, so N x FREF below 3 f_free lies nearer the low edge, which a
    # feedback edge early (detector down) pushes the VCO towards
    if not (fb_ok and reset_ok):
        raise measure.MeasureError("the closure does not divide by 30 or does not reset")
    sign = -1.0 if 3 * f_free > N * FREF else 1.0
    start_err = sign * max(-e_min, e_max, START_ERR_MIN)
    figs.update(vctrl0_v=vctrl0, kvco_mhz_per_v=kvco / 1e6, first_err_min_ns=e_min * 1e9,
                first_err_max_ns=e_max * 1e9, release_margin_ns=margin * 1e9,
                start_err_ns=start_err * 1e9)

    # the whole deck's starts: the vctrl that gives N x FREF there and, where the phase step runs
    # whole, 50 mV above it for the deck's own slope (and the frequency step), the two run at once
    full = c["name"] in STEP_CORNERS
    start, fs_start, _ = timed(figs, "start", transistor_starts, "phase_step", band, code,
                               vctrl0, kvco, "freq_step" if full else None, FREQ_STEP_V)
    vctrl_tr, f_tr = start["vctrl0"], start["f_vco"]
    f_curve = f0 + k1 * (vctrl_tr - 0.85) + k2 * (vctrl_tr - 0.85) ** 2
    figs.update(tr_vctrl0_v=vctrl_tr, tr_f_vco_start_ghz=f_tr / 1e9,
                tr_f_offset_ppm=(f_tr / (N * FREF) - 1) * 1e6,
                vco_deck_offset_pct=100 * (f_tr / f_curve - 1),
                closure_err_deck_ns=start["closure_err"] * 1e9)
    if fs_start:
        kvco_deck = (fs_start["f_vco"] - f_tr) / (fs_start["vctrl0"] - vctrl_tr)
        figs.update(fs_vctrl0_v=fs_start["vctrl0"], fs_f_vco_start_ghz=fs_start["f_vco"] / 1e9,
                    fs_closure_err_deck_ns=fs_start["closure_err"] * 1e9)
    else:
        # the band's slope from bench vco's curve at the start's vctrl
        kvco_deck = k1 + 2 * k2 * (vctrl_tr - 0.85)
    figs["kvco_deck_mhz_per_v"] = kvco_deck / 1e6

    # the steps on transistors, at once, each in its own folder: the long pole; at a corner
    # outside STEP_CORNERS the phase step's deck alone, for the ten cycles
    span = STEP_S if full else TEN_S
    steps = {"phase_step": (start, start_err)}
    if full and c["name"] in FREQ_STEP_CORNERS:
        steps["freq_step"] = (fs_start, 0.0)
    if not full:
        print(f"{c['name']}: the ten reference cycles on transistors, {span * 1e9:.1f} ns, in place "
              "of the 0.6 us steps, so no model_phase_step or model_freq_step figure here",
              file=sys.stderr)
    elif "freq_step" not in steps:
        print(f"{c['name']}: the phase step alone, so no model_freq_step figure here",
              file=sys.stderr)
    decks = {tag: step_deck(tag, band, code, st, err, span) for tag, (st, err) in steps.items()}
    with spice.pool(2) as pool:
        jobs = {tag: pool.submit(simulate, tag, text) for tag, (text, _) in decks.items()}

        # meanwhile the pump's and the filter's fits, the vctrl node's capacitance (the
        # varactors', with the idle pump's output, for the model) and the varactors' own (for the
        # settling run, whose pump is on transistors), the varactors' memory, the ILFD's range
        icp_job = side.submit(pump_current, vctrl_tr)
        node_job = side.submit(lpf.node_capacitance, band, vctrl_tr, "loop_lpf_node")
        var_job = side.submit(lpf.node_capacitance, band, vctrl_tr, "loop_lpf_var", False)
        mem_job = side.submit(vco.memory, band, vctrl_tr, "memory")
        (f_lo, _, _), (f_hi, _, _) = (e.result() for e in edge_jobs)
        lag = compare.fit.ilfd_lag(f_lo, f_hi)
        figs.update(ilfd_lock_low_ghz=f_lo / 1e9, ilfd_lock_high_ghz=f_hi / 1e9,
                    ilfd_lag_ns=lag * 1e9)
        (icp, trips, v_hold), (r_lpf, c1, c2) = icp_job.result(), lpf_job.result()
        c_node, c_var, mem = node_job.result(), var_job.result(), mem_job.result()
        side.shutdown()
        figs.update(icp_ua=icp * 1e6, r_kohm=r_lpf / 1e3, c1_pf=c1 * 1e12,
                    c_node_pf=c_node * 1e12, c_var_pf=c_var * 1e12,
                    c2_total_pf=(c2 + c_node) * 1e12,
                    fc_mhz=icp * r_lpf * kvco_deck / (2 * math.pi * N) / 1e6,
                    memory_frac_fast=mem["frac_fast"], memory_tau_ns=mem["tau_s"] * 1e9)

        # the settling run, behavioural: the oscillator at the whole deck's frequency at the
        # start's vctrl with its slope between the two starts and the band's curvature from
        # bench vco, vctrl loaded by the varactors' own capacitance, the ILFD's lag
        k1_deck = kvco_deck - 2 * k2 * (vctrl_tr - 0.85)
        f0_deck = f_tr - k1_deck * (vctrl_tr - 0.85) - k2 * (vctrl_tr - 0.85) ** 2
        fit = dict(vco_f0=f"{f0_deck:.6e}", vco_k1=f"{k1_deck:.6e}", vco_k2=f"{k2:.6e}",
                   vco_cvar=f"{c_var:.5e}", ilfd_lag=f"{lag:.5e}")
        delays = divider_delays(spice.workdir())
        with spice.pool(1) as beside:
            release_job = beside.submit(release_run, band, code, v_hold, start_err, fit, delays,
                                        trips)
            t, fb, ref, vctrl, isup, _, _, tref0, tend, t_rel, _, _ = timed(
                figs, "settle", behavioural_run, "settle", band, code, vctrl_tr, start_err, fit,
                delays)
            figs.update(release_job.result())
        ref_up = measure.crossings(t, ref, vdd / 2)
        fb_up = measure.crossings(t, fb, vdd / 2)
        figs["lock_ppm"] = measure.frequency_error_ppm(fb_up, FREF, tend - LOCK_WINDOW_S)
        figs["settle_vctrl_end_v"] = float(np.mean(vctrl[t >= tend - LOCK_WINDOW_S]))
        figs["settle_power_mw"] = power_mw(t, isup, tend - LOCK_WINDOW_S, tend, vdd)
        tf, _, err = measure.write_traces(os.path.join(spice.workdir(), "settle_traces.txt"), t,
                                          vctrl, ref_up, fb_up, t_ref=T_REF)
        figs["settle_err_end_ps"] = float(err[-1]) * 1e12
        figs["settle_release_ns"] = t_rel * 1e9
        figs["lock_phase_pp_ps"] = phase_pp(tf, err, t_rel + PP_WINDOW_S[0],
                                            t_rel + PP_WINDOW_S[1]) * 1e12
        # the VCO's frequency a reference period at a time
        n_settle = int(SETTLE_S / T_REF) - 1
        v_cyc = cycle_means(t, vctrl, tref0, n_settle)
        f_vco = f0_deck + k1_deck * (v_cyc - 0.85) + k2 * (v_cyc - 0.85) ** 2
        figs["settle_f_vco_min_ghz"] = float(np.min(f_vco)) / 1e9
        figs["settle_f_vco_max_ghz"] = float(np.max(f_vco)) / 1e9

        # the ILFD locked at the settling run's lowest and highest VCO frequency, the two at once
        with spice.pool(2) as two:
            locked = {s: two.submit(ilfd.locked_at, figs[f"settle_f_vco_{s}_ghz"] * 1e9, code,
                                    f"ilfd_{s}") for s in ("min", "max")}
            for s, job in locked.items():
                figs[f"ilfd_locked_at_{s}"] = float(job.result()["ok"])

        done = {tag: job.result() for tag, job in jobs.items()}

    # each step: its traces and start for the model, the count, the ILFD's division
    runs = {}
    for tag, (d, wall, cpu) in done.items():
        st, err0 = steps[tag]
        t_ref = decks[tag][1]
        figs.update({f"{tag}_wall_s": wall, f"{tag}_cpu_s": cpu})
        r = runs[tag] = step_run(d, tag, t_ref, span)
        _, v, err = measure.write_traces(os.path.join(spice.workdir(), f"{tag}_traces.txt"),
                                         r["t"] - t_ref, r["vctrl"], r["ref_up"] - t_ref,
                                         r["fb_up"] - t_ref, t_ref=T_REF)
        write_start(os.path.join(spice.workdir(), f"{tag}_start.txt"), st, err0, band, code,
                    t_ref)
        r["err"] = err
        figs.update({f"{tag}_vctrl0_v": st["vctrl0"], f"{tag}_start_err_ns": err0 * 1e9,
                     f"{tag}_err_first_ns": err[0] * 1e9,
                     f"{tag}_err_peak_ps": float(err[np.argmax(np.abs(err))]) * 1e12,
                     f"{tag}_err_end_ps": float(err[-1]) * 1e12,
                     f"{tag}_vctrl_end_v": float(v[-1]),
                     f"{tag}_count_err": measure.count_error(r["fb_up"], r["vco_up"], N),
                     f"{tag}_ilfd_divides": float(ilfd_divides(r))})
        f_fb = N / np.diff(r["fb_up"])
        figs.update({f"{tag}_f_vco_min_ghz": float(np.min(f_fb)) / 1e9,
                     f"{tag}_f_vco_max_ghz": float(np.max(f_fb)) / 1e9})
        if abs(err[0] - err0) > 20e-12:
            raise measure.MeasureError(f"{tag}: the first phase error is {err[0] * 1e12:.1f} ps "
                                       f"where the start set {err0 * 1e12:.1f} ps")

    # the model, fitted here (the whole deck's own VCO and its slope between the two starts, the
    # varactors' memory, the ILFD's range and lag, the pump, the filter with the vctrl node),
    # each run from its step's measured start: its first phase error and its frequency offset
    d = spice.workdir()
    p_path = os.path.join(d, "model_params.txt")
    compare.loop_params(p_path, band, code, f0, k1, k2, icp, r_lpf, c1, c2 + c_node, f_free, f_lo,
                        f_hi, mem, vctrl=vctrl_tr, kvco=kvco_deck, f_vco=f_tr)
    models = {}
    for tag, (st, _) in steps.items():
        models[tag] = model_run(p_path, dict(band=band, code=code, f_vco_hz=st["f_vco"],
                                             phase_err_s=float(runs[tag]["err"][0])),
                                os.path.join(d, tag))

    # the phase step is the lock run: its count, its correction over the first cycles against
    # the model's, its power
    r = runs["phase_step"]
    t_ref = decks["phase_step"][1]
    figs["vco_count_err"] = figs["phase_step_count_err"]
    try:
        t0 = t_ref + compare.first_cycle(r["err"][0])
        dv_tr = (compare.window_mean(r["t"], r["vctrl"], t0, t0 + T_REF)
                 - compare.window_mean(r["t"], r["vctrl"], r["t_rel"] - T_REF, r["t_rel"]))
        figs.update(compare.correction(models["phase_step"], r["err"], dv_tr, CYCLES))
    except compare.CompareError as e:
        raise measure.MeasureError(f"the correction: {e}")
    figs["phase_step_release_ns"] = (r["t_rel"] - t_ref) * 1e9
    if full:
        t_end = t_ref + math.floor(STEP_S * FREF + 1e-9) * T_REF
        figs["power_mw"] = power_mw(r["t"], r["idd"], t_end - POWER_CYCLES * T_REF, t_end, vdd)

    # lock_ppm stands only on transistor runs that count 30 and keep the ILFD dividing by three
    # (both steps, or the ten cycles), a correction like the model's, and an ILFD that holds the
    # settling run's VCO frequencies
    checks = [("a phase-step feedback period counts other than 30 VCO periods",
               figs["phase_step_count_err"] == 0),
              ("the correction is wrong", figs["correction_ok"] == 1),
              ("the ILFD slips in the phase step", figs["phase_step_ilfd_divides"] == 1),
              ("the ILFD does not lock at the settling run's lowest VCO frequency",
               figs["ilfd_locked_at_min"] == 1),
              ("the ILFD does not lock at the settling run's highest VCO frequency",
               figs["ilfd_locked_at_max"] == 1)]
    if "freq_step" in steps:
        checks += [("a frequency-step feedback period counts other than 30 VCO periods",
                    figs["freq_step_count_err"] == 0),
                   ("the ILFD slips in the frequency step", figs["freq_step_ilfd_divides"] == 1)]
    why = [w for w, ok in checks if not ok]
    if why:
        del figs["lock_ppm"]
        print("no lock: " + "; ".join(why), file=sys.stderr)

    # the model against the transistors' steps, on the same record, sampling and fit; only a
    # response whose tail does not decay leaves its step without a figure, any other failure
    # fails the bench
    for tag in (steps if full else {}):
        try:
            figs.update(compare.step_error(
                tag, p_path, None, os.path.join(d, f"{tag}_traces.txt"), d, model=models[tag]))
        except compare.Unsettled as e:
            print(f"{tag}: no figure, the named case: {e}", file=sys.stderr)
        except compare.CompareError as e:
            raise measure.MeasureError(f"{tag}: the comparison: {e}")
    for k in [k for k in figs if k.endswith("_settle_extrapolated") and figs[k]]:
        print(f"{k[:-len('_extrapolated')]}: past the record's end, extrapolated from the "
              "tail's fit", file=sys.stderr)
    return figs


if __name__ == "__main__":
    spice.main(run)
