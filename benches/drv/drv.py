import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import sequence
import spice
from measure import MeasureError, crossings, read_wrdata

FCLK = sequence.ILFD_RATIO * sequence.FREF / 2
NCYC = 12
SETTLE = 4  # cycles before measuring


def edge_times(t, v, vdd, rising):
    """10-90% times of every edge after settling, each pairing a 10% crossing with the next 90%."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    a = crossings(t, v, lo if rising else hi, rising)
    b = crossings(t, v, hi if rising else lo, rising)
    a = a[a >= SETTLE / FCLK]
    out = []
    for x in a:
        nxt = b[b > x]
        if len(nxt) and nxt[0] - x < 0.5 / FCLK:
            out.append(nxt[0] - x)
    if len(out) < 4:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"{len(out)} {kind} edges at the spine's end")
    return float(np.mean(out))


def measure():
    vdd = spice.corner()["vdd"]
    d = spice.run("drv", spice.deck("drv", fclk=FCLK, ncyc=NCYC))
    t, (vend, vout, idd) = read_wrdata(os.path.join(d, "drv.dat"), 3)
    t0, t1 = SETTLE / FCLK, NCYC / FCLK
    if t[-1] < t1 * 0.999:
        raise MeasureError(f"transient ended at {t[-1]:g} s")
    r = crossings(t, vend, vdd / 2, True)
    f = crossings(t, vend, vdd / 2, False)
    r = r[r >= t0]
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        fa = f[(f > a) & (f < b)]
        if len(fa) != 1:
            raise MeasureError("not one falling edge between two rising ones at the spine's end")
        highs.append((fa[0] - a) / (b - a))
    if len(highs) < 4:
        raise MeasureError(f"{len(highs)} cycles at the spine's end")
    m = (t >= t0) & (t <= t1)
    return {"rise_ps": edge_times(t, vend, vdd, True) * 1e12,
            "fall_ps": edge_times(t, vend, vdd, False) * 1e12,
            "duty_pct": 100 * float(np.mean(highs)),
            "i_ma": -np.trapezoid(idd[m], t[m]) / (t1 - t0) * 1e3}


if __name__ == "__main__":
    spice.main(measure, devices=True)
