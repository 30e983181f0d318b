import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib", "ilfd", "vco")]
import ilfd  # noqa: E402
import measure  # noqa: E402
import sequence  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from measure import MeasureError  # noqa: E402

# the blocks around the ILFD in the trim state, from the bench's cells or their schematics
AROUND = ("bias", "cml_buf", "ilfd_buf")
CODES = 8
F_REF_LOW, F_REF_HIGH, F_NOM = 146.7e6, 153.3e6, sequence.ILFD_RATIO * sequence.FREF
RATIO = 10
T_FROM = 30e-9        # settled: the tank's amplitude and frequency are checked over what follows
TSTOP = 60e-9
SETTLED_AMP = 0.02    # the two halves of the measured span agree within 2% in amplitude
SETTLED_F = 5e-4      # and within 0.05% in frequency


def around():
    """The include lines of the blocks around the ILFD that the bench's cells do not list."""
    netlist = spice.env("SIGNOFF_NETLIST")
    missing = [c for c in AROUND if not vco._defines(netlist, c)]
    if missing:
        print(f"{', '.join(missing)} not among the bench's cells: their schematics",
              file=sys.stderr)
    return "\n".join(f".include {os.path.join(spice.ROOT, 'blocks', c + '.spice')}"
                     for c in missing)


def envelope(t, v):
    """Peak of |v| in each cycle between rising crossings: (times, peaks)."""
    tc = measure.crossings(t, v, 0.0)
    k = np.searchsorted(t, tc)
    return tc[1:], np.array([np.max(np.abs(v[a:b])) for a, b in zip(k[:-1], k[1:])])


def free_run(code):
    """Frequency (Hz), differential peak swing, start time to 90% of it (s) and supply current
    (A) of the ILFD alone at this code in the trim state."""
    text = spice.before_end(spice.deck("ilfd_alone", code=code, tstop=TSTOP), around())
    d = spice.run(f"code{code}", text)
    path = os.path.join(d, f"code{code}.txt")
    os.replace(os.path.join(d, "ilfd_alone.txt"), path)
    t, (vd, _vp, _vn, idd) = measure.read_wrdata(path, 4)
    if t[-1] < TSTOP * 0.999:
        raise MeasureError(f"code {code}: the run ends at {t[-1]:g} s")
    swing = ilfd.amplitude(t, vd, T_FROM)
    if swing < ilfd.MIN_AMP:
        raise measure.NoOscillation(f"code {code}: {swing * 1e3:.1f} mV differential after "
                                    f"{T_FROM * 1e9:.0f} ns, no oscillation")
    mid = (T_FROM + TSTOP) / 2
    first = (t >= T_FROM) & (t < mid)
    halves_f = [measure.frequency(t[first], vd[first], 0.0),
                measure.frequency(t[t >= mid], vd[t >= mid], 0.0)]
    halves_a = [ilfd.amplitude(t[first], vd[first], T_FROM), ilfd.amplitude(t, vd, mid)]
    if (abs(halves_f[1] / halves_f[0] - 1) > SETTLED_F
            or abs(halves_a[1] / halves_a[0] - 1) > SETTLED_AMP):
        raise MeasureError(f"code {code}: not settled after {T_FROM * 1e9:.0f} ns "
                           f"(halves {halves_f[0] / 1e6:.2f} and {halves_f[1] / 1e6:.2f} MHz, "
                           f"{halves_a[0]:.3f} and {halves_a[1]:.3f} V)")
    f = measure.frequency(t, vd, 0.0, t_start=T_FROM)
    te, pk = envelope(t, vd)
    start = te[np.nonzero(pk >= 0.9 * swing)[0][0]]
    m = t >= T_FROM
    i_dd = float(np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0]))
    return f, swing, start, i_dd


def bench():
    figs, f, swings, starts, currents = {}, [], [], [], []
    # the eight codes at once, each run in its worker's own folder
    with spice.pool(CODES) as pool:
        runs = list(pool.map(free_run, range(CODES)))
    for code, (fc, swing, start, i_dd) in enumerate(runs):
        print(f"code {code}: {fc / 1e6:.2f} MHz, {swing:.3f} V peak, 90% at "
              f"{start * 1e9:.1f} ns, {i_dd * 1e3:.3f} mA", file=sys.stderr)
        f.append(fc)
        swings.append(swing)
        starts.append(start)
        currents.append(i_dd)
        figs[f"f_code{code}_mhz"] = fc / 1e6
    f_low, f_high = min(f), max(f)
    figs["reach_margin_pct"] = 100 * min(RATIO * F_REF_LOW - f_low,
                                         f_high - RATIO * F_REF_HIGH) / F_NOM
    steps = 100 * np.diff(f) / np.array(f[:-1])
    figs["step_min_pct"] = float(np.min(steps))
    figs["step_max_pct"] = float(np.max(steps))
    figs["swing_min_v"] = min(swings)
    figs["start_max_ns"] = max(starts) * 1e9
    figs["i_ilfd_ma"] = float(np.mean(currents)) * 1e3
    return figs


if __name__ == "__main__":
    spice.main(bench)
