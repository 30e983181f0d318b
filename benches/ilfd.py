"""ilfd bench: the divide-by-3 ILFD behind the CML buffer (benches/ilfd.sp).

(a) Free-running frequency of each code in the trim state [R3] (ain = 0: VCO off, CML buffer
    biased, its inputs at vdd).
(b) The trim by the logic's own algorithm [R4]: 3-step successive approximation plus the untested
    neighbour, on counts quantised as the logic counts (256 reference cycles; the target is
    10 x fref plus the injection's pull: benches/sequence.py).
(c) At the trimmed code, driven through the CML buffer at ain per side, the locking range by
    bisection of the input frequency: one transient a step, each with its own settling time;
    locked when the output's phase against every third input edge stays within 10% of an output
    period over the last 50 output cycles (tool notes: bench methods).
Prints trim_code, trim_fail, f_free_mhz, lock_low_ghz, lock_high_ghz, i_ilfd_ma, and the trims
with the reference at 146.7 and 153.3 MHz (trim_code_ref_low, trim_code_ref_high,
trim_reach_fails: second review S3).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import sequence  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

AIN = 0.5             # VCO swing per side at the CML buffer's input, V
F_START = 4.5e9       # the lock search starts here, where the loop runs
SPAN = 0.12           # bisection brackets: 4.5 GHz -+12%
STEPS = 8             # bisection steps each side (0.26% of 4.5 GHz resolution)
T_ON = 15e-9          # injection fully on (benches/ilfd.sp ramps it in from 10 to 15 ns)
T_SETTLE = 35e-9      # settling after the injection is on, before the 50 measured cycles
MIN_AMP = 0.1         # V, differential peak: below it the tank is taken as not oscillating


def run_ilfd(tag, **params):
    """One transient of benches/ilfd.sp; returns t, v(injp)-v(injn), v(tp)-v(tn), i(ILFD)."""
    d = spice.run(tag, spice.deck("ilfd", **params))
    t, (vinj, vtank, _vout, iilfd) = measure.read_wrdata(os.path.join(d, "ilfd.txt"), 4)
    return t, vinj, vtank, iilfd


def amplitude(t, v, t_from):
    m = t >= t_from
    return (np.max(v[m]) - np.min(v[m])) / 2


def ilfd_free_freq(code, tag):
    """Free-running frequency (Hz) of the ILFD at `code` in the trim state [R3], or None where
    the tank does not oscillate. Importable: the loop bench trims with it."""
    t_from = 30e-9
    t, _vinj, vtank, _i = run_ilfd(tag, code=code, ain=0, tstop=60e-9)
    if amplitude(t, vtank, t_from) < MIN_AMP:
        return None
    try:
        return measure.frequency(t, vtank, 0.0, t_start=t_from)
    except MeasureError:
        return None


def locked_at(fin, code, tag):
    """One transient at input fin: (locked, spread, ILFD current in A)."""
    t_meas = T_ON + T_SETTLE
    tstop = t_meas + 52 * 3 / fin
    t, vinj, vtank, iilfd = run_ilfd(tag, code=code, ain=AIN, fin=fin, tstop=tstop)
    if amplitude(t, vtank, t_meas) < MIN_AMP:
        return False, float("inf"), float(np.mean(iilfd[t >= t_meas]))
    in_edges = measure.crossings(t, vinj, 0.0)
    out_edges = measure.crossings(t, vtank, 0.0)
    ok, spread = measure.divider_locked(out_edges, in_edges, 3, bound=0.1, last=50)
    return ok, spread, float(np.mean(iilfd[t >= t_meas]))


def edge(code, f_in, f_out, side):
    """Bisection between a locked input f_in and an unlocked f_out: the last locked frequency."""
    ok, _, _ = locked_at(f_out, code, f"lock_{side}_bound")
    if ok:
        return f_out  # locks even at the bracket's end: the range reaches at least this far
    for k in range(STEPS):
        f = (f_in + f_out) / 2
        ok, _, _ = locked_at(f, code, f"lock_{side}_{k}")
        if ok:
            f_in = f
        else:
            f_out = f
    return f_in


def bench():
    # (a), (b): the trim as the logic makes it, on counts quantised as the logic counts
    free = {}

    def free_freq(code):
        free[code] = ilfd_free_freq(code, f"free_{code}")
        return free[code]

    code, counts, fail = sequence.trim_ilfd(free_freq)
    for c in sorted(free):
        f = free[c]
        print(f"code {c}: f_free " + ("none" if f is None else f"{f / 1e6:.2f} MHz")
              + f", count {counts[c]}", file=sys.stderr)
    figs = {"trim_code": code, "trim_fail": int(fail)}
    if free.get(code) is None:
        raise MeasureError(f"no oscillation at the trimmed code {code}")
    figs["f_free_mhz"] = free[code] / 1e6

    # Second review S3: the same trim with the reference at its extremes, 146.7 and 153.3 MHz
    # (codes already measured in this run are not run again)
    def free_known(c):
        return free[c] if c in free else free_freq(c)

    fails = 0
    for fref, name in ((146.7e6, "trim_code_ref_low"), (153.3e6, "trim_code_ref_high")):
        c_x, _, fail_x = sequence.trim_ilfd(free_known, fref=fref)
        figs[name] = c_x
        fails += int(fail_x)
    figs["trim_reach_fails"] = fails

    # (c) the locking range at the trimmed code, from 4.5 GHz (or 3 f_free if 4.5 does not lock)
    f0 = F_START
    ok, spread, i_lock = locked_at(f0, code, "lock_start")
    if not ok:
        f0 = 3 * free[code]
        ok, spread, i_lock = locked_at(f0, code, "lock_start_3ffree")
    if not ok:
        raise MeasureError(f"code {code}: no lock at 4.5 GHz nor at 3 f_free = {f0 / 1e9:.4f} GHz "
                           f"(phase spread {spread:.2f} output periods)")
    figs["lock_low_ghz"] = edge(code, f0, f0 * (1 - SPAN), "low") / 1e9
    figs["lock_high_ghz"] = edge(code, f0, f0 * (1 + SPAN), "high") / 1e9
    figs["lock_range_pct"] = 100 * (figs["lock_high_ghz"] - figs["lock_low_ghz"]) \
        / (figs["lock_high_ghz"] + figs["lock_low_ghz"])
    figs["i_ilfd_ma"] = i_lock * 1e3
    return figs


if __name__ == "__main__":
    spice.main(bench)
