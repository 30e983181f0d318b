import math

import numpy as np


class FitError(Exception):
    """What the benches gave cannot give the parameter: too few points, a garbled file."""


def read_params(path):
    """A parameter file as a dict of floats; a line that is not `name number` is an error."""
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.split("#", 1)[0].split()
            if not s:
                continue
            if len(s) != 2:
                raise FitError(f"{path}:{n}: expected 'name value', got '{line.strip()[:60]}'")
            try:
                v = float(s[1])
            except ValueError:
                raise FitError(f"{path}:{n}: {s[0]}: unparsed value '{s[1]}'")
            if not math.isfinite(v):
                raise FitError(f"{path}:{n}: {s[0]} is not finite")
            if s[0] in out:
                raise FitError(f"{path}:{n}: {s[0]} given twice")
            out[s[0]] = v
    return out


def write_params(path, params, comments=()):
    """Write the parameters in the file's own format, comments first."""
    with open(path, "w") as f:
        for c in comments:
            f.write(f"# {c}\n")
        for k, v in params.items():
            if not math.isfinite(float(v)):
                raise FitError(f"{k} is not finite")
            f.write(f"{k} {float(v):.6g}\n")


def slope_at(x, y, x0):
    """dy/dx at x0 from the two measured points that bracket it (or the nearest two)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    o = np.argsort(x)
    x, y = x[o], y[o]
    k = int(np.clip(np.searchsorted(x, x0) - 1, 0, len(x) - 2))
    return float((y[k + 1] - y[k]) / (x[k + 1] - x[k]))


def node_capacitance(f, y_imag, f_at):
    """C = Im(Y) / w at the sweep point nearest f_at (within 1%)."""
    f = np.asarray(f, float)
    k = int(np.argmin(np.abs(f - f_at)))
    if abs(f[k] / f_at - 1) > 0.01:
        raise FitError(f"no AC point near {f_at:g} Hz")
    c = float(y_imag[k]) / (2 * math.pi * f[k])
    if not c > 0:
        raise FitError(f"node capacitance {c:g} F is not positive")
    return c


def psd_at(f, density, f_at):
    """A noise density (ngspice's onoise_spectrum, units/sqrt(Hz)) as a PSD (units^2/Hz) at
    f_at, interpolated on log f."""
    f = np.asarray(f, float)
    s = np.asarray(density, float) ** 2
    if not (f[0] <= f_at <= f[-1]):
        raise FitError(f"{f_at:g} Hz lies outside the noise sweep {f[0]:g}-{f[-1]:g} Hz")
    return np.exp(np.interp(np.log(f_at), np.log(f), np.log(np.maximum(s, 1e-300))))


def kick_shifts(t_cross, t_kicks, period, skip=2):
    """Timing shift of an oscillator's crossings at each kick: a least-squares fit of every
    crossing time to n T + c_segment, one offset a segment between kicks (the first `skip`
    crossings after each kick left out, while the amplitude recovers). Returns c_k - c_(k-1)
    for each kick, in s (positive: later crossings)."""
    tc = np.asarray(t_cross, float)
    tk = np.asarray(t_kicks, float)
    n = np.rint((tc - tc[0]) / period).astype(int)
    if np.any(np.diff(n) != 1):
        raise FitError("crossings are not one a period: a cycle was lost or doubled")
    seg = np.searchsorted(tk, tc)  # 0: before the first kick, k: after kick k - 1
    keep = np.ones(len(tc), bool)
    for k, t in enumerate(tk):
        after = np.nonzero(tc > t)[0][:skip]
        keep[after] = False
    nseg = len(tk) + 1
    counts = np.bincount(seg[keep], minlength=nseg)
    if np.any(counts < 2):
        raise FitError(f"a segment between kicks holds fewer than 2 crossings: {counts.tolist()}")
    a = np.zeros((np.count_nonzero(keep), nseg + 1))
    a[:, 0] = n[keep]
    a[np.arange(a.shape[0]), 1 + seg[keep]] = 1
    coef, *_ = np.linalg.lstsq(a, tc[keep], rcond=None)
    return np.diff(coef[1:])


def kick_phases(t_cross, t_kicks, period):
    """Phase of each kick in the cycle (0 to 1) from the last crossing before it."""
    tc = np.asarray(t_cross, float)
    out = []
    for t in t_kicks:
        before = tc[tc <= t]
        if not len(before):
            raise FitError(f"a kick at {t:g} s comes before the first crossing")
        out.append(((t - before[-1]) / period) % 1.0)
    return np.array(out)


def isf_on_grid(phases, shifts_per_charge, k_grid):
    """The timing shift per charge on k_grid phases (j / k_grid), periodic interpolation, made
    antisymmetric by half a cycle: the tank is symmetric, so a differential kick half a cycle
    later is the same kick mirrored."""
    ph = np.asarray(phases, float) % 1.0
    h = np.asarray(shifts_per_charge, float)
    o = np.argsort(ph)
    ph, h = ph[o], h[o]
    grid = np.arange(k_grid) / k_grid
    hg = np.interp(grid, ph, h, period=1.0)
    hs = np.interp((grid + 0.5) % 1.0, ph, h, period=1.0)
    return (hg - hs) / 2


def ilfd_lag(f_lo, f_hi):
    """1 / omega_L (s): an injection-locked divider's output phase follows a third of its
    input's through a first-order lag whose rate is the locking half-range at the output, from
    the locked input range f_lo to f_hi."""
    # Adler, "A Study of Locking Phenomena in Oscillators", Proc. IRE, June 1946
    if not f_hi > f_lo > 0:
        raise FitError(f"a locked range of {f_lo:g} to {f_hi:g} Hz gives no lag")
    return 1 / (2 * math.pi * (f_hi - f_lo) / 6)
