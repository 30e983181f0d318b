import math
import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import sequence
import spice
from measure import MeasureError, crossings, frequency, read_wrdata

FIN = sequence.ILFD_RATIO * sequence.FREF
NCYC = 40
SETTLE = 15  # input cycles before measuring: the self-bias starts at its DC point


def run(vin, tag):
    d = spice.run(f"ilfd_buf_{tag}", spice.deck("ilfd_buf", fin=FIN, vin=vin, ncyc=NCYC))
    t, (vo, vob, vi, ii, idd) = read_wrdata(os.path.join(d, "ilfd_buf.dat"), 5)
    if t[-1] < NCYC / FIN * 0.999:
        raise MeasureError(f"transient ended at {t[-1]:g} s")
    return t, vo, vob, vi, ii, idd


def toggles(t, v, vdd):
    """Rail-to-rail output at the input's frequency over the measured cycles."""
    m = t >= SETTLE / FIN
    if np.max(v[m]) < 0.9 * vdd or np.min(v[m]) > 0.1 * vdd:
        return False
    try:
        f = frequency(t, v, vdd / 2, t_start=SETTLE / FIN)
    except MeasureError:
        return False
    return abs(f / FIN - 1) < 0.01


def duty(t, v, vdd):
    """High time over period, from interpolated crossings over whole cycles."""
    r = crossings(t, v, vdd / 2, rising=True)
    f = crossings(t, v, vdd / 2, rising=False)
    r = r[r >= SETTLE / FIN]
    if len(r) < 10:
        raise MeasureError(f"{len(r)} rising edges: too few for a duty cycle")
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        fa = f[(f > a) & (f < b)]
        if len(fa) != 1:
            raise MeasureError("not one falling edge between two rising ones")
        highs.append((fa[0] - a) / (b - a))
    return 100 * float(np.mean(highs))


def measure():
    vdd = spice.corner()["vdd"]
    figs = {}
    t0, t1 = SETTLE / FIN, NCYC / FIN
    for vin, name in ((0.4, ""), (0.8, "_hi")):
        t, vo, vob, vi, ii, idd = run(vin, f"{int(vin * 1000)}mv")
        if not (toggles(t, vo, vdd) and toggles(t, vob, vdd)):
            raise MeasureError(f"no rail-to-rail output at {vin} V a side")
        figs["duty" + name + "_pct"] = duty(t, vo, vdd)
        figs["duty_b" + name + "_pct"] = duty(t, vob, vdd)
        if not name:
            figs["f_out_mhz"] = frequency(t, vo, vdd / 2, t_start=t0) / 1e6
        m = (t >= t0) & (t <= t1)
        i_ma = -np.trapezoid(idd[m], t[m]) / (t1 - t0) * 1e3
        figs["i_ma"] = max(figs.get("i_ma", 0.0), i_ma)
        if not name:
            w = 2 * math.pi * FIN
            e = np.exp(-1j * w * t[m])
            y = np.trapezoid(-ii[m] * e, t[m]) / np.trapezoid(vi[m] * e, t[m])
            figs["cin_ff"] = y.imag / w * 1e15
            # the in-phase part: the feedback resistor's signal current back into the tank
            figs["rin_kohm"] = 1 / y.real / 1e3 if y.real > 0 else float("inf")
    # smallest swing a side that still toggles: bisection between 10 mV and 400 mV, 7 steps
    lo, hi = 0.01, 0.4
    for k in range(7):
        mid = (lo + hi) / 2
        t, vo, vob, *_ = run(mid, f"search{k}")
        if toggles(t, vo, vdd) and toggles(t, vob, vdd):
            hi = mid
        else:
            lo = mid
    figs["min_in_mv"] = hi * 1e3
    return figs


if __name__ == "__main__":
    spice.main(measure, devices=True)
