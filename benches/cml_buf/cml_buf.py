import math
import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import sequence
import spice
from measure import MeasureError, read_wrdata


def fourier(t, x, f, t0, t1):
    """Complex amplitude of x at f over [t0, t1] (a whole number of periods)."""
    m = (t >= t0) & (t <= t1)
    w = 2 * math.pi * f
    return np.trapezoid(x[m] * np.exp(-1j * w * t[m]), t[m]) * 2 / (t1 - t0)


def one(fin, tag="", **over):
    ncyc = 30
    d = spice.run(f"cml_buf_{fin / 1e9:.1f}g{tag}",
                  spice.deck("cml_buf", fin=fin, ncyc=ncyc, **over))
    t, (vp, vn, vi, ii, idd, vib) = read_wrdata(os.path.join(d, "cml_buf.dat"), 6)
    t1 = ncyc / fin
    t0 = t1 - 20 / fin  # last 20 cycles, after 10 to settle
    if t[-1] < t1 * 0.999:
        raise MeasureError(f"transient ended at {t[-1]:g} s, before {t1:g} s")
    m = (t >= t0) & (t <= t1)
    vd = vp - vn
    swing = (np.max(vd[m]) - np.min(vd[m])) / 2
    vcm = np.trapezoid((vp + vn)[m] / 2, t[m]) / (t1 - t0)
    i_ma = -np.trapezoid(idd[m], t[m]) / (t1 - t0) * 1e3
    # current into the input: ngspice's i(V) flows into the source's + node, so negate it
    y = fourier(t, -ii, fin, t0, t1) / fourier(t, vi, fin, t0, t1)
    cin_ff = y.imag / (2 * math.pi * fin) * 1e15
    vib_v = np.mean(vib[m])
    return swing, vcm, i_ma, cin_ff, vib_v


def measure():
    s45, _, _, _, _ = one(sequence.N * sequence.FREF)
    s46, vcm, i_ma, cin_ff, vib_v = one(4.6e9)
    # en = 0 (bias and buffer): the tail's gate pulled to vss, the supply current should vanish
    _, _, i_off_ma, _, _ = one(4.6e9, "_off", en_v=0)
    return {"swing_v": s46, "swing_4g5_v": s45, "vcm_out_v": vcm, "i_ma": i_ma,
            "cin_ff": cin_ff, "vib_v": vib_v, "i_off_ua": i_off_ma * 1e3}


if __name__ == "__main__":
    spice.main(measure, devices=True)
