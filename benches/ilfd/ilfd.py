import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import measure  # noqa: E402
import sequence  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

# the VCO's differential peak swing at 4.5 GHz, bench vco at each corner (swing_v: 0.983, 0.959,
# 1.095); at any other corner (the crossings of make crossings) bench vco's swing_v there, in
# $VCO_SWING_V
VCO_SWING = {"tt": 0.99, "ss_hot": 0.95, "ff_cold": 1.10}
SPAN = 0.12           # bisection brackets: the start frequency -+12%
STEPS = 8             # bisection steps each side (0.26% of 4.5 GHz)
T_ON = 15e-9          # injection fully on (benches/ilfd/ilfd.sp ramps it in from 10 to 15 ns)
T_SETTLE = 35e-9      # settling after the injection is on, before the 50 measured cycles
MIN_AMP = 0.1         # V, differential peak: below it the tank is taken as not oscillating
CELLS = ("ilfd", "cml_buf")
VECTORS = "v(vinp)-v(vinn) v(tp)-v(tn) v(xilfd.gp)-v(xilfd.gn) i(vilfd) i(vcml)"


def ain():
    c = spice.corner()["name"]
    if c in VCO_SWING:
        return VCO_SWING[c]
    v = os.environ.get("VCO_SWING_V")
    if not v:
        raise MeasureError(f"no VCO swing known at corner {c}: give bench vco's swing_v there "
                           "in $VCO_SWING_V")
    return float(v)


def run_ilfd(tag, extra="", nvec=5, save="", **params):
    """One transient of benches/ilfd/ilfd.sp; returns t and the vectors written to ilfd.txt."""
    text = spice.deck("ilfd", **params)
    if extra:
        text = text.replace(VECTORS, f"{VECTORS} {extra}", 1)
    if save:
        text = text.replace("\nrun\n", f"\nsave all {save}\nrun\n", 1)
    d = spice.run(tag, text)
    return measure.read_wrdata(os.path.join(d, "ilfd.txt"), nvec)


def amplitude(t, v, t_from):
    m = t >= t_from
    return (np.max(v[m]) - np.min(v[m])) / 2


def ilfd_free_freq(code, tag):
    """Trim-state frequency (Hz) of the ILFD at `code`, or None where the tank does not
    oscillate. Importable: the loop bench trims with it."""
    t_from = 30e-9
    t, (_vin, vtank, _vg, _i, _ic) = run_ilfd(tag, code=code, ain=0, tstop=60e-9)
    if amplitude(t, vtank, t_from) < MIN_AMP:
        return None
    try:
        return measure.frequency(t, vtank, 0.0, t_start=t_from)
    except MeasureError:
        return None


def locked_at(fin, code, tag, extra="", nvec=5, save=""):
    """One transient at input fin: a dict with locked, spread, the output's frequency and swing,
    the supply currents, the gates' 3f0 swing, and the waveforms."""
    t_meas = T_ON + T_SETTLE
    tstop = t_meas + 52 * 3 / fin
    t, v = run_ilfd(tag, extra, nvec, save, code=code, ain=ain(), fin=fin, tstop=tstop)
    vin, vtank, vg, iilfd, icml = v[:5]
    m = t >= t_meas
    r = {"t": t, "v": v, "m": m, "amp": amplitude(t, vtank, t_meas),
         "i_ilfd": float(np.mean(iilfd[m])), "i_cml": float(np.mean(icml[m])),
         "v_gate": amplitude(t, vg, t_meas), "v_vco": amplitude(t, vin, t_meas)}
    try:
        r["f_out"] = measure.frequency(t, vtank, 0.0, t_start=t_meas)
    except MeasureError:
        r["f_out"] = float("nan")
    if r["amp"] < MIN_AMP:
        r["ok"], r["spread"] = False, float("inf")
        return r
    ok, spread = measure.divider_locked(measure.crossings(t, vtank, 0.0),
                                        measure.crossings(t, vin, 0.0), 3, bound=0.1, last=50)
    r["ok"], r["spread"] = ok, spread
    return r


def edge(code, f_in, f_out, side, steps=STEPS, prefix="lock"):
    """Bisection between a locked input f_in and an unlocked f_out: the last locked frequency,
    and the output frequency at the bracket's end (off lock)."""
    r = locked_at(f_out, code, f"{prefix}_{side}_bound")
    if r["ok"]:
        return f_out, float("nan")  # locks at the bracket's end: the range reaches this far
    f_off = r["f_out"]
    for k in range(steps):
        f = (f_in + f_out) / 2
        if locked_at(f, code, f"{prefix}_{side}_{k}")["ok"]:
            f_in = f
        else:
            f_out = f
    return f_in, f_off


def device_nets():
    """The nets to write for the terminals of the ILFD's and the buffer's MOSFETs, and each
    device's (cell, indices of d, g, s in that list)."""
    inst = {"ilfd": ("xilfd", ["vdd_ilfd", "0", "tp", "tn", "injp", "injn", "c0", "c1", "c2",
                               "trim", "ib_ilfd"]),
            "cml_buf": ("xcml", ["vdd_cml", "0", "vinp", "vinn", "injp", "injn", "vdd", "ib_cml"])}
    with open(spice.env("SIGNOFF_NETLIST")) as f:
        netlist = f.read()
    nets, devs = [], []
    for cell in CELLS:
        x, outer = inst[cell]
        for name, idx in measure.terminal_nets(netlist, cell, x, outer, nets):
            devs.append((cell, name, idx))
    return nets, devs


def pair_probes():
    """The drain-current probes of the core pair (drain tp, drain tn) and the injection pair
    (drain tp, drain tn), found in the bench's netlist by their terminal nets."""
    with open(spice.env("SIGNOFF_NETLIST")) as f:
        netlist = f.read()
    core = measure.pair_drain_currents(netlist, "ilfd", "xilfd", "tail", {"tp": "tn", "tn": "tp"})
    inj = measure.pair_drain_currents(netlist, "ilfd", "xilfd", "tail_i", {"tp": "gp", "tn": "gn"})
    return core["tp"], core["tn"], inj["tp"], inj["tn"]


def bench():
    # the trim as the logic makes it, on counts quantised as the logic counts
    free = {}

    def free_freq(code):
        free[code] = ilfd_free_freq(code, f"free_{code}")
        return free[code]

    code, counts, fail = sequence.trim_ilfd(free_freq)
    figs = {"trim_code": code, "trim_fail": int(fail)}
    if free.get(code) is None:
        raise MeasureError(f"no oscillation at the trimmed code {code}")
    figs["f_free_mhz"] = free[code] / 1e6

    # the same trim with the reference at its extremes
    def free_known(c):
        return free[c] if c in free else free_freq(c)

    fails = 0
    for fref, name in ((146.7e6, "trim_code_ref_low"), (153.3e6, "trim_code_ref_high")):
        c_x, _, fail_x = sequence.trim_ilfd(free_known, fref=fref)
        figs[name] = c_x
        fails += int(fail_x)
    figs["trim_reach_fails"] = fails
    for c in sorted(free):
        f = free[c]
        print(f"code {c}: f_free " + ("none" if f is None else f"{f / 1e6:.2f} MHz"),
              file=sys.stderr)

    # the locked start at 3 f_free, with every device's terminals written for their peak voltage
    # and the drain currents of the core and injection pairs, a side each
    nets, devs = device_nets()
    f0 = 3 * free[code]
    sides = pair_probes()
    ids = [p for side in sides for p in side]
    written = [n for n in nets if n != "0"]
    extra = " ".join(f"v({n})" for n in written) + " " + " ".join(ids)
    r = locked_at(f0, code, "lock_start", extra, 5 + len(written) + len(ids), " ".join(ids))
    if not r["ok"]:
        raise MeasureError(f"code {code}: no lock at 3 f_free = {f0 / 1e9:.4f} GHz "
                           f"(phase spread {r['spread']:.2f} output periods)")
    by_net = dict(zip(written, r["v"][5:5 + len(written)]), **{"0": np.zeros_like(r["t"])})
    v = [by_net[n] for n in nets]
    # [id] is the channel's current from its higher end, so a side's drain current takes the sign
    # of its drain against its source
    by_probe = iter(r["v"][5 + len(written):])
    i1, i2, i3, i4 = (sum(next(by_probe) for _ in side) * np.sign(by_net[d] - by_net[s])
                      for side, d, s in zip(sides, ("tp", "tn", "tp", "tn"),
                                            ("xilfd.tail",) * 2 + ("xilfd.tail_i",) * 2))
    for d, s in (("tp", "xilfd.tail"), ("tp", "xilfd.tail_i")):
        print(f"{d} above {s}: at least {np.min((by_net[d] - by_net[s])[r['m']]):.3f} V",
              file=sys.stderr)
    t_from = r["t"][r["m"]][0]
    i_osc = measure.fundamental(r["t"], i1 - i2, f0 / 3, t_from)
    i_inj = measure.fundamental(r["t"], i3 - i4, f0 / 3, t_from)
    peak = {c: 0.0 for c in CELLS}
    for cell, name, idx in devs:
        p = measure.peak_device_voltage([[v[k] for k in idx]], r["m"])
        if p > peak[cell]:
            peak[cell] = p
            print(f"{cell}: {name} {p:.3f} V", file=sys.stderr)

    # the locking range by bisection of the input
    low, f_off_low = edge(code, f0, f0 * (1 - SPAN), "low")
    high, f_off_high = edge(code, f0, f0 * (1 + SPAN), "high")
    figs["lock_low_ghz"] = low / 1e9
    figs["lock_high_ghz"] = high / 1e9
    figs["lock_centre_ghz"] = (low + high) / 2e9
    figs["lock_range_pct"] = 100 * (high - low) / (high + low)
    figs["centre_offset_pct"] = 100 * ((low + high) / 2 / f0 - 1)
    off = [f for f in (f_off_low, f_off_high) if np.isfinite(f)]
    if not off:
        raise MeasureError("the range reaches both bracket ends: no off-lock frequency measured")
    figs["f_inj_free_mhz"] = float(np.mean(off)) / 1e6
    figs["i_ilfd_ma"] = r["i_ilfd"] * 1e3
    figs["i_cml_ma"] = r["i_cml"] * 1e3
    figs["v_gate_v"] = r["v_gate"]
    figs["v_vco_v"] = r["v_vco"]
    figs["swing_v"] = r["amp"]
    figs["vpeak_ilfd_v"] = peak["ilfd"]
    figs["vpeak_cml_v"] = peak["cml_buf"]
    # injection to oscillator current at f0, and the range that the locking relation gives for it
    m = i_inj / i_osc
    q = spice.corner()["coil_q"]
    figs["i_inj_ratio"] = m
    figs["relation_pct"] = 100 / (2 * q) * m / np.sqrt(1 - m * m) if m < 1 else float("inf")
    return figs


if __name__ == "__main__":
    spice.main(bench)
