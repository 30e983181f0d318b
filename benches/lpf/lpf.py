import math
import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import measure
import sequence
import spice

F_LOW = 1e3
F_HIGH = 1e9
F_POLE = 18e6
# the loop's operating point at 4.5 GHz at tt: band 9, vctrl 0.7 V
NODE_BAND = 9
NODE_VCTRL = 0.7


def lpf_values(tag="lpf_ac"):
    """Run the filter's AC bench and return (R ohm, C1 F, C2 F) of the block itself."""
    d = spice.run(tag, spice.deck("lpf"))
    f, (yre, yim) = measure.read_wrdata(os.path.join(d, "lpf_ac.txt"), 2)
    os.rename(os.path.join(d, "lpf_ac.txt"), os.path.join(d, tag + ".txt"))
    y = yre + 1j * yim

    def y_at(fx):
        k = int(np.argmin(np.abs(f - fx)))
        if abs(f[k] / fx - 1) > 1e-3:
            raise measure.MeasureError(f"no AC point at {fx:g} Hz")
        return y[k], 2 * math.pi * f[k]

    y_lo, w_lo = y_at(F_LOW)
    y_hi, w_hi = y_at(F_HIGH)
    c_tot = y_lo.imag / w_lo
    r, c2 = 1 / y_hi.real, 0.0
    for _ in range(20):
        c1 = c_tot - c2
        # high frequency: 1/(Y - s C2) = R + 1/(s C1)
        c2 = (y_hi.imag - w_hi * c1 / (1 + (w_hi * r * c1) ** 2)) / w_hi
        r = (1 / (y_hi - 1j * w_hi * c2)).real
        # low frequency: Im(Y) = w C2 + w C1 / (1 + (w R C1)^2)
        c1 = (y_lo.imag / w_lo - c2) * (1 + (w_lo * r * c1) ** 2)
        c_tot = c1 + c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise measure.MeasureError(f"filter fit failed: R {r:g}, C1 {c1:g}, C2 {c2:g}")
    return r, c1, c2


PUMP = "Xcp vdd 0 up upb dn dnb hold icp_s0 icp_s1 ib_cp vctrl vlo vhi cp"


def node_capacitance(band=NODE_BAND, vctrl=NODE_VCTRL, tag="lpf_node", pump=True):
    """The vctrl node's capacitance without the filter (F): its current in quadrature with a
    small drive at the pole frequency; with pump false, the VCO's own load on it alone, the
    pump's output moved to a node of its own."""
    text = spice.deck("lpf_node", band=band, v0=vctrl, fm=F_POLE)
    if text.count(PUMP) != 1:
        raise measure.MeasureError(f"benches/lpf/lpf_node.sp has no single line '{PUMP}'")
    if not pump:
        # the pump's output on a node of its own held at v0, its bias as in the loop
        text = text.replace(PUMP, PUMP.replace(" vctrl ", " vctrl_cp ")
                            + f"\nVcp vctrl_cp 0 {vctrl}", 1)
    d = spice.run(tag, text)
    t, (v, i) = measure.read_wrdata(os.path.join(d, "lpf_node.txt"), 2)
    # the varactors' current at f0 and 2 f0 is far larger than the one at the pole: two running
    # means of ten VCO periods take it out (0.6% off at 18 MHz); the fit leaves out the first
    # half period, where the varactor gates' bias settles, and the means' last 5 ns
    n = int(round(10 / (sequence.N * sequence.FREF) / (t[1] - t[0])))
    box = np.ones(n) / n
    i = np.convolve(np.convolve(i, box, "same"), box, "same")
    _, _, c = measure.sine_fit(t, -i, F_POLE, 0.5 / F_POLE, t[-1] - 5e-9, tau=25e-9)
    _, vm, _ = measure.sine_fit(t, v, F_POLE, 0.5 / F_POLE, t[-1] - 5e-9)
    if not (c > 0 and vm > 0):
        raise measure.MeasureError(f"vctrl node: quadrature current {c:g} A at {vm:g} V")
    return c / (vm * 2 * math.pi * F_POLE)


def bench():
    r, c1, c2 = lpf_values()
    c_node = node_capacitance()
    c2_all = c2 + c_node
    return {"r_kohm": r / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
            "c_node_pf": c_node * 1e12, "c2_total_pf": c2_all * 1e12,
            "zero_mhz": 1 / (2 * math.pi * r * c1) / 1e6,
            "pole_mhz": 1 / (2 * math.pi * r * c1 * c2_all / (c1 + c2_all)) / 1e6}


if __name__ == "__main__":
    spice.main(bench, devices=True)
