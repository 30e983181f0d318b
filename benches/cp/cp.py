import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import measure
import spice

POINTS = (0.35, 0.85, 1.35)  # the vctrl window's low end, middle and high end
RELEASE_AFTER_NS = (0, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000)
RELEASE_BAND = 0.1           # settled: within 10% of the DC sweep's current
RELEASE_RUN_S = 6e-6         # past the 4 us that the sources once took
RELEASE_MEAN_S = 2e-9


def sweep(tag, **params):
    """One DC sweep of vctrl: returns vctrl, current into the vctrl source, vlo, vhi, supply."""
    d = spice.run(tag, spice.deck("cp", **params))
    t, (i_src, v, vlo, vhi, i_dd) = measure.read_wrdata(os.path.join(d, "cp_dc.txt"), 5)
    os.rename(os.path.join(d, "cp_dc.txt"), os.path.join(d, tag + "_dc.txt"))
    return t, i_src, v, vlo, vhi, -i_dd


def at(x, xs, ys):
    if not (xs[0] <= x <= xs[-1]):
        raise measure.MeasureError(f"{x} outside the sweep")
    return float(np.interp(x, xs, ys))


def trip(xs, ys, level, rising):
    c = measure.crossings(xs, ys, level, rising)
    if len(c) != 1:
        raise measure.MeasureError(f"{len(c)} comparator trips in the sweep, expected one")
    return float(c[0])


def release(tag, i_up, i_dn, vc=POINTS[1]):
    """The source and the sink after hold falls from a kit buffer, each steered to vctrl at vc,
    against their DC sweep's currents into vctrl there (i_up, i_dn, A, signed): for each, the time
    from hold's fall until it stays within RELEASE_BAND of that current (None: not within the run)
    and its fractions of it RELEASE_AFTER_NS after the fall."""
    vdd = spice.corner()["vdd"]
    out = {}
    for side, vup, settled in (("up", 1, i_up), ("dn", 0, i_dn)):
        d = spice.run(f"{tag}_{side}", spice.deck("cp_release", vup=vup, vc=vc,
                                                  tstop=RELEASE_RUN_S))
        path = os.path.join(d, f"{tag}_{side}.txt")
        os.replace(os.path.join(d, "cp_release.txt"), path)
        t, (i, hold) = measure.read_wrdata(path, 2)
        falls = measure.crossings(t, hold, vdd / 2, rising=False)
        if len(falls) != 1:
            raise measure.MeasureError(f"{tag}_{side}: hold falls {len(falls)} times, not once")
        # the source into vctrl rings from point to point under trap by 2 to 3%
        tm, im = measure.running_mean(t, i, RELEASE_MEAN_S)
        out[side] = measure.recovery(tm, im, falls[0], settled, RELEASE_BAND,
                                     [a * 1e-9 for a in RELEASE_AFTER_NS])
    return out


def release_ns(settled):
    """A recovery time in ns; one past the run is printed as the run's length, a lower bound."""
    if settled is None:
        print("the pump is not within 10% of its current by the release run's end: its time is "
              "printed as the run's length, a lower bound", file=sys.stderr)
        return RELEASE_RUN_S * 1e9
    return settled * 1e9


def bench():
    vdd = spice.corner()["vdd"]
    vs, i_up, _, _, _, idd_up = sweep("cp_up", vup=1)
    _, i_dn, _, _, _, _ = sweep("cp_dn", vdn=1)
    _, i_idle, _, vlo, vhi, idd = sweep("cp_idle")
    # hold: vctrl fed through 10 Mohm, since an open node does not converge at ff_cold; 0.5 V
    # across it is 50 nA, 50 uV at the buffer's output
    _, _, v_hold, _, _, _ = sweep("cp_hold", vhold=1, rsrc="1e7")
    figs = {}
    mism = []
    for p in POINTS:
        # ngspice's i(Vctrl) is the current into the source's + node: up sources into it
        up = at(p, vs, i_up) * 1e6
        dn = -at(p, vs, i_dn) * 1e6
        if up <= 0 or dn <= 0:
            raise measure.MeasureError(f"no pump current at {p} V: up {up:.3g}, dn {dn:.3g} uA")
        tag = f"{int(round(p * 100)):03d}"
        figs[f"icp_up_ua_{tag}"] = up
        figs[f"icp_dn_ua_{tag}"] = dn
        figs[f"mismatch_pct_{tag}"] = 200 * (up - dn) / (up + dn)
        mism.append(abs(200 * (up - dn) / (up + dn)))
    figs["mismatch_pct"] = measure.worst(mism, "max")
    win = (vs >= POINTS[0] - 1e-9) & (vs <= POINTS[-1] + 1e-9)
    figs["leak_na"] = float(np.max(np.abs(i_idle[win]))) * 1e9
    figs["hold_v"] = float(np.mean(v_hold))
    figs["vlo_trip_v"] = trip(vs, vlo, vdd / 2, rising=False)   # vlo falls as vctrl rises past it
    figs["vhi_trip_v"] = trip(vs, vhi, vdd / 2, rising=True)
    figs["idd_ua"] = at(0.85, vs, idd) * 1e6

    # the release from hold, as the logic makes it
    rel = release("cp_release", at(POINTS[1], vs, i_up), at(POINTS[1], vs, i_dn))
    for side, (settled, frac) in rel.items():
        figs[f"release_{side}_ns"] = release_ns(settled)
        for a in (100, 1000):
            figs[f"release_{side}_frac_{a}ns"] = frac[RELEASE_AFTER_NS.index(a)]
    figs["release_ns"] = max(figs["release_up_ns"], figs["release_dn_ns"])
    return figs


if __name__ == "__main__":
    spice.main(bench, devices=True)
