import math

import numpy as np

BOLTZMANN = 1.380649e-23


class BudgetError(Exception):
    """An input that cannot give a true figure: missing, not finite, or out of its range."""


def need(**values):
    """Every input present, finite and positive; else BudgetError naming it."""
    for k, v in values.items():
        try:
            x = float(v)
        except (TypeError, ValueError):
            raise BudgetError(f"{k}: not a number ({v!r})")
        if not math.isfinite(x) or x <= 0:
            raise BudgetError(f"{k}: {x:g} is not a positive finite number")


# loop

def filter_impedance(f, r, c1, c2):
    """Z(s) = (R + 1/sC1) || 1/sC2 of the second-order passive filter."""
    s = 2j * np.pi * np.asarray(f, float)
    z1 = r + 1 / (s * c1)
    z2 = 1 / (s * c2)
    return z1 * z2 / (z1 + z2)


def vco_memory(f, memory=None):
    """The VCO's gain against its DC gain when the varactors' bias network remembers: a share
    `fast` of a vctrl change at once, the rest through one pole of `tau`,
    fast + (1 - fast) / (1 + s tau). memory: (fast, tau) or None (no memory)."""
    s = 2j * np.pi * np.asarray(f, float)
    if memory is None:
        return np.ones_like(s)
    fast, tau = memory
    need(tau=tau)
    try:
        fast = float(fast)
    except (TypeError, ValueError):
        raise BudgetError(f"memory: the fast share is not a number ({fast!r})")
    if not 0 < fast <= 1:
        raise BudgetError(f"memory: a fast share of {fast:g} lies outside (0, 1]")
    return fast + (1 - fast) / (1 + s * tau)


def open_loop_gain(f, icp, kvco, r, c1, c2, n, delay=0.0, memory=None, lag=0.0):
    """G(s) = Icp/(2 pi) Z(s) 2 pi Kvco M(s) / s / N e^(-s tau) / (1 + s lag): pump, filter,
    VCO with its varactors' memory M, divider, the loop's delay and the injection-locked
    divider's lag. kvco in Hz/V, its DC gain; delay and lag in s."""
    # Gardner, "Charge-Pump Phase-Lock Loops", IEEE Trans. Communications, 1980; the lag from
    # Adler, "A Study of Locking Phenomena in Oscillators", Proc. IRE, 1946
    s = 2j * np.pi * np.asarray(f, float)
    return (icp / (2 * np.pi)) * filter_impedance(f, r, c1, c2) \
        * (2 * np.pi * kvco * vco_memory(f, memory) / s) / n * np.exp(-s * delay) \
        / (1 + s * lag)


def loop_delay(t_ref, t_path):
    """Half a reference period for the detector's sampling, as a zero-order hold, plus the
    feedback path's own propagation."""
    # Hanumolu et al., "Analysis of Charge-Pump Phase-Locked Loops", IEEE Trans. Circuits and
    # Systems I, 2004
    return t_ref / 2 + t_path


def bandwidth(icp, kvco, r, c1, c2, n, delay=0.0, memory=None, lag=0.0, f_lo=1e4, f_hi=1e9):
    """The unity-gain frequency of the open loop, Hz (bisection on log f)."""
    need(icp=icp, kvco=kvco, r=r, c1=c1, c2=c2, n=n)
    vco_memory(f_lo, memory)

    def mag(f):
        return abs(open_loop_gain(f, icp, kvco, r, c1, c2, n, delay, memory, lag))

    if not (mag(f_lo) > 1 > mag(f_hi)):
        raise BudgetError(f"no unity-gain crossing between {f_lo:g} and {f_hi:g} Hz")
    a, b = math.log(f_lo), math.log(f_hi)
    for _ in range(80):
        m = (a + b) / 2
        if mag(math.exp(m)) > 1:
            a = m
        else:
            b = m
    return math.exp((a + b) / 2)


def open_loop_phase_deg(f, r, c1, c2, delay=0.0, memory=None, lag=0.0):
    """Phase of G, unwrapped: two integrators (-180), the zero at 1/(R C1), the pole at
    (C1 + C2)/(R C1 C2), the delay, the memory's pole at 1/tau with its zero at
    1/(fast tau), and the divider's lag."""
    w = 2 * math.pi * f
    m = 0.0
    if memory is not None:
        fast, tau = memory
        m = math.atan(fast * w * tau) - math.atan(w * tau)
    return -180 + math.degrees(math.atan(w * r * c1) - math.atan(w * r * c1 * c2 / (c1 + c2))
                               - w * delay + m - math.atan(w * lag))


def phase_margin(icp, kvco, r, c1, c2, n, delay=0.0, memory=None, lag=0.0):
    """180 degrees plus the open loop's phase at its unity-gain frequency."""
    fc = bandwidth(icp, kvco, r, c1, c2, n, delay, memory, lag)
    return 180 + open_loop_phase_deg(fc, r, c1, c2, delay, memory, lag)


def closed_loop_in(f, icp, kvco, r, c1, c2, n, delay=0.0, memory=None, lag=0.0):
    """|N G (1 + s lag) / (1 + G)|: the reference's, the detector's and the pump's phase at the
    VCO, which comes before the divider's lag."""
    g = open_loop_gain(f, icp, kvco, r, c1, c2, n, delay, memory, lag)
    return np.abs(n * g * (1 + 2j * np.pi * np.asarray(f, float) * lag) / (1 + g))


def closed_loop_vco(f, icp, kvco, r, c1, c2, n, delay=0.0, memory=None, lag=0.0):
    """|1 / (1 + G)|: the VCO's own phase at its output, high-passed by the loop."""
    g = open_loop_gain(f, icp, kvco, r, c1, c2, n, delay, memory, lag)
    return np.abs(1 / (1 + g))


# noise sources, each a one-sided phase PSD in rad^2/Hz

def pump_noise_psd(s_i_on, t_on, t_ref):
    """The pump's current noise reaches vctrl only while a switch is on: its PSD times the duty
    t_on / T_ref. s_i_on in A^2/Hz with both switches on."""
    # Hajimiri, "Noise in Phase-Locked Loops", IEEE Southwest Symposium on Mixed-Signal Design,
    # 2001
    return np.asarray(s_i_on, float) * t_on / t_ref


def pump_phase_psd(s_i, icp):
    """A current noise at the pump's output referred to the detector's input phase:
    S_phi = S_i (2 pi / Icp)^2."""
    # Gardner, "Charge-Pump Phase-Lock Loops"
    return np.asarray(s_i, float) * (2 * math.pi / icp) ** 2


def reference_phase_psd(floor_dbc):
    """A white single-sideband floor L in dBc/Hz as a one-sided phase PSD: S_phi = 2 L."""
    return 2 * 10 ** (floor_dbc / 10)


def edge_jitter_phase_psd(sigma_edge, f_edge):
    """White, independent edge jitter sigma once a period at f_edge as a phase PSD at f_edge:
    (2 pi f_edge)^2 2 sigma^2 / f_edge, flat to f_edge / 2 (a sampled white sequence)."""
    return (2 * math.pi * f_edge) ** 2 * 2 * sigma_edge ** 2 / f_edge


def edge_jitter(c_switched, slew, temp_k):
    """Jitter of a CMOS edge from the thermal noise on its switched capacitance:
    sqrt(kT/C) / slew rate."""
    # Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators", IEEE JSSC, August 2006
    need(c_switched=c_switched, slew=slew, temp_k=temp_k)
    return math.sqrt(BOLTZMANN * temp_k / c_switched) / slew


def resistor_vctrl_psd(f, r, c1, c2, temp_k):
    """The filter resistor's 4kTR at vctrl, divided by the filter with the pump open:
    v = v_R (1/sC2) / (R + 1/sC1 + 1/sC2)."""
    s = 2j * np.pi * np.asarray(f, float)
    h = (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))
    return 4 * BOLTZMANN * temp_k * r * np.abs(h) ** 2


def vctrl_phase_psd(f, s_v, kvco):
    """A voltage noise on vctrl as the VCO's free-running phase: S_phi = (Kvco / f)^2 S_v."""
    return (kvco / np.asarray(f, float)) ** 2 * s_v


def vco_phase_noise(f, f0, h, s_white, s_flicker):
    """The VCO's free-running phase PSD from its impulse sensitivity.
    h[k]: the timing shift per unit differential charge (s/C) at phase k/K of the cycle;
    s_white[k]: the white differential noise current (A^2/Hz) at that phase's bias;
    s_flicker[k][j]: its flicker excess at offset f[j]. A white, cyclostationary source gives
    w0^2 <h^2 S> / (2 pi f)^2; a flicker source, slow against the cycle, w0^2 <h sqrt(S)>^2 /
    (2 pi f)^2 (the ISF's mean, c0, converts it)."""
    # Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC,
    # February 1998
    f = np.asarray(f, float)
    h = np.asarray(h, float)
    sw = np.asarray(s_white, float)
    sf = np.asarray(s_flicker, float)
    if h.ndim != 1 or sw.shape != h.shape or sf.shape != (len(h), len(f)):
        raise BudgetError("vco_phase_noise: h, s_white and s_flicker do not match in shape")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(sw)) and np.all(np.isfinite(sf))):
        raise BudgetError("vco_phase_noise: a value is not finite")
    w0 = 2 * math.pi * f0
    white = np.mean(h ** 2 * sw)
    flicker = np.mean(h[:, None] * np.sqrt(np.clip(sf, 0, None)), axis=0) ** 2
    return w0 ** 2 * (white + flicker) / (2 * math.pi * f) ** 2


def integrated_jitter(f, s_phi, f_carrier, f1=1e4, f2=40e6):
    """rms jitter in s from a one-sided phase PSD at f_carrier, integrated f1 to f2 (trapezoid
    on log-spaced points): sqrt(integral S_phi df) / (2 pi f_carrier)."""
    f = np.asarray(f, float)
    s = np.asarray(s_phi, float)
    if f.shape != s.shape or len(f) < 2:
        raise BudgetError("integrated_jitter: f and S_phi differ in length or are too short")
    if not (np.all(np.isfinite(s)) and np.all(s >= 0)):
        raise BudgetError("integrated_jitter: a PSD value is negative or not finite")
    if f[0] > f1 * (1 + 1e-9) or f[-1] < f2 * (1 - 1e-9):
        raise BudgetError(f"integrated_jitter: {f[0]:g}-{f[-1]:g} Hz does not span "
                          f"{f1:g}-{f2:g} Hz")
    m = (f >= f1 * (1 - 1e-9)) & (f <= f2 * (1 + 1e-9))
    return math.sqrt(np.trapezoid(s[m], f[m])) / (2 * math.pi * f_carrier)


def offsets(f1=1e4, f2=40e6, per_decade=50):
    """Log-spaced offset frequencies, f1 and f2 included."""
    n = int(round(math.log10(f2 / f1) * per_decade)) + 1
    return np.logspace(math.log10(f1), math.log10(f2), n)


def phase_noise_by_source(p, f=None):
    """Each source's phase PSD at the VCO (rad^2/Hz, one-sided) over f, through the loop.
    p holds: icp, kvco, r, c1, c2, n, delay, memory (or None), lag, t_ref, temp_k, s_pump_on
    (array over f), t_on, vco (array over f: free-running phase PSD), ref_floor_dbc, sigma_fb
    (feedback path's edge jitter at fref), sigma_out (output path's edge jitter at f_out), n_out
    (VCO / output)."""
    if f is None:
        f = offsets()
    loop = dict(icp=p["icp"], kvco=p["kvco"], r=p["r"], c1=p["c1"], c2=p["c2"], n=p["n"],
                delay=p["delay"], memory=p.get("memory"), lag=p.get("lag", 0.0))
    h_in = closed_loop_in(f, **loop) ** 2
    h_vco = closed_loop_vco(f, **loop) ** 2
    f_ref = 1 / p["t_ref"]
    src = {
        "pump": pump_phase_psd(pump_noise_psd(p["s_pump_on"], p["t_on"], p["t_ref"]),
                               p["icp"]) * h_in,
        "vco": np.asarray(p["vco"], float) * h_vco,
        "reference": reference_phase_psd(p["ref_floor_dbc"]) * h_in,
        "dividers": edge_jitter_phase_psd(p["sigma_fb"], f_ref) * h_in
        + edge_jitter_phase_psd(p["sigma_out"], f_ref * p["n"] / p["n_out"]) * p["n_out"] ** 2,
        "resistor": vctrl_phase_psd(f, resistor_vctrl_psd(f, p["r"], p["c1"], p["c2"],
                                                          p["temp_k"]), p["kvco"])
        * np.abs(vco_memory(f, loop["memory"])) ** 2 * h_vco,
    }
    return f, src
