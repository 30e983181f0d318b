import math
import os

import numpy as np

import sequence


class MeasureError(Exception):
    """A figure could not be measured from what the simulation gave."""


class NoOscillation(MeasureError):
    """A waveform that should oscillate gave too few crossings: the oscillator is dead."""


# ngspice output

def read_wrdata(path, nvec):
    """Read an ngspice `wrdata` file of nvec vectors: returns (t, [v1, ..., vn]).

    wrdata writes each vector as a (scale, value) pair of columns; all scales must agree.
    """
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file (the simulation wrote nothing)")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.split()
            if not s:
                continue
            if len(s) != 2 * nvec:
                raise MeasureError(f"{path}:{n}: {len(s)} columns, expected {2 * nvec}")
            try:
                rows.append([float(x) for x in s])
            except ValueError:
                raise MeasureError(f"{path}:{n}: unparsed line: {line.strip()[:60]}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{path}: non-finite values")
    t = a[:, 0]
    return t, [a[:, 2 * k + 1] for k in range(nvec)]


def read_values(path, names):
    """Read 'name = number' lines (ngspice echo/print/meas output) into a dict; every name must be
    present exactly as a finite number."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as f:
        for line in f:
            if "=" not in line:
                continue
            k, _, v = line.partition("=")
            k = k.strip().lower()
            if k in names:
                try:
                    found[k] = float(v.split()[0])
                except (ValueError, IndexError):
                    raise MeasureError(f"{path}: {k}: unparsed value '{v.strip()[:40]}'")
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    for k, v in found.items():
        if not math.isfinite(v):
            raise MeasureError(f"{path}: {k} is not finite")
    return found


# crossings and frequency

def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, level, t_start=0.0, min_cycles=8):
    """Frequency from the interpolated rising crossings after t_start, over a whole number of
    cycles (first to last crossing): never from one period."""
    tc = crossings(t, v, level)
    tc = tc[tc >= t_start]
    if len(tc) < min_cycles + 1:
        raise NoOscillation(f"{len(tc)} rising crossings of {level:g} after {t_start:g} s; "
                            f"need {min_cycles + 1} (no oscillation)")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def frequency_error_ppm(edge_times, f_target, t_from):
    """Absolute frequency error in ppm of a clock, from its edges at or after t_from
    (whole cycles, first to last edge)."""
    e = np.asarray(edge_times, float)
    e = e[e >= t_from]
    if len(e) < 3:
        raise MeasureError(f"{len(e)} edges after {t_from:g} s; too few for a frequency")
    f = (len(e) - 1) / (e[-1] - e[0])
    return abs(f / f_target - 1.0) * 1e6


def injection_locked(out_edges, in_edges, ratio, t_from, periods=200, bound=0.1, ppm=10.0):
    """An injection-locked divider by `ratio` is locked when, over at least `periods` output
    periods from t_from, the phase of its output edges against every ratio-th input edge stays
    within `bound` of an output period of its mean (no slip) and the output's frequency lies within
    `ppm` of the input's over ratio. Returns a dict: ok; slip, the phase's largest excursion from
    its mean in output periods; ppm, the frequency's error; phase, the mean position of an output
    edge in the input's period (0 to 1); periods, the output periods judged; beat, the rate of
    slips (Hz) off lock. Too few output periods, or input edges that are missing, out of order or
    irregular, raise MeasureError."""
    oe = np.asarray(out_edges, float)
    ie = np.asarray(in_edges, float)
    if oe.ndim != 1 or ie.ndim != 1 or not (np.all(np.isfinite(oe)) and np.all(np.isfinite(ie))):
        raise MeasureError("edge times that are not a finite list")
    if np.any(np.diff(oe) <= 0) or np.any(np.diff(ie) <= 0):
        raise MeasureError("edge times out of order")
    oe = oe[oe >= t_from]
    n = len(oe) - 1
    if n < periods:
        raise MeasureError(f"{max(n, 0)} output periods after {t_from:g} s; need {periods}")

    # the input's edges over the window, one before its first output edge to one after its last;
    # a run's last output edge may come after its last input edge
    if len(ie) > 1 and np.count_nonzero(oe > ie[-1]) == 1:
        oe, n = oe[:-1], n - 1
    first = np.searchsorted(ie, oe[0], side="right") - 1
    last = np.searchsorted(ie, oe[-1], side="right")
    if first < 0 or last >= len(ie):
        raise MeasureError(f"{len(ie)} input edges do not cover the output's "
                           f"{oe[0]:g} to {oe[-1]:g} s")
    if n < periods:
        raise MeasureError(f"{n} output periods after {t_from:g} s within the input; "
                           f"need {periods}")
    gaps = np.diff(ie[first:last + 1])
    if np.max(gaps) > 1.01 * np.median(gaps) or np.min(gaps) < 0.99 * np.median(gaps):
        raise MeasureError(f"input periods from {np.min(gaps):g} to {np.max(gaps):g} s: "
                           "input edges missing or garbled")

    # each output edge as a fractional count of input edges; ratio of them an output period
    k = np.searchsorted(ie, oe, side="right") - 1
    count = k + (oe - ie[k]) / (ie[k + 1] - ie[k])
    psi = count - ratio * np.arange(n + 1)
    slip = float(np.max(np.abs(psi - np.mean(psi)))) / ratio
    err = abs(ratio * n / (count[-1] - count[0]) - 1) * 1e6

    # off lock, the slips' rate (Hz): psi steps by one input period a slip, halfway between
    # the phase where it lingers and the next
    rest = psi[np.argmin(np.abs(np.diff(psi)))] % 1.0
    turns = np.floor(psi - rest - 0.5)
    at = np.nonzero(np.diff(turns))[0]
    times = (oe[at] + oe[at + 1]) / 2
    if len(at) >= 2:
        beat = (len(at) - 1) / (times[-1] - times[0])
    else:
        beat = abs(psi[-1] - psi[0]) / (oe[-1] - oe[0])
    return {"ok": bool(slip <= bound and err <= ppm), "slip": slip, "ppm": float(err),
            "phase": float(np.mean(psi) % 1.0), "periods": n, "beat": float(beat)}


def bisect_highest(ok, lo, hi, steps, what):
    """The highest x in [lo, hi] at which ok(x) holds, after `steps` bisections, where ok(lo)
    holds and ok(hi) does not; both ends are checked, and a bracket that does not hold is an
    error (a divider's highest input frequency, say)."""
    if not ok(lo):
        raise MeasureError(f"{what} fails at the bracket's low end, {lo:g}")
    if ok(hi):
        raise MeasureError(f"{what} still holds at {hi:g}: raise the bracket")
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if ok(mid):
            lo = mid
        else:
            hi = mid
    return lo


# searches as the logic makes them

def window_count(f_hz, f_target_hz, cycles=256, phase=0.0):
    """The count that the logic reads in one window: whole feedback cycles in `cycles` reference
    cycles, where the feedback runs at f/f_target of the reference (quantised as the logic counts:
    the window opens `phase` of a feedback cycle after an edge)."""
    return int(math.floor(cycles * f_hz / f_target_hz + phase))


def sar_nearest(count_of, bits, target):
    """The logic's trim and band search: a `bits`-step successive approximation on the code
    (codes count up in frequency), then one window on the untested neighbour; the code whose
    count lies nearest the target wins (the lower code on a tie). count_of(code) returns the
    window's count, or None where nothing oscillates. Returns (code, counts measured, fail):
    fail is set where no oscillation was seen or the answer lies beyond the codes' reach."""
    counts = {}

    def measure(c):
        if c not in counts:
            counts[c] = count_of(c)
        return counts[c]

    code = 0
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        n = measure(trial)
        if n is None:
            return trial, counts, True
        if n <= target:
            code = trial
    # code is now the highest code whose count is at or below the target (or 0)
    for c in (code, code + 1):
        if 0 <= c < (1 << bits):
            if measure(c) is None:
                return c, counts, True
    cands = [c for c in (code, code + 1) if c in counts]
    best = min(cands, key=lambda c: (abs(counts[c] - target), c))
    # beyond reach: the target lies past an end code by more than half of the end step
    top = (1 << bits) - 1
    fail = False
    if best == top and counts[top] < target:
        fail = target - counts[top] > (counts[top] - counts[top - 1]) / 2
    elif best == 0 and counts[0] > target:
        fail = counts[0] - target > (counts[1] - counts[0]) / 2
    return best, counts, fail


# pump figures

def fundamental(t, x, f, t_start):
    """Amplitude (peak) of the component of x at f, over whole periods of f from t_start."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    n = int(math.floor((t[-1] - t_start) * f))
    if n < 1:
        raise MeasureError("less than one period of the fundamental to measure")
    t_end = t_start + n / f
    m = (t >= t_start) & (t <= t_end)
    if np.count_nonzero(m) < 16:
        raise MeasureError("too few samples in the fundamental's window")
    tt, xx = t[m], x[m]
    w = 2 * math.pi * f
    c = np.trapezoid(xx * np.cos(w * tt), tt) * 2 / (t_end - t_start)
    s = np.trapezoid(xx * np.sin(w * tt), tt) * 2 / (t_end - t_start)
    return math.hypot(c, s)


def spur_dbc(i1_amp, z_fref_ohm, kvco_hz_per_v, fref):
    """Reference spur from the pump current's fundamental at fref through the filter impedance
    at fref: V1 = I1 |Z(fref)|, narrowband FM sideband = Kvco V1 / (2 fref)."""
    v1 = i1_amp * z_fref_ohm
    beta_half = kvco_hz_per_v * v1 / (2 * fref)
    if not beta_half > 0:
        raise MeasureError("no ripple or no gain: the spur cannot be computed")
    return 20 * math.log10(beta_half)


def lpf_impedance(f, r, c1, c2):
    """|Z| of the second-order passive filter: (R + 1/sC1) in parallel with 1/sC2."""
    s = 2j * math.pi * f
    z1 = r + 1 / (s * c1)
    z2 = 1 / (s * c2)
    return abs(z1 * z2 / (z1 + z2))


def zero_crossing(xs, ys):
    """The x of zero y by secant on the two points that bracket zero (or the two nearest)."""
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    if len(xs) < 2:
        raise MeasureError("a zero needs two points")
    o = np.argsort(xs)
    xs, ys = xs[o], ys[o]
    for k in range(len(xs) - 1):
        if ys[k] == 0:
            return float(xs[k])
        if ys[k] * ys[k + 1] < 0:
            return float(xs[k] - ys[k] * (xs[k + 1] - xs[k]) / (ys[k + 1] - ys[k]))
    if ys[-1] == 0:
        return float(xs[-1])
    k = int(np.argmin(np.abs(ys)))
    j = k + 1 if k + 1 < len(xs) else k - 1
    if ys[j] == ys[k]:
        raise MeasureError("flat points: no zero")
    return float(xs[k] - ys[k] * (xs[j] - xs[k]) / (ys[j] - ys[k]))


# vco bands

def band_overlap(bands, f_lo=4.40e9, f_hi=4.60e9):
    """Least overlap of adjacent bands, in band steps, among the bands that reach f_lo to f_hi.
    bands: list of (f_min, f_max) in band order, frequency rising with the band. The step is the
    spacing of the bands' centres. Returns the least overlap (negative: a gap)."""
    if len(bands) < 2:
        raise MeasureError("overlap needs two bands or more")
    lo = np.array([b[0] for b in bands], float)
    hi = np.array([b[1] for b in bands], float)
    if np.any(hi <= lo):
        raise MeasureError("a band whose top is not above its bottom")
    ctr = (lo + hi) / 2
    if np.any(np.diff(ctr) <= 0):
        raise MeasureError("bands do not rise with the code")
    worst = None
    for k in range(len(bands) - 1):
        # a pair counts where it touches the span f_lo..f_hi
        if hi[k + 1] < f_lo or lo[k] > f_hi:
            continue
        step = ctr[k + 1] - ctr[k]
        ov = (hi[k] - lo[k + 1]) / step
        worst = ov if worst is None else min(worst, ov)
    if worst is None:
        raise MeasureError("no pair of bands reaches the span")
    return float(worst)


def worst(values, sense):
    """The worst of a list of figures: sense 'max' (a ceiling: the largest is worst) or 'min'."""
    vals = [float(v) for v in values]
    if not vals:
        raise MeasureError("no figures to pick the worst of")
    if any(not math.isfinite(v) for v in vals):
        raise MeasureError("a figure is not finite")
    if sense == "max":
        return max(vals)
    if sense == "min":
        return min(vals)
    raise ValueError(sense)


# device voltages

def mosfet_cards(netlist, cell):
    """The MOSFETs of subcircuit `cell` in a flat netlist text: a list of (name, (d, g, s, b),
    model), and the subcircuit's ports. A MOSFET is an instance whose model name holds 'fet'."""
    ports, devs, inside = None, [], False
    for ln in netlist.splitlines():
        s = ln.split()
        if not s or s[0].startswith("*"):
            continue
        if s[0].lower() == ".subckt" and len(s) > 1:
            inside = s[1].lower() == cell.lower()
            if inside:
                ports = s[2:]
            continue
        if s[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and s[0][0] in "xXmM" and len(s) > 5 and "fet" in s[5].lower():
            devs.append((s[0], tuple(s[1:5]), s[5]))
    if ports is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if not devs:
        raise MeasureError(f"no MOSFETs in subcircuit {cell}")
    return devs, ports


def mosfets(netlist, cell):
    """The MOSFETs of subcircuit `cell` in a flat netlist text: a list of (name, (d, g, s)), and
    the subcircuit's ports."""
    devs, ports = mosfet_cards(netlist, cell)
    return [(name, nodes[:3]) for name, nodes, _ in devs], ports


def pair_drain_currents(netlist, cell, instance, source, gate_of):
    """The drain-current probes of a pair in `cell`, placed as `instance`, found by terminal nets,
    so that an extracted netlist serves too (its devices renumbered, a device of many fingers
    perhaps as many devices, drain and source in either order). gate_of maps each drain net to its
    gate net; a device counts for that drain when its gate is on the gate net and its channel joins
    the drain net to `source`. Returns {drain: [probe]}: the kit's [id] is the current from the
    channel's higher end to its lower whichever end the card names first, so the sum of a side's
    probes is its drain current while that drain stays above `source`."""
    devs, _ = mosfet_cards(netlist, cell)
    found = {drain: [] for drain in gate_of}
    for name, (d, g, s, _b), model in devs:
        d, g, s = d.lower(), g.lower(), s.lower()
        for drain, gate in gate_of.items():
            if g != gate.lower() or {d, s} != {drain.lower(), source.lower()}:
                continue
            inner = name.lower()
            if inner[0] == "x":
                found[drain].append(f"@m.{instance}.{inner}.m{model.lower()}[id]")
            else:
                found[drain].append(f"@m.{instance}.{inner}[id]")
    empty = [d for d, probes in found.items() if not probes]
    if empty:
        raise MeasureError(f"no device of {cell} joins {', '.join(empty)} to {source} with its "
                           f"gate on {', '.join(gate_of[d] for d in empty)}")
    return found


def terminal_nets(netlist, cell, instance, outer, nets):
    """The MOSFETs of `cell`, placed as `instance` with its ports on the nets `outer`: a list of
    (name, indices of its d, g, s in `nets`), `nets` taking each terminal's net that it lacks."""
    found, ports = mosfets(netlist, cell)
    if len(ports) != len(outer):
        raise MeasureError(f"{cell} has ports {ports}; the bench wires {len(outer)}")
    ports = [p.lower() for p in ports]
    out = []
    for name, terms in found:
        idx = []
        for n in (x.lower() for x in terms):
            net = outer[ports.index(n)] if n in ports else f"{instance}.{n}"
            if net not in nets:
                nets.append(net)
            idx.append(nets.index(net))
        out.append((name, idx))
    return out


def peak_device_voltage(terminals, mask=None):
    """The largest voltage between two of drain, gate and source over all devices: terminals is a
    list of (vd, vg, vs) arrays (the bulk's junctions are reverse-biased diodes and left out)."""
    if not terminals:
        raise MeasureError("no devices to take a peak voltage of")
    peak = 0.0
    for vd, vg, vs in terminals:
        vd, vg, vs = (np.asarray(x, float) for x in (vd, vg, vs))
        if mask is not None:
            vd, vg, vs = vd[mask], vg[mask], vs[mask]
        if vd.size == 0 or not (np.all(np.isfinite(vd)) and np.all(np.isfinite(vg))
                                and np.all(np.isfinite(vs))):
            raise MeasureError("a device's terminal voltages are empty or not finite")
        peak = max(peak, float(np.max(np.abs(vd - vg))), float(np.max(np.abs(vg - vs))),
                   float(np.max(np.abs(vd - vs))))
    return peak


# loop responses

def admittance(t, v, i, f, t_start):
    """Complex admittance I/V at f from the components of the current into a node and its
    voltage over whole periods of f from t_start."""
    t = np.asarray(t, float)
    n = int(math.floor((t[-1] - t_start) * f + 1e-9))
    if n < 1:
        raise MeasureError("less than one period of f to measure an admittance")
    m = (t >= t_start) & (t <= t_start + n / f)
    if np.count_nonzero(m) < 16:
        raise MeasureError("too few samples for an admittance")
    w = 2 * math.pi * f
    e = np.exp(-1j * w * t[m])
    v1 = np.trapezoid(np.asarray(v, float)[m] * e, t[m])
    i1 = np.trapezoid(np.asarray(i, float)[m] * e, t[m])
    if abs(v1) == 0:
        raise MeasureError("no voltage at f: no admittance")
    return complex(i1 / v1)


def phase_errors(ref_edges, fb_edges, period):
    """Phase error at the detector, one a feedback edge: the feedback edge less the nearest
    reference edge (positive: feedback late). Every feedback edge must lie within half a period
    of a reference edge. Returns (times of the feedback edges, errors)."""
    r = np.asarray(ref_edges, float)
    fb = np.asarray(fb_edges, float)
    if len(r) < 1 or len(fb) < 1:
        raise MeasureError(f"{len(r)} reference and {len(fb)} feedback edges: no phase error")
    k = np.clip(np.searchsorted(r, fb), 1, len(r) - 1) if len(r) > 1 else np.zeros(len(fb), int)
    near = r[k]
    if len(r) > 1:
        left = r[k - 1]
        near = np.where(np.abs(fb - left) < np.abs(fb - near), left, near)
    err = fb - near
    if np.any(np.abs(err) > period / 2):
        raise MeasureError("a feedback edge lies more than half a period from every reference edge")
    return fb, err


def count_error(slow_edges, fast_edges, ratio):
    """The largest difference from `ratio` of the fast clock's edges counted between consecutive
    slow edges (a divider's output against its input): 0 when every period divides by ratio.
    The slow edges are first moved by one constant to sit half a fast period from the fast
    edges on average, so that a divider's delay near a whole fast period cannot make an edge
    count in the wrong period."""
    s = np.asarray(slow_edges, float)
    f = np.asarray(fast_edges, float)
    if len(s) < 2:
        raise MeasureError(f"{len(s)} divided edges: no period to count")
    if len(f) < 4 or f[1] >= s[0] or f[-2] <= s[-1]:
        raise MeasureError("the input's edges do not cover the divided edges")
    k = np.searchsorted(f, s) - 1
    period = f[k + 1] - f[k]
    phase = np.angle(np.mean(np.exp(2j * np.pi * (s - f[k]) / period))) / (2 * np.pi)
    s = s + (0.5 - phase % 1.0) * float(np.mean(period))
    counts = np.diff(np.searchsorted(f, s))
    return int(np.max(np.abs(counts - ratio)))


def response_figures(t, x, t_from=None, final=None, band=0.05):
    """Peak, peak time and settling time of a response x(t) to a step at t[0]: the peak is the
    largest deviation from the final value at or after t_from (signed); the settling time is the
    last time that the deviation exceeds `band` of the peak's size. The final value is the mean of
    the record's last 10% unless given. The response must settle inside the record."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if len(t) != len(x) or len(t) < 8:
        raise MeasureError(f"{len(t)} times and {len(x)} values: too few or unequal")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("non-finite samples in a response")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("response times do not rise")
    if final is None:
        final = float(np.mean(x[t >= t[0] + 0.9 * (t[-1] - t[0])]))
    d = x - final
    m = t >= (t[0] if t_from is None else t_from)
    if not np.any(m):
        raise MeasureError("no samples after t_from")
    k = int(np.argmax(np.where(m, np.abs(d), -1.0)))
    peak = float(d[k])
    if peak == 0:
        raise MeasureError("a flat response has no peak")
    out = np.nonzero(m & (np.abs(d) > band * abs(peak)))[0]
    last = int(out[-1])
    if last >= len(t) - 1 or t[-1] - t[last] < 0.1 * (t[-1] - t[0]):
        raise MeasureError("the response does not settle inside the record")
    return {"peak": peak, "peak_time": float(t[k] - t[0]), "settling_time": float(t[last + 1] - t[0])}


def largest_relative_error_pct(figures, reference):
    """The largest relative error, in percent, of a response's figures against the reference's
    (peak, peak time and settling time); every reference figure must be non-zero."""
    keys = ("peak", "peak_time", "settling_time")
    for fig in (figures, reference):
        missing = [k for k in keys if k not in fig]
        if missing:
            raise MeasureError(f"missing response figures: {', '.join(missing)}")
    errs = []
    for k in keys:
        a, b = float(figures[k]), float(reference[k])
        if not (math.isfinite(a) and math.isfinite(b)) or b == 0:
            raise MeasureError(f"{k}: {a:g} against {b:g} gives no relative error")
        errs.append(abs(a / b - 1) * 100)
    return max(errs)


def sine_fit(t, x, f, t_from, t_to, tau=None):
    """Least-squares fit of x over [t_from, t_to] to a + b sin(2 pi f t) + c cos(2 pi f t), plus
    d exp(-t / tau) when tau is given (a settling bias). Returns (a, b, c); no whole number of
    periods is needed."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    m = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(m) < 16 or (t_to - t_from) * f < 0.5:
        raise MeasureError("too few samples or less than half a period for a sine fit")
    if not np.all(np.isfinite(x[m])):
        raise MeasureError("non-finite samples in a sine fit")
    w = 2 * math.pi * f
    cols = [np.ones(np.count_nonzero(m)), np.sin(w * t[m]), np.cos(w * t[m])]
    if tau:
        cols.append(np.exp(-(t[m] - t_from) / tau))
    a = np.linalg.lstsq(np.array(cols).T, x[m], rcond=None)[0]
    return float(a[0]), float(a[1]), float(a[2])


def write_traces(path, t, vctrl, ref_up, fb_up, t_ref=None):
    """vctrl, its mean over the reference period before each feedback edge (the pump's pulses
    averaged out), and the phase error at the detector, one row a feedback edge: t_s vctrl_v
    phase_err_s (the columns of the model's closed case). t_ref defaults to 1 / sequence.FREF."""
    if t_ref is None:
        t_ref = 1 / sequence.FREF
    tf, err = phase_errors(ref_up, fb_up, t_ref)
    q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (vctrl[1:] + vctrl[:-1]) / 2)])
    v = (np.interp(tf, t, q) - np.interp(tf - t_ref, t, q)) / t_ref
    np.savetxt(path, np.column_stack([tf, v, err]), header="t_s vctrl_v phase_err_s")
    return tf, v, err


def running_mean(t, x, span):
    """x's mean over span about each point of a grid of span / 2, from its integral, so that a
    trapezoidal solver's alternation from one time point to the next averages out: (grid, mean)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if len(t) != len(x) or len(t) < 2 or not span > 0 or t[-1] - t[0] < 2 * span:
        raise MeasureError(f"{len(t)} times, {len(x)} values: no running mean over {span:g} s")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))) or np.any(np.diff(t) <= 0):
        raise MeasureError("non-finite samples or times that do not rise in a running mean")
    q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)])
    grid = np.arange(t[0] + span / 2, t[-1] - span / 2, span / 2)
    return grid, (np.interp(grid + span / 2, t, q) - np.interp(grid - span / 2, t, q)) / span


def recovery(t, x, t0, final, band=0.1, after=()):
    """A quantity that starts afresh at t0 and settles to final: the time after t0 from which it
    stays within band (a fraction) of final, or None where the record ends outside that band, and
    x / final at each time of after, counted from t0."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if len(t) != len(x) or len(t) < 8:
        raise MeasureError(f"{len(t)} times and {len(x)} values: too few or unequal")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))) or np.any(np.diff(t) <= 0):
        raise MeasureError("non-finite samples or times that do not rise in a recovery")
    if not (math.isfinite(final) and final != 0):
        raise MeasureError(f"no recovery towards a final value of {final:g}")
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"the recovery's start {t0:g} s lies outside the record")
    m = t >= t0
    out = np.nonzero(m & (np.abs(x / final - 1) > band))[0]
    if len(out) and out[-1] == len(t) - 1:
        settled = None
    else:
        settled = float(t[out[-1] + 1] - t0) if len(out) else 0.0
    late = [a for a in after if not 0 <= a <= t[-1] - t0]
    if late:
        raise MeasureError(f"recovery times {late} lie outside the record")
    return settled, [float(np.interp(t0 + a, t, x)) / final for a in after]


def window_margin(t, v, t_from, t_to, lo, hi):
    """How far v stays inside lo to hi over t_from to t_to: the least of v - lo and hi - v,
    negative where it leaves; and v's lowest and highest there."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if len(t) != len(v) or not lo < hi:
        raise MeasureError(f"{len(t)} times, {len(v)} values, window {lo:g} to {hi:g}")
    m = (t >= t_from) & (t <= t_to)
    if t[0] > t_from or t[-1] < t_to or np.count_nonzero(m) < 2:
        raise MeasureError(f"the record does not span {t_from:g} to {t_to:g} s")
    if not np.all(np.isfinite(v[m])):
        raise MeasureError("non-finite samples in the window")
    v_min, v_max = float(np.min(v[m])), float(np.max(v[m]))
    return min(v_min - lo, hi - v_max), v_min, v_max
