import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import spice
from measure import MeasureError, read_values, read_wrdata

NAMES = ("cp", "vco", "cml", "ilfd", "buf")
NOMINAL_UA = {"cp": 20, "vco": 100, "cml": 100, "ilfd": 100, "buf": 20}
TEN, TOFF = 100e-9, 2.2e-6    # the step run's en edges (benches/bias/bias.sp)
SETTLE_PCT = 2.0              # settle_ns: every output stays within this of its settled value


def transient(tag, window, **params):
    """Run the deck; return the waveforms, and the supply and output currents (uA) averaged over
    window = (t0, t1)."""
    d = spice.run(tag, spice.deck("bias", **params))
    t, v = read_wrdata(os.path.join(d, "tran.txt"), 6)
    w = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(w) < 10:
        raise MeasureError(f"{tag}: too few samples in the settled window")
    isup_ua = -np.mean(v[0][w]) * 1e6
    ib_ua = {n: np.mean(v[k + 1][w]) * 1e6 for k, n in enumerate(NAMES)}
    return d, t, v, isup_ua, ib_ua


def started(ib_ua):
    low = [n for n in NAMES if ib_ua[n] < 0.5 * NOMINAL_UA[n]]
    if low:
        raise MeasureError(f"{', '.join('ib_' + n for n in low)} below half nominal: "
                           f"the bias did not start")


def time_to_90(t, i_vco, t_from, t_to, final_ua):
    """First time after t_from at which ib_vco reaches 90% of its settled value."""
    hit = np.nonzero((t > t_from) & (t < t_to) & (i_vco * 1e6 >= 0.9 * final_ua))[0]
    if len(hit) == 0:
        raise MeasureError("ib_vco never reaches 90% of its settled value")
    return (t[hit[0]] - t_from) * 1e9


def settle_time(t, v, ib_ua, t_from, t_to):
    """Time after t_from from which every output stays within SETTLE_PCT of its settled value
    up to t_to."""
    span = (t > t_from) & (t < t_to)
    out = np.zeros(np.count_nonzero(span), bool)
    for k, n in enumerate(NAMES):
        out |= np.abs(v[k + 1][span] * 1e6 / ib_ua[n] - 1) * 100 > SETTLE_PCT
    if out[-1]:
        raise MeasureError("an output is still moving at the end of the settled window")
    last = np.nonzero(out)[0]
    return (t[span][last[-1] + 1] - t_from) * 1e9 if len(last) else 0.0


def measure():
    figs = {}
    # en up at 100 ns and down at 2.2 us, on a steady supply
    d, t, v, isup_ua, ib_ua = transient("bias_step", (1.9e-6, 2.15e-6), ten=TEN, toff=TOFF)
    started(ib_ua)
    for n in NAMES:
        figs[f"ib_{n}_ua"] = ib_ua[n]
    figs["core_ua"] = isup_ua - sum(ib_ua.values())
    figs["startup_ns"] = time_to_90(t, v[2], TEN, TOFF, ib_ua["vco"])
    figs["settle_ns"] = settle_time(t, v, ib_ua, TEN, 2.15e-6)
    # off: the largest output current while en = 0, before the step and after en falls
    off = ((t > 50e-9) & (t < 90e-9)) | (t > TOFF + 0.5e-6)
    figs["off_ua"] = max(np.max(np.abs(v[k + 1][off])) for k in range(5)) * 1e6
    figs["off_core_ua"] = np.max(np.abs(v[0][t > TOFF + 0.5e-6])) * 1e6

    # icp * r: the pump's 20x copy of ib_cp times a 12 kohm res_high_po (w = 0.69) and the
    # lpf's own w = 1.41 resistor
    r = read_values(os.path.join(d, "bias_step.log"), ["r12k_ohm", "rlpf_ohm"])
    figs["r12k_kohm"] = r["r12k_ohm"] / 1e3
    figs["icp_r_v"] = 20 * ib_ua["cp"] * 1e-6 * r["r12k_ohm"]
    figs["icp_rlpf_v"] = 20 * ib_ua["cp"] * 1e-6 * r["rlpf_ohm"]

    # compliance: each output of the second instance swept from 0.4 to 1.0 V, its largest
    # departure from its current at 0.7 V
    vo, iq = read_wrdata(os.path.join(d, "dc.txt"), 5)
    mid = int(np.argmin(np.abs(vo - 0.7)))
    figs["compliance_pct"] = max(np.max(np.abs(i / i[mid] - 1)) for i in iq) * 100

    # power-up: vdd ramps in 1 us with en tied to it
    d, t, v, isup_ua, ib_ua = transient("bias_powerup", (2.8e-6, 3.0e-6), vdd0=0, tramp="1u",
                                        ten=0, toff=1)
    started(ib_ua)
    figs["powerup_ib_vco_ua"] = ib_ua["vco"]
    figs["powerup_ns"] = time_to_90(t, v[2], 0.0, 3e-6, ib_ua["vco"])
    return figs


if __name__ == "__main__":
    spice.main(measure, devices=True)
