import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
from measure import MeasureError, bisect_highest, crossings, frequency, read_wrdata  # noqa: E402
from sequence import FREF, ILFD_RATIO  # noqa: E402
from spice import corner, deck, main, run  # noqa: E402

F_NOM = ILFD_RATIO * FREF  # ilfd_buf's output in lock
F_BAND = (1.3e9, 1.7e9)  # beyond the ILFD's trim range at both ends
F_LO, F_HI = 0.5e9, 10e9  # bisection bracket for f_max
STEPS = 9                # bisection steps: (F_HI - F_LO) / 2^9 = 19 MHz
SETTLE = 20              # input cycles left out before measuring
# resets in div2.sp, in input cycles: (asserted, released, the rising clk edge that q must follow);
# q is low from the second clk high phase of a reset on
RESETS = ((6.25, 8.25, 9), (11.25, 13.6, 14))


def transient(fin):
    """One transient at fin (edges 50 ps, shortened in proportion above 1.5 GHz); returns t, q,
    qb and the block's supply current."""
    tedge = 50e-12 * min(1.0, F_NOM / fin)
    d = run("div2", deck("div2", fin=fin, tedge=tedge))
    t, (clk, q, qb, idd) = read_wrdata(os.path.join(d, "div2_wave.txt"), 4)
    return t, q, qb, -idd


def divides(t, q, qb, fin, vdd):
    """q and qb run at fin/2: every period after settling within 5% of two input periods, and
    both swing rail to rail (below 10% and above 90% of vdd)."""
    m = t >= SETTLE / fin
    for v in (q, qb):
        tc = crossings(t[m], v[m], vdd / 2)
        if len(tc) < 8 or np.max(np.abs(np.diff(tc) * fin / 2 - 1)) > 0.05:
            return False
        if v[m].min() > 0.1 * vdd or v[m].max() < 0.9 * vdd:
            return False
    return True


def divides_at(fin, vdd):
    t, q, qb, _ = transient(fin)
    return divides(t, q, qb, fin, vdd)


def measure():
    vdd = corner()["vdd"]
    t, q, qb, idd = transient(F_NOM)
    if not divides(t, q, qb, F_NOM, vdd):
        raise MeasureError("div2 does not divide by 2 at 1.5 GHz")
    f_out = frequency(t, q, vdd / 2, t_start=SETTLE / F_NOM)
    # supply current over whole output periods (first to last rising edge of q after settling)
    tc = crossings(t, q, vdd / 2)
    tc = tc[tc >= SETTLE / F_NOM]
    w = (t >= tc[0]) & (t <= tc[-1])
    down = crossings(t, q, vdd / 2, rising=False)
    duty = np.mean([down[down > a][0] - a for a in tc[:-1]]) * f_out
    i_avg = np.trapezoid(idd[w], t[w]) / (t[w][-1] - t[w][0])
    reset_ok = True
    up = crossings(t, q, vdd / 2)
    for on, off, edge in RESETS:
        held = (t >= (on + 1.5) / F_NOM) & (t <= off / F_NOM)
        first = up[up > off / F_NOM]
        # q follows its clk edge by the clock-to-q delay, well under half an input period
        reset_ok &= bool(np.max(q[held]) < 0.1 * vdd and len(first) > 0
                         and edge / F_NOM < first[0] < (edge + 0.5) / F_NOM)
    band_ok = all(divides_at(f, vdd) for f in F_BAND)
    # f_max: bisection between an input that divides (F_LO) and one that does not (F_HI)
    lo = bisect_highest(lambda f: divides_at(f, vdd), F_LO, F_HI, STEPS, "div2's division")
    return {"f_out_mhz": f_out / 1e6, "duty_pct": duty * 100, "reset_ok": float(reset_ok),
            "band_ok": float(band_ok), "f_max_ghz": lo / 1e9,
            "i_ma": i_avg * 1e3}


if __name__ == "__main__":
    main(measure, devices=True)
