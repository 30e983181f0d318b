import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import measure
import sequence
import spice

FREF = sequence.FREF
T_REF = 1 / FREF
N_SETTLE, N_MEASURE = 2, 3
# rst_n released 1 ns after the second reference edge, with ref high, as align releases it
T_REL = 2 * T_REF + 1e-9
RST_DT = 300e-12


def pulses(tag, dt):
    """Mean width and mean rise time of the up and dn pulses over the measured periods."""
    vdd = spice.corner()["vdd"]
    d = spice.run(tag, spice.deck("pfd", dt=dt))
    t, (up, _, dn, _, idd) = measure.read_wrdata(os.path.join(d, "pfd_out.txt"), 5)
    os.rename(os.path.join(d, "pfd_out.txt"), os.path.join(d, tag + ".txt"))
    t0, t1 = N_SETTLE * T_REF, (N_SETTLE + N_MEASURE) * T_REF
    out = {}
    for name, v in (("up", up), ("dn", dn)):
        r = measure.crossings(t, v, vdd / 2, rising=True)
        f = measure.crossings(t, v, vdd / 2, rising=False)
        r = r[(r >= t0) & (r < t1)]
        if len(r) != N_MEASURE:
            raise measure.MeasureError(f"{tag}: {len(r)} {name} pulses in {N_MEASURE} periods")
        w = []
        for tr in r:
            nxt = f[f > tr]
            if not len(nxt):
                raise measure.MeasureError(f"{tag}: a {name} pulse does not end")
            w.append(nxt[0] - tr)
        out[name] = (float(np.mean(w)), float(np.mean(r)))
    m = (t >= t0) & (t <= t1)
    out["idd"] = -float(np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0]))
    return out


def time_high(t, v, level, t0, t1):
    """Time that v spends above level between t0 and t1, from its interpolated crossings."""
    edges = sorted([(x, 1) for x in measure.crossings(t, v, level, rising=True) if t0 < x < t1]
                   + [(x, 0) for x in measure.crossings(t, v, level, rising=False) if t0 < x < t1])
    high, since, total = np.interp(t0, t, v) > level, t0, 0.0
    for x, rise in edges:
        if high and not rise:
            total += x - since
        high, since = bool(rise), x
    return total + (t1 - since if high else 0.0)


def reset_check(tag, dt):
    """rst_n low until T_REL through two ref and fb edges: (quiet, up time minus dn time over the
    reference period that holds the first pair after the release). quiet is False when up or dn
    reaches vdd/2 before that period."""
    vdd = spice.corner()["vdd"]
    d = spice.run(tag, spice.deck("pfd", dt=dt, trel=T_REL))
    t, (up, _, dn, _, _) = measure.read_wrdata(os.path.join(d, "pfd_out.txt"), 5)
    os.rename(os.path.join(d, "pfd_out.txt"), os.path.join(d, tag + ".txt"))
    t0 = 3 * T_REF - 1e-9
    before = t < t0
    quiet = bool(up[before].max() < vdd / 2 and dn[before].max() < vdd / 2)
    first = (time_high(t, up, vdd / 2, t0, t0 + T_REF) - time_high(t, dn, vdd / 2, t0, t0 + T_REF))
    return quiet, first


def bench():
    p0 = pulses("pfd_0", 0.0)
    pp = pulses("pfd_p100", 100e-12)
    pm = pulses("pfd_m100", -100e-12)
    pw = pulses("pfd_wide", 2e-9)
    quiet_lead, first_lead = reset_check("pfd_rst_lead", -RST_DT)
    quiet_lag, first_lag = reset_check("pfd_rst_lag", RST_DT)
    # the right sign, and within a factor of two of the offset (a wrong pairing gives a period)
    rst_ok = (quiet_lead and quiet_lag and -2 * RST_DT < first_lead < -RST_DT / 2
              and RST_DT / 2 < first_lag < 2 * RST_DT)
    diff_p = pp["up"][0] - pp["dn"][0]
    diff_m = pm["up"][0] - pm["dn"][0]
    return {"reset_ps": (p0["up"][0] + p0["dn"][0]) / 2 * 1e12,
            "up_dn_skew_ps": (p0["up"][1] - p0["dn"][1]) * 1e12,
            "gain": (diff_p - diff_m) / 200e-12,
            "offset_ps": (diff_p + diff_m) / 2 * 1e12,
            "wide_ps": (pw["up"][0] - 2e-9) * 1e12,
            "idd_ua": p0["idd"] * 1e6,
            "rst_hold_ok": float(rst_ok),
            "rst_first_lead_ps": first_lead * 1e12,
            "rst_first_lag_ps": first_lag * 1e12}


if __name__ == "__main__":
    spice.main(bench, devices=True)
