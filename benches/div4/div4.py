import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
from measure import MeasureError, crossings, frequency, read_wrdata  # noqa: E402
from sequence import FREF  # noqa: E402
from spice import corner, deck, main, run  # noqa: E402

F_IN = FREF                      # the reference and fb
NCYC = 60                        # input cycles simulated (as in div4.sp)
RESETS = ((0, 1.25), (7.6, 9.25))  # rst_n low, in input cycles (as in div4.sp)
SETTLE = 10                      # input cycles before measuring frequency and current
NEXT = {0b00: 0b01, 0b01: 0b11, 0b11: 0b10, 0b10: 0b00}  # {q1 q0} Gray steps


def measure():
    vdd = corner()["vdd"]
    d = run("div4", deck("div4", fin=F_IN, ncyc=NCYC))
    t, (clk, q0, q1, rst_n, idd) = read_wrdata(os.path.join(d, "div4_wave.txt"), 5)
    idd = -idd
    f_out = frequency(t, q0, vdd / 2, t_start=SETTLE / F_IN)

    # state {q1 q0} sampled at each falling clk edge, half a cycle after the rising edge it follows
    n = np.arange(1, NCYC)
    ts = (n + 0.5) / F_IN
    b0 = np.interp(ts, t, q0) > vdd / 2
    b1 = np.interp(ts, t, q1) > vdd / 2
    state = (b1.astype(int) << 1) | b0.astype(int)
    in_reset = np.array([any(a <= k + 0.5 <= b for a, b in RESETS) for k in n])
    gray_ok = bool(np.all(state[in_reset] == 0))
    for k in range(len(n) - 1):
        if not in_reset[k + 1] and not in_reset[k]:
            gray_ok &= NEXT[state[k]] == state[k + 1]
        elif in_reset[k] and not in_reset[k + 1]:
            # the edge after a release either has not come yet (still 00) or gave 01
            gray_ok &= state[k + 1] in (0b00, 0b01)
    # no extra edges: each output crosses vdd/2 as often as the sampled states change it
    m = t >= ts[0]
    for v, bit in ((q0, b0), (q1, b1)):
        edges = len(crossings(t[m], v[m], vdd / 2)) + len(crossings(t[m], v[m], vdd / 2, False))
        gray_ok &= edges == np.count_nonzero(np.diff(bit.astype(int)))
        gray_ok &= v[m].min() < 0.1 * vdd and v[m].max() > 0.9 * vdd
    # the count did run: at least 8 whole Gray cycles after the last reset
    if np.count_nonzero(np.diff(b0.astype(int)) == 1) < 8:
        raise MeasureError("div4: fewer than 8 rising edges of q0")

    # supply current over whole q0 periods after settling
    up = crossings(t, q0, vdd / 2)
    up = up[up >= SETTLE / F_IN]
    w = (t >= up[0]) & (t <= up[-1])
    i_avg = np.trapezoid(idd[w], t[w]) / (t[w][-1] - t[w][0])
    return {"f_out_mhz": f_out / 1e6, "gray_ok": float(gray_ok), "i_ma": i_avg * 1e3}


if __name__ == "__main__":
    main(measure, devices=True)
