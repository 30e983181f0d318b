import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib", "lpf", "vco")]
import measure
import sequence
import spice
from lpf import lpf_values
import vco
from vco import vco_freq

FREF = sequence.FREF
T_REF = 1 / FREF
POINTS = (0.35, 0.85, 1.35)  # vctrl window's low end, middle, high end, as in pump.sp
N_SETTLE, N_MEASURE = 2, 3  # reference periods in pump.sp: settle, then measure
# a mismatch sample's two runs (settle, measure): the first only places the second, which lands
# within a few ps of the zero, where one period after two reads within 0.1 ps of three
SAMPLE_PERIODS = ((1, 1), (2, 1))
# a second run landing further than this from the zero gets a third, and the zero is then the
# secant of the two near it (large errors, which the row's worst comes from)
FAR_S = 3e-12
KVCO_STEP = 0.05            # V either side of the point
# the vctrl node's own capacitance, below the 0.55-0.64 pF that bench lpf and bench model measure,
# so that the filter's impedance at fref, and the spur, read high
NODE_C2_F = 0.2e-12
# a mismatch sample (signoff sets a seed) skips the vco's gain and the spur, which the nominal
# runs give
SAMPLE = bool(os.environ.get("SIGNOFF_SEED"))


def pump_current(tag, vc, dt):
    """The current into vctrl over the measured periods: (t, i) and its average (A)."""
    d = spice.run(tag, spice.deck("pump", vc=vc, dt=dt))
    t, (i,) = measure.read_wrdata(os.path.join(d, "pump_i.txt"), 1)
    os.rename(os.path.join(d, "pump_i.txt"), os.path.join(d, tag + "_i.txt"))
    t0 = N_SETTLE * T_REF
    t1 = (N_SETTLE + N_MEASURE) * T_REF
    if t[-1] < t1 * (1 - 1e-6):
        raise measure.MeasureError(f"{tag}: the run ends at {t[-1]:g} s, before {t1:g} s")
    m = (t >= t0) & (t <= t1)
    avg = np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])
    return t[m], i[m], float(avg)


def sweep_currents(tag, dts, n_settle=N_SETTLE, n_measure=N_MEASURE):
    """The current into vctrl at POINTS, fb lagging by dts[k] at point k, in one run: (t, i) over
    the measured periods and its average (A) for each point."""
    dt_params = {f"dt{int(round(p * 100)):03d}": dt for p, dt in zip(POINTS, dts)}
    tstop = f"{(n_settle + n_measure) * T_REF:.9g}"
    d = spice.run(tag, spice.deck("pump", sweep=1, tstop=tstop, **dt_params))
    t, (i,) = measure.read_wrdata(os.path.join(d, "pump_i.txt"), 1)
    os.rename(os.path.join(d, "pump_i.txt"), os.path.join(d, tag + "_i.txt"))
    starts = [0] + list(np.nonzero(np.diff(t) < 0)[0] + 1) + [len(t)]
    if len(starts) != len(POINTS) + 1:
        raise measure.MeasureError(f"{tag}: {len(starts) - 1} runs, expected {len(POINTS)}")
    t0 = n_settle * T_REF
    t1 = (n_settle + n_measure) * T_REF
    out = []
    for a, b in zip(starts[:-1], starts[1:]):
        tk, ik = t[a:b], i[a:b]
        # the deck's $&tstop keeps six digits: a run may end 0.1 ps short of the last period
        if tk[-1] < t1 * (1 - 1e-5):
            raise measure.MeasureError(f"{tag}: a run ends at {tk[-1]:g} s, before {t1:g} s")
        m = (tk >= t0) & (tk <= t1)
        out.append((tk[m], ik[m], float(np.trapezoid(ik[m], tk[m]) / (tk[m][-1] - tk[m][0]))))
    return out


def static_current(tag, sup, sdn):
    """Current into vctrl at POINTS with the switches held (sup, sdn), detector disconnected:
    the last point of each of pump.sp's three short transients."""
    d = spice.run(tag, spice.deck("pump", static=1, sup=sup, sdn=sdn))
    t, (i,) = measure.read_wrdata(os.path.join(d, "pump_dc.txt"), 1)
    os.rename(os.path.join(d, "pump_dc.txt"), os.path.join(d, tag + "_dc.txt"))
    ends = list(np.nonzero(np.diff(t) < 0)[0]) + [len(t) - 1]
    if len(ends) != len(POINTS) or np.any(t[ends] < 0.09e-9):
        raise measure.MeasureError(f"{tag}: {len(ends)} static runs, expected {len(POINTS)}")
    return i[ends]


def static_currents(tag):
    """Up and down currents at POINTS (A, both positive) from one run: ngspice's i(Vctrl) is the
    current into the source's + node, so up is positive and down negative."""
    d = spice.run(tag, spice.deck("pump", static=1, sup=1, sdn=0, states=2))
    t, (i,) = measure.read_wrdata(os.path.join(d, "pump_dc.txt"), 1)
    os.rename(os.path.join(d, "pump_dc.txt"), os.path.join(d, tag + "_dc.txt"))
    ends = list(np.nonzero(np.diff(t) < 0)[0]) + [len(t) - 1]
    if len(ends) != 2 * len(POINTS) or np.any(t[ends] < 0.09e-9):
        raise measure.MeasureError(f"{tag}: {len(ends)} static runs, expected {2 * len(POINTS)}")
    return i[ends[:len(POINTS)]], -i[ends[len(POINTS):]]


def lock_band():
    """The band that holds 4.5 GHz nearest the window's middle: vco.band_45 over bands run at both
    window ends, first the band that bands 0 and 15 predict (vco._predict) and one either side,
    widened until the choice lies inside the bands run (the choice's vctrl moves one way with the
    band). Runs one VCO transient at a time."""
    runs = {}

    def run_ends(bands):
        for b in bands:
            for v in vco.ENDS:
                if (b, v) not in runs:
                    runs[(b, v)] = vco.vco_run(b, v, vco._tag(b, v))

    run_ends((0, vco.BANDS - 1))
    predicted = {(b, v): (vco._predict(runs, b, v),) for b in range(vco.BANDS) for v in vco.ENDS}
    guess = vco.band_45(predicted, range(vco.BANDS))
    if guess is None:
        raise measure.MeasureError("no band is predicted to hold 4.5 GHz inside the window")
    lo, hi = max(guess[0] - 1, 0), min(guess[0] + 1, vco.BANDS - 1)
    while True:
        run_ends(range(lo, hi + 1))
        found = vco.band_45(runs, range(lo, hi + 1))
        if found is None:
            raise measure.MeasureError(f"bands {lo} to {hi} do not hold 4.5 GHz inside the window")
        if found[0] == lo and lo > 0:
            lo -= 1
        elif found[0] == hi and hi < vco.BANDS - 1:
            hi += 1
        else:
            return found[0]


def bench():
    if not SAMPLE:
        search = spice.pool(1)
        band_run = search.submit(lock_band)
    i_up, i_dn = static_currents("pump_static")
    for p, up, dn in zip(POINTS, i_up, i_dn):
        if not (up > 0 and dn > 0):
            raise measure.MeasureError(f"no pump current at {p} V: up {up:g}, dn {dn:g} A")

    # secant: a run at dt = 0, a second at the zero that it and the pump's dc current predict
    (s_a, m_a), (s_b, m_b) = SAMPLE_PERIODS if SAMPLE else ((N_SETTLE, N_MEASURE),) * 2
    runs_a = sweep_currents("pump_a", [0.0] * len(POINTS), s_a, m_a)
    dts_b = [-run[2] * T_REF / ((up + dn) / 2) for run, up, dn in zip(runs_a, i_up, i_dn)]
    runs_b = sweep_currents("pump_b", dts_b, s_b, m_b)
    pairs = [[(0.0, a), (dt, b)] for a, dt, b in zip(runs_a, dts_b, runs_b)]
    zeros = [measure.zero_crossing([x for x, _ in pr], [r[2] for _, r in pr]) for pr in pairs]
    if any(abs(z - dt) > FAR_S for z, dt in zip(zeros, dts_b)):
        runs_c = sweep_currents("pump_c", zeros, s_b, m_b)
        for k, (z, dt) in enumerate(zip(zeros, dts_b)):
            if abs(z - dt) > FAR_S:
                pairs[k] = [pairs[k][1], (z, runs_c[k])]

    if not SAMPLE:
        r, c1, c2 = lpf_values()
        z_fref = measure.lpf_impedance(FREF, r, c1, c2 + NODE_C2_F)
        band = band_run.result()
        search.shutdown()
        workers = spice.pool(2)
        f_runs = {(p, s): workers.submit(vco_freq, band, p + s * KVCO_STEP,
                                         f"vco_{int(round(p * 100)):03d}_{'hi' if s > 0 else 'lo'}")
                  for p in POINTS for s in (-1, 1)}
    figs = {}
    spe, spur, mism, icp, kvco = [], [], [], [], []
    for k, p in enumerate(POINTS):
        tag = f"{int(round(p * 100)):03d}"
        up, dn = float(i_up[k]), float(i_dn[k])
        icp.append((up + dn) / 2 * 1e6)
        mism.append(abs(200 * (up - dn) / (up + dn)))
        (dt_a, (t_a, i_a, avg_a)), (dt_b, (t_b, i_b, avg_b)) = pairs[k]
        dt0 = measure.zero_crossing([dt_a, dt_b], [avg_a, avg_b])
        figs[f"spe_ps_{tag}"] = dt0 * 1e12
        figs[f"mismatch_pct_{tag}"] = 200 * (up - dn) / (up + dn)
        spe.append(abs(dt0) * 1e12)
        if SAMPLE:
            continue
        # the current at dt0: the two runs interpolated in dt on a 1 ps grid (the charge moves
        # linearly with dt), then its fundamental at fref
        grid = np.arange(t_a[0], t_a[-1], 1e-12)
        lam = (dt0 - dt_a) / (dt_b - dt_a)
        i_0 = (1 - lam) * np.interp(grid, t_a, i_a) + lam * np.interp(grid, t_b, i_b)
        i1 = measure.fundamental(grid, i_0, FREF, grid[0])
        figs[f"i1_ua_{tag}"] = i1 * 1e6
        kv = (f_runs[(p, 1)].result() - f_runs[(p, -1)].result()) / (2 * KVCO_STEP)
        if not kv > 0:
            raise measure.MeasureError(f"Kvco at {p} V is {kv:g} Hz/V: not rising")
        s = measure.spur_dbc(i1, z_fref, kv, FREF)
        figs[f"spur_dbc_{tag}"] = s
        figs[f"kvco_mhz_per_v_{tag}"] = kv / 1e6
        spur.append(s)
        kvco.append(kv / 1e6)
    figs["spe_ps"] = measure.worst(spe, "max")
    figs["icp_ua"] = measure.worst(icp, "min")
    figs["mismatch_pct"] = measure.worst(mism, "max")
    if not SAMPLE:
        figs["spur_dbc"] = measure.worst(spur, "max")
        figs["kvco_mhz_per_v"] = measure.worst(kvco, "max")
        figs["z_fref_ohm"] = z_fref
        figs["kvco_band"] = band
        workers.shutdown()
    return figs


if __name__ == "__main__":
    spice.main(bench, devices=True)
