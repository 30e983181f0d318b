import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
from measure import MeasureError, bisect_highest, crossings, frequency, read_wrdata  # noqa: E402
from sequence import FREF, ILFD_RATIO  # noqa: E402
from spice import corner, deck, main, run  # noqa: E402

F_NOM = ILFD_RATIO * FREF / 2  # div2's output in lock
F_LO, F_HI = 0.3e9, 6e9  # bisection bracket for f_max
STEPS = 8                # bisection steps: (F_HI - F_LO) / 2^8 = 22 MHz
SETTLE = 45              # input cycles before measuring: after the second reset (39.25 cycles)
RST2, RST3 = 36.6, 39.25  # the second reset, in input cycles (as in div5.sp)


def transient(fin):
    """One transient at fin (edges 50 ps, shortened in proportion above 2 F_NOM); returns t, clk,
    q, rst_n and the block's supply current."""
    tedge = 50e-12 * min(1.0, 2 * F_NOM / fin)
    d = run("div5", deck("div5", fin=fin, tedge=tedge))
    t, (clk, q, rst_n, idd) = read_wrdata(os.path.join(d, "div5_wave.txt"), 4)
    return t, clk, q, rst_n, -idd


def divides(t, q, fin, vdd):
    """q runs at fin/5 after settling: every period within 5% of five input periods, and it swings
    rail to rail (below 10% and above 90% of vdd)."""
    m = t >= SETTLE / fin
    tc = crossings(t[m], q[m], vdd / 2)
    if len(tc) < 8 or np.max(np.abs(np.diff(tc) * fin / 5 - 1)) > 0.05:
        return False
    return q[m].min() < 0.1 * vdd and q[m].max() > 0.9 * vdd


def divides_at(fin, vdd):
    t, _, q, _, _ = transient(fin)
    return divides(t, q, fin, vdd)


def measure():
    vdd = corner()["vdd"]
    t, clk, q, rst_n, idd = transient(F_NOM)
    if not divides(t, q, F_NOM, vdd):
        raise MeasureError(f"div5 does not divide by 5 at {F_NOM / 1e6:g} MHz")
    t0 = SETTLE / F_NOM
    f_out = frequency(t, q, vdd / 2, t_start=t0)
    up = crossings(t, q, vdd / 2)
    up = up[up >= t0]
    down = crossings(t, q, vdd / 2, rising=False)
    # duty: high time of each whole cycle from a rising edge, averaged
    highs = [down[down > a][0] - a for a in up[:-1]]
    duty = np.mean(highs) * f_out
    # supply current over whole output periods
    w = (t >= up[0]) & (t <= up[-1])
    i_avg = np.trapezoid(idd[w], t[w]) / (t[w][-1] - t[w][0])
    # reset in mid-count: q low within one input cycle of rst_n falling and while it stays low;
    # after the release the count restarts from 000, so q's next rise follows the 3rd clk edge
    in_rst = (t >= (RST2 + 1) / F_NOM) & (t <= RST3 / F_NOM)
    after = crossings(t, q, vdd / 2)
    after = after[after > RST3 / F_NOM]
    reset_ok = (np.max(q[in_rst]) < 0.1 * vdd and len(after) > 0
                and (np.ceil(RST3) + 2) / F_NOM < after[0] < (np.ceil(RST3) + 3) / F_NOM)
    # f_max: bisection between an input that divides (F_LO) and one that does not (F_HI)
    lo = bisect_highest(lambda f: divides_at(f, vdd), F_LO, F_HI, STEPS, "div5's division")
    return {"f_out_mhz": f_out / 1e6, "duty_pct": duty * 100, "reset_ok": float(reset_ok),
            "f_max_ghz": lo / 1e9, "i_ma": i_avg * 1e3}


if __name__ == "__main__":
    main(measure, devices=True)
