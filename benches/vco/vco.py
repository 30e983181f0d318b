import csv
import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import measure  # noqa: E402
import sequence  # noqa: E402
import spice  # noqa: E402

BANDS = 16
WINDOW = (0.35, 0.85, 1.35)   # vctrl: the window's low end, hold voltage, high end
ENDS = (WINDOW[0], WINDOW[-1])
SPAN = (4.40e9, 4.60e9)       # the loop's span, which the overlap row reads
F_TARGET = sequence.N * sequence.FREF   # the lock point, 4.5 GHz at the nominal reference
KVCO_STEP = 0.05              # V either side of the 4.5 GHz point
T_SETTLE = 5e-9               # vco.sp: tstop = 21 ns, so 16 ns are measured
MIN_CYCLES = 60
SWING_CYCLES = 20
WORKERS = 2                   # each run on one thread in its own folder
MEMORY_STEP = 0.05            # V: vctrl step of the memory runs
MEMORY_T_STEP = 30e-9         # s: the step, after the bias network's first swing
MEMORY_T_RESPONSE = 300e-9    # s: tau within 5% of a 400 ns fit (ss_hot, 90 against 94 ns)
MEMORY_T_SKIP = 2e-9          # s: the tank's own transient after the step, left out of the fit
# a run in which nothing oscillates, which the band search takes as no count
NoOscillation = measure.NoOscillation

# the cml buffer's input, 21 fF a side and 6 fF of wire, where the cells lack cml_buf (pump)
BUF_STAND_IN = ["* cml_buf is not among this bench's cells: its input load stands in",
                "Cbuf_inp tp 0 27f", "Cbuf_inn tn 0 27f"]
BUF_LINES = ("Xbuf ", "XMinj_", "XCinj_", "XRinj_")


def _defines(path, cell, depth=0):
    """Whether the netlist at path (or a file it .includes) defines the subcircuit cell."""
    with open(path) as f:
        text = f.read()
    if f".subckt {cell} " in text.lower():
        return True
    for ln in text.splitlines():
        s = ln.split()
        if depth < 4 and len(s) == 2 and s[0].lower() in (".include", ".inc"):
            inc = os.path.join(os.path.dirname(path), s[1].strip("'\""))
            if os.path.exists(inc) and _defines(inc, cell, depth + 1):
                return True
    return False


def _has_cml_buf():
    return _defines(spice.env("SIGNOFF_NETLIST"), "cml_buf")


def _deck(band, vctrl, **params):
    text = spice.deck("vco", band=band, vctrl=f"{vctrl:.4f}", **params)
    if _has_cml_buf():
        return text
    lines = [ln for ln in text.splitlines() if not ln.startswith(BUF_LINES)]
    k = next(i for i, ln in enumerate(lines) if ln.startswith("Xcoil "))
    return "\n".join(lines[:k + 1] + BUF_STAND_IN + lines[k + 1:]) + "\n"


def vco_run(band, vctrl, tag, **params):
    """One transient: returns (frequency Hz, differential peak swing V, supply current A).
    params override the deck's .params (the loop bench's prediction uses its own time step)."""
    d = spice.run(tag, _deck(band, vctrl, **params))
    path = os.path.join(d, tag + ".txt")
    os.replace(os.path.join(d, "vco.txt"), path)
    t, (vp, vn, ivco) = measure.read_wrdata(path, 3)
    if t[-1] < T_SETTLE + 15e-9:
        raise measure.MeasureError(f"{tag}: the run ends at {t[-1]:g} s")
    vd = vp - vn
    try:
        f = measure.frequency(t, vd, 0.0, T_SETTLE, MIN_CYCLES)
    except measure.MeasureError as e:
        raise NoOscillation(f"{tag}: band {band}, vctrl {vctrl:.3f} V: {e}")
    m = t >= t[-1] - SWING_CYCLES / f
    swing = (np.max(vd[m]) - np.min(vd[m])) / 2
    m = t >= T_SETTLE
    idd = abs(np.trapezoid(ivco[m], t[m]) / (t[m][-1] - t[m][0]))
    return float(f), float(swing), float(idd)


def vco_peak(band, vctrl, tag):
    """Largest voltage between two terminals (drain, gate, source) of any VCO device, V."""
    outer = ["vdd_vco", "0", "tp", "tn", "vctrl", "b0", "b1", "b2", "b3", "en", "ib_vco"]
    nets = []
    with open(spice.env("SIGNOFF_NETLIST")) as f:
        devs = measure.terminal_nets(f.read(), "vco", "xvco", outer, nets)
    base = "wrdata vco.txt v(tp) v(tn) i(Vvco)"
    text = _deck(band, vctrl)
    if base not in text:
        raise measure.MeasureError(f"benches/vco/vco.sp has no line '{base}'")
    written = [n for n in nets if n != "0"]
    text = text.replace(base, base + " " + " ".join(f"v({n})" for n in written), 1)
    d = spice.run(tag, text)
    t, v = measure.read_wrdata(os.path.join(d, "vco.txt"), 3 + len(written))
    by_net = dict(zip(written, v[3:]), **{"0": np.zeros_like(t)})
    peak, who = 0.0, ""
    for name, k in devs:
        p = measure.peak_device_voltage([[by_net[nets[j]] for j in k]], t >= T_SETTLE)
        if p > peak:
            peak, who = p, name
    print(f"vco: {who} {peak:.3f} V at band {band}, vctrl {vctrl:.2f} V", file=sys.stderr)
    return peak


def vco_freq(band, vctrl, tag, **params):
    """Frequency (Hz) of the VCO in this band at this vctrl, at the bench's corner."""
    return vco_run(band, vctrl, tag, **params)[0]


def _crossings(band, vctrl, tag, dvctrl, tstop):
    d = spice.run(tag, _deck(band, vctrl, dvctrl=f"{dvctrl:.4f}", tstep=f"{MEMORY_T_STEP:.6e}",
                             tstop=f"{tstop:.6e}"))
    path = os.path.join(d, tag + ".txt")
    os.replace(os.path.join(d, "vco.txt"), path)
    t, (vp, vn, _i) = measure.read_wrdata(path, 3)
    if t[-1] < tstop * (1 - 1e-6):
        raise measure.MeasureError(f"{tag}: the run ends at {t[-1]:g} s")
    return measure.crossings(t, vp - vn, 0.0)


def _one_pole_fit(s, dn):
    """Least-squares fit of a cycle count dn(s) after a step at s = 0 to
    c + f1 s + f2 (s - tau (1 - exp(-s / tau))): the frequency moves f1 at once and f2 through
    one pole tau. Linear in (c, f1, f2) at each tau; tau on a log grid, then refined."""
    def solve(tau):
        a = np.column_stack([np.ones_like(s), s, s - tau * (1 - np.exp(-s / tau))])
        x = np.linalg.lstsq(a, dn, rcond=None)[0]
        return float(np.sum((a @ x - dn) ** 2)), x

    grid = np.geomspace(1e-9, 3e-6, 200)
    k = int(np.argmin([solve(tau)[0] for tau in grid]))
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    for _ in range(60):
        m1, m2 = lo + (hi - lo) / 3, hi - (hi - lo) / 3
        if solve(m1)[0] < solve(m2)[0]:
            hi = m2
        else:
            lo = m1
    tau = (lo + hi) / 2
    _, (_c, f1, f2) = solve(tau)
    return f1, f2, tau


def memory(band, vctrl, tag, dv=MEMORY_STEP):
    """The varactor bias network's memory: the VCO deck at this band, vctrl stepped by dv (V) at
    30 ns from a source, less the same run without the step (the bias network still drifts), the
    frequency read period by period over the 300 ns after the step and fitted as a part that
    follows at once and the rest through one pole. The two runs go at once, in two folders.
    Returns {"kvco_dc_hz_per_v": the whole change over dv (Hz/V),
             "frac_fast": the part of it at once (0-1),
             "tau_s": the pole's time constant (s)}."""
    tstop = MEMORY_T_STEP + MEMORY_T_RESPONSE
    pool = spice.pool(2)
    step = pool.submit(_crossings, band, vctrl, f"{tag}_step", dv, tstop)
    flat = pool.submit(_crossings, band, vctrl, f"{tag}_flat", 0.0, tstop)
    tc_step, tc_flat = step.result(), flat.result()
    pool.shutdown()

    # cycles gained over the unstepped run at each crossing after the step: the sum of the two
    # runs' period-by-period frequency difference, in which each period's interpolation error
    # cancels in its neighbour's
    tc_flat = tc_flat[tc_flat >= T_SETTLE]
    tc_step = tc_step[(tc_step >= MEMORY_T_STEP + MEMORY_T_SKIP) & (tc_step <= tc_flat[-1])]
    if len(tc_step) < 100:
        raise measure.MeasureError(f"{tag}: {len(tc_step)} cycles after the step")
    n_flat = np.interp(tc_step, tc_flat, np.arange(len(tc_flat), dtype=float))
    dn = np.arange(len(tc_step)) - (n_flat - n_flat[0])
    f1, f2, tau = _one_pole_fit(tc_step - tc_step[0], dn)
    if not (f1 + f2) * dv > 0:
        raise measure.MeasureError(f"{tag}: the frequency moved {f1 + f2:g} Hz for {dv:g} V")
    return {"kvco_dc_hz_per_v": float((f1 + f2) / dv), "frac_fast": float(f1 / (f1 + f2)),
            "tau_s": float(tau)}


def _filter_fed(band, vctrl, tag):
    """One transient with vctrl on the loop filter (blocks/lpf.spice, both capacitors precharged
    to vctrl) in place of the source: (frequency Hz, vctrl's mean V, vctrl's peak to peak V) over
    10-21 ns, after the filter's node has taken the varactors' charge."""
    base = "wrdata vco.txt v(tp) v(tn) i(Vvco)"
    text = _deck(band, vctrl).replace(base, base + " v(vctrl)", 1)
    lines = [ln for ln in text.splitlines() if not ln.startswith("Vctrl ")]
    text = spice.before_end("\n".join(lines) + "\n", "\n".join([
        "* the loop filter in place of the source, precharged",
        "Xlpf vctrl 0 lpf", f".ic v(vctrl)={vctrl:.4f} v(xlpf.zero)={vctrl:.4f}"]))
    d = spice.run(tag, text)
    path = os.path.join(d, tag + ".txt")
    os.replace(os.path.join(d, "vco.txt"), path)
    t, (vp, vn, _i, vc) = measure.read_wrdata(path, 4)
    tc = measure.crossings(t, vp - vn, 0.0)
    tc = tc[tc >= 10e-9]
    if len(tc) < MIN_CYCLES // 2:
        raise NoOscillation(f"{tag}: {len(tc)} cycles after 10 ns")
    m = (t >= tc[0]) & (t <= tc[-1])
    mean = np.trapezoid(vc[m], t[m]) / (t[m][-1] - t[m][0])
    last = t >= tc[-1] - 2e-9
    return (len(tc) - 1) / (tc[-1] - tc[0]), float(mean), float(np.ptp(vc[last]))


def kvco_loop(band, vctrl, tag):
    """Kvco as the loop sees it: vctrl on the loop filter, whose impedance at 2f0 lets the
    varactors' channel charge put a ripple on it, which an ideal source shorts. Two runs at once
    50 mV either side of vctrl; the slope of f against vctrl's mean. The bench's cells must list
    lpf. Returns {"kvco_hz_per_v", "f_hz" (at vctrl's mean, interpolated), "ripple_v" (peak to
    peak, the mean of the two runs)}."""
    if not _defines(spice.env("SIGNOFF_NETLIST"), "lpf"):
        raise measure.MeasureError("kvco_loop needs lpf among the bench's cells")
    pool = spice.pool(2)
    lo = pool.submit(_filter_fed, band, vctrl - KVCO_STEP, f"{tag}_lo")
    hi = pool.submit(_filter_fed, band, vctrl + KVCO_STEP, f"{tag}_hi")
    (f_lo, v_lo, pp_lo), (f_hi, v_hi, pp_hi) = lo.result(), hi.result()
    pool.shutdown()
    k = (f_hi - f_lo) / (v_hi - v_lo)
    if not k > 0:
        raise measure.MeasureError(f"{tag}: Kvco on the filter is {k:g} Hz/V")
    return {"kvco_hz_per_v": float(k), "f_hz": float(f_lo + k * (vctrl - v_lo)),
            "ripple_v": (pp_lo + pp_hi) / 2}


def _tag(band, vctrl):
    return f"vco_b{band:02d}_v{int(round(vctrl * 100)):03d}"


def _predict(runs, band, vctrl):
    """f (Hz) of a band at a window end from band 0 and band 15 there: the bank's capacitance is
    binary-weighted, so 1/f^2 is taken as linear in the code."""
    a, b = runs[(0, vctrl)][0] ** -2, runs[(BANDS - 1, vctrl)][0] ** -2
    return (a + (b - a) * band / (BANDS - 1)) ** -0.5


def _span_edges(runs):
    """The first band whose top reaches SPAN's bottom and the last whose bottom lies under SPAN's
    top: measured where run, else predicted; a prediction gives way to a measured band beyond."""
    def f(b, v):
        return runs[(b, v)][0] if (b, v) in runs else _predict(runs, b, v)

    def measured_miss(b, v, miss):
        return any(miss(runs[(k, v)][0]) for k in range(BANDS) if (k, v) in runs
                   and (k > b if v == ENDS[1] else k < b))
    top = [b for b in range(BANDS) if f(b, ENDS[1]) >= SPAN[0]
           and not measured_miss(b, ENDS[1], lambda x: x < SPAN[0])]
    bottom = [b for b in range(BANDS) if f(b, ENDS[0]) <= SPAN[1]
              and not measured_miss(b, ENDS[0], lambda x: x > SPAN[1])]
    if not top or not bottom:
        raise measure.MeasureError("no band reaches 4.40-4.60 GHz")
    return min(top), max(bottom)


def band_45(runs, bands):
    """Of bands, each run at both window ends (runs[(band, vctrl)][0] in Hz), the band that holds
    4.5 GHz with its vctrl nearest the window's middle: (band, vctrl), or None if none holds it."""
    cands = []
    for b in bands:
        f = [runs[(b, v)][0] for v in ENDS]
        if f[0] <= F_TARGET <= f[1]:
            v = float(np.interp(F_TARGET, f, ENDS))
            cands.append((abs(v - WINDOW[1]), b, v))
    return min(cands)[1:] if cands else None


def bench():
    pool = spice.pool(WORKERS)
    runs = {}

    def run_all(points):
        futs = {p: pool.submit(vco_run, p[0], p[1], _tag(*p)) for p in points if p not in runs}
        runs.update({p: fu.result() for p, fu in futs.items()})

    # band 0 and 15 at both ends: the rows' ends and the bank's steps for the prediction
    run_all([(b, v) for b in (0, BANDS - 1) for v in ENDS])

    # both ends of the bands whose pairs the overlap reads, one band either side, until the
    # edges are measured: the pair (k, k+1) counts where band k+1's top reaches 4.40 GHz and
    # band k's bottom lies under 4.60 GHz
    while True:
        first, last = _span_edges(runs)
        lo, hi = max(first - 1, 0), min(last + 1, BANDS - 1)
        todo = [(b, v) for b in range(lo, hi + 1) for v in ENDS if (b, v) not in runs]
        if not todo:
            break
        run_all(todo)
    bands = list(range(lo, hi + 1))
    for b in bands:
        if not runs[(b, ENDS[0])][0] < runs[(b, ENDS[1])][0]:
            raise measure.MeasureError(f"band {b}: f does not rise with vctrl")
    overlap = measure.band_overlap([(runs[(b, ENDS[0])][0], runs[(b, ENDS[1])][0]) for b in bands],
                                   *SPAN)

    # kvco at 4.5 GHz, in the band that holds it nearest the window's middle
    found = band_45(runs, bands)
    if found is None:
        raise measure.MeasureError("no band reaches 4.5 GHz inside the window")
    b45, v45 = found
    kv_lo = pool.submit(vco_run, b45, v45 - KVCO_STEP, "vco_kvco_lo")
    kv_hi = pool.submit(vco_run, b45, v45 + KVCO_STEP, "vco_kvco_hi")

    # the largest swing, and the largest at the window's low end, where the varactor gates stand
    # highest above vctrl
    b_pk, v_pk = max(runs, key=lambda p: runs[p][1])
    b_lo, v_lo = max((p for p in runs if p[1] == ENDS[0]), key=lambda p: runs[p][1])
    peaks = [pool.submit(vco_peak, b_pk, v_pk, "vco_peak")]
    if (b_lo, v_lo) != (b_pk, v_pk):
        peaks.append(pool.submit(vco_peak, b_lo, v_lo, "vco_peak_low"))
    (f_lo, sw_lo, i_lo), (f_hi, sw_hi, i_hi) = kv_lo.result(), kv_hi.result()
    kvco = (f_hi - f_lo) / (2 * KVCO_STEP)
    vpeak = max(p.result() for p in peaks)
    pool.shutdown()
    if not kvco > 0:
        raise measure.MeasureError(f"Kvco at band {b45}, {v45:.3f} V is {kvco:g} Hz/V")
    runs[(b45, v45 - KVCO_STEP)] = (f_lo, sw_lo, i_lo)
    runs[(b45, v45 + KVCO_STEP)] = (f_hi, sw_hi, i_hi)

    with open(os.path.join(spice.workdir(), "bands.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vctrl", "f_hz"])
        for b, v in sorted(runs):
            w.writerow([b, f"{v:.3f}", f"{runs[(b, v)][0]:.6e}"])
    return {
        "f_low_ghz": runs[(0, ENDS[0])][0] / 1e9,
        "f_high_ghz": runs[(BANDS - 1, ENDS[1])][0] / 1e9,
        "overlap_bands": overlap,
        "overlap_first_band": lo,
        "overlap_last_band": hi,
        "kvco_mhz_per_v": kvco / 1e6,
        "kvco_band": b45,
        "kvco_vctrl_v": v45,
        "swing_v": (sw_lo + sw_hi) / 2,
        "swing_min_v": min(r[1] for r in runs.values()),
        "idd_ma": (i_lo + i_hi) / 2 * 1e3,
        "swing_max_v": max(r[1] for r in runs.values()),
        "vpeak_vco_v": vpeak,
        "runs": len(runs) + len(peaks),
    }


if __name__ == "__main__":
    spice.main(bench, devices=True)
