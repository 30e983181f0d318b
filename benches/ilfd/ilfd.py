import math
import os
import sys
import tomllib

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib", "vco")]
import measure  # noqa: E402
import sequence  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from measure import MeasureError  # noqa: E402

SPAN = 0.12           # bisection brackets of edge(): the start frequency -+12%
STEPS = 8             # bisection steps each side (0.26% of 4.5 GHz)
T_ON = 15e-9          # injection fully on (benches/ilfd/ilfd.sp ramps it in from 10 to 15 ns)
# lock-in after the injection is on: 0.04% inside tt's low edge the phase is within 0.001 of an
# output period 26 ns after, and the ILFD alone settles in 10 ns
T_SETTLE = 40e-9
PERIODS = 200         # output periods judged, locked, after settling
T_FREE = 40e-9        # trim-state runs: the free-running frequency measured from 20 ns
FIRST = 0.035         # the first run each side 3.5% from the start, about the range (3.3 to 3.6%)
RES = 5e-4            # each edge between a locked and an unlocked input 0.05% of the start apart
RUNS = 10             # runs at most each side
SHORT = 60            # output periods of a run expected off lock: two slips 0.3% past the edge
MIN_AMP = 0.1         # V, differential peak: below it the tank is taken as not oscillating
CELLS = ("ilfd", "cml_buf")
VECTORS = "v(vinp)-v(vinn) v(tp)-v(tn) v(xilfd.gp)-v(xilfd.gn) i(vilfd) i(vcml)"
VCO_VECTORS = "wrdata vco.txt v(tp) v(tn) i(Vvco)"
_drive = {}


def vco_text(band):
    """Bench vco's deck at this band and the hold voltage, and the bench's cells (vco among
    them) as text."""
    return vco._deck(band, sequence.HOLD_V), open(spice.env("SIGNOFF_NETLIST")).read()


def vco_drive():
    """The VCO, loaded by the buffer and the injection pair as bench vco loads it, at the band
    that the logic's search picks at the hold voltage: its fundamental's differential peak (V),
    its tank's differential resistance (ohm: that peak over the fundamental of the pair's
    half-difference current, which makes up the tank's loss) and its frequency (Hz)."""
    def freq(band):
        text, _ = vco_text(band)
        d = spice.run(f"vco_band{band}", text, probe=True)
        t, (vp, vn, _i) = measure.read_wrdata(os.path.join(d, "vco.txt"), 3)
        return measure.frequency(t, vp - vn, 0.0, vco.T_SETTLE, vco.MIN_CYCLES)

    band, _, fail = sequence.search_band(freq)
    if fail:
        raise MeasureError(f"the band search at the hold voltage fails (band {band})")
    text, netlist = vco_text(band)
    probes = measure.pair_drain_currents(netlist, "vco", "xvco", "tail", {"tp": "tn", "tn": "tp"})
    ids = probes["tp"] + probes["tn"]
    if VCO_VECTORS not in text:
        raise MeasureError(f"benches/vco/vco.sp has no line '{VCO_VECTORS}'")
    text = text.replace(VCO_VECTORS, f"{VCO_VECTORS} " + " ".join(ids), 1)
    text = text.replace("\nrun\n", f"\nsave all {' '.join(ids)}\nrun\n", 1)
    d = spice.run("vco_drive", text, probe=True)
    t, v = measure.read_wrdata(os.path.join(d, "vco.txt"), 3 + len(ids))
    vd = v[0] - v[1]
    f = measure.frequency(t, vd, 0.0, vco.T_SETTLE, vco.MIN_CYCLES)
    by_probe = iter(v[3:])
    i1, i2 = (sum(next(by_probe) for _ in probes[side]) for side in ("tp", "tn"))
    t_from = t[-1] - vco.SWING_CYCLES / f
    swing = measure.fundamental(t, vd, f, t_from)
    r = swing / measure.fundamental(t, (i1 - i2) / 2, f, t_from)
    print(f"vco: band {band} at {sequence.HOLD_V} V, {f / 1e9:.4f} GHz, {swing:.3f} V, "
          f"tank {r:.1f} ohm", file=sys.stderr)
    return swing, r, f


def drive():
    """vco_drive() once a process: the pool's workers measure it for themselves."""
    if not _drive:
        _drive["vco"] = vco_drive()
    return _drive["vco"]


def run_ilfd(tag, extra="", nvec=5, save="", **params):
    """One transient of benches/ilfd/ilfd.sp; returns t and the vectors written to ilfd.txt."""
    text = spice.deck("ilfd", **params)
    if extra:
        text = text.replace(VECTORS, f"{VECTORS} {extra}", 1)
    if save:
        text = text.replace("\nrun\n", f"\nsave all {save}\nrun\n", 1)
    # probed in every bench, so that benches loop and model take bench ilfd's runs
    d = spice.run(tag, text, probe=True)
    return measure.read_wrdata(os.path.join(d, "ilfd.txt"), nvec)


def amplitude(t, v, t_from):
    m = t >= t_from
    return (np.max(v[m]) - np.min(v[m])) / 2


def ilfd_free_freq(code, tag):
    """Trim-state frequency (Hz) of the ILFD at `code`, or None where the tank does not
    oscillate. Importable: the loop bench trims with it."""
    t_from = T_FREE / 2
    t, (_vin, vtank, _vg, _i, _ic) = run_ilfd(tag, code=code, ain=0, tstop=T_FREE)
    if amplitude(t, vtank, t_from) < MIN_AMP:
        return None
    try:
        return measure.frequency(t, vtank, 0.0, t_start=t_from)
    except MeasureError:
        return None


def locked_at(fin, code, tag, extra="", nvec=5, save="", periods=PERIODS, vco_at=None):
    """One transient at input fin, driven as vco_at (vco_drive()'s figures) gives or, without
    it, as drive() measures: a dict with ok (locked: `periods` output periods after settling with
    no slip and a third of the input's frequency), the lock test's figures (slip, ppm, phase,
    beat), the output's frequency and swing, the supply currents, the gates' 3f0 swing, and the
    waveforms."""
    t_meas = T_ON + T_SETTLE
    # 6% over the periods, for an output off lock and slower than a third of the input
    tstop = t_meas + 1.06 * (periods + 1) * 3 / fin
    ain, rvco, _f = vco_at or drive()
    t, v = run_ilfd(tag, extra, nvec, save, code=code, ain=ain, rvco=rvco, fin=fin, tstop=tstop)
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
        r["ok"], r["spread"], r["beat"] = False, float("inf"), float("nan")
        return r
    r.update(measure.injection_locked(measure.crossings(t, vtank, 0.0),
                                      measure.crossings(t, vin, 0.0), 3, t_meas, periods))
    r["spread"] = r["slip"]
    return r


def edge(code, f_in, f_out, side, steps=STEPS, prefix="lock", vco_at=None):
    """Bisection between a locked input f_in and an unlocked f_out: the last locked frequency,
    and the output frequency at the bracket's end (off lock)."""
    r = locked_at(f_out, code, f"{prefix}_{side}_bound", vco_at=vco_at)
    if r["ok"]:
        return f_out, float("nan")  # locks at the bracket's end: the range reaches this far
    f_off = r["f_out"]
    for k in range(steps):
        f = (f_in + f_out) / 2
        if locked_at(f, code, f"{prefix}_{side}_{k}", vco_at=vco_at)["ok"]:
            f_in = f
        else:
            f_out = f
    return f_in, f_off


def edge_estimate(f0, side, beats):
    """The range's edge from the slips' rates of unlocked runs (input Hz to beat Hz): near the
    edge the beat's square falls linearly to zero there, so through the two runs nearest it;
    from one run, with the slope of the locking relation for a range reaching that run from f0,
    beat^2 = 2 |f - f0| |f - edge|."""
    off = sorted(beats, key=lambda f: abs(f - f0))
    f1, b1 = off[0], beats[off[0]]
    if len(off) > 1 and beats[off[1]] > b1:
        f2, b2 = off[1], beats[off[1]]
        return f1 - b1 ** 2 * (f2 - f1) / (b2 ** 2 - b1 ** 2)
    return f1 - (1 if side == "high" else -1) * b1 ** 2 / (2 * abs(f1 - f0))


def range_edge(code, f0, side, vco_at=None):
    """The locked range's edge on one side of a locked input f0: a first run FIRST out, a
    second halfway to the edge that its slips give (both short: a slip shows a run unlocked),
    then whole runs: just past the edge that the two give, then RES further out after a lock
    (twice as far after each further lock), or just short of the edge that the two nearest
    unlocked runs give after none, until a locked and an unlocked input lie within RES of f0.
    Returns the last locked input, the first unlocked one and the runs made."""
    s = 1 if side == "high" else -1
    inside = near = f0  # locked over the whole count; no slip seen
    beats, runs, periods, walk, locks = {}, 0, SHORT, False, 0
    f = f0 * (1 + s * FIRST)
    while runs < RUNS:
        r = locked_at(f, code, f"lock_{side}_{runs}", periods=periods, vco_at=vco_at)
        runs += 1
        print(f"{side} {f / 1e9:.5f} GHz: " + ("locked" if r["ok"] else "unlocked")
              + f" ({periods} periods), slip {r['spread']:.4f} of a period, "
              f"{r.get('ppm', float('nan')):.2f} ppm, beat {r['beat'] / 1e6:.3f} MHz",
              file=sys.stderr)
        if not r["ok"]:
            beats[f] = r["beat"]
        else:
            near = f
            if periods == PERIODS:
                inside = f
        if not beats:
            f = f * (1 + s * FIRST / 3)  # no slip this far out: a third further
            continue
        outside = min(beats, key=lambda x: abs(x - f0))
        if abs(outside - near) <= RES * f0 * (1 + 1e-6):
            if inside == near:
                return inside, outside, runs
            f, periods = near, PERIODS  # no slip in a short run: a lock needs the whole count
            continue
        out = 1 if outside > near else -1
        e = edge_estimate(f0, side, beats)
        if len(beats) == 1:
            # a second unlocked run halfway to the estimate, for the line through two
            f = (outside + e) / 2 if (e - near) * out > 0 else (outside + near) / 2
        elif not walk:
            # the line through two runs far out falls short of the edge by up to 0.1%
            walk = True
            f = e + out * RES * f0 / 2
        elif r["ok"]:
            locks += 1
            f = near + out * RES * f0 * 2 ** (locks - 1)
        else:
            locks = 0
            f = e - out * RES * f0 / 2
        # within the bracket, at least RES/2 from its ends
        lo, hi = sorted((near, outside))
        f = min(max(f, lo + RES * f0 / 2), hi - RES * f0 / 2)
        periods = SHORT if len(beats) < 2 else PERIODS
    raise MeasureError(f"code {code}: no {side} edge within {RES:.2%} of the start after "
                       f"{RUNS} runs (locked up to {inside / 1e9:.5f} GHz)")


def closure_swing():
    """The closure's largest swing of the VCO from 30 times the reference, as a fraction: the
    limit of row closure_swing, which the trim pairs are tested across."""
    with open(os.path.join(spice.ROOT, "signoff", "hagli.limits.toml"), "rb") as f:
        rows = [r for r in tomllib.load(f).get("spec", []) if r.get("name") == "closure_swing"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise MeasureError(f"{len(rows)} rows closure_swing with a max in signoff/hagli.limits.toml")
    return rows[0]["max"] / 100


def trim_picks(free_known, fref):
    """The codes that the trim can pick at reference fref, with its fail flag: the logic's search
    on every outcome of each count it reads, the count's floor or one above (the window opens
    anywhere in a cycle). free_known(code) gives the trim-state frequency in Hz or None."""
    picks = set()

    def walk(phase):
        asked = []

        def count(c):
            asked.append(c)
            f = free_known(c)
            return None if f is None else measure.window_count(
                f, sequence.ILFD_RATIO * fref, sequence.WINDOW, phase.get(c, 0))

        code, _, fail = measure.sar_nearest(count, 3, sequence.ILFD_TRIM_TARGET)
        open_ = [c for c in dict.fromkeys(asked) if c not in phase and free_known(c) is not None]
        if not open_:
            picks.add((code, fail))
            return
        walk({**phase, open_[0]: 0})
        walk({**phase, open_[0]: 1})

    walk({})
    return picks


def trim_intervals(free_known, free, fref_low, fref_high):
    """For each code that the trim picks for some reference in fref_low..fref_high, the lowest and
    highest reference that picks it, and whether a fail flag came with it: {code: (low, high,
    fail)}. The counts change only where a code's count crosses a whole number, so the picks are
    found between those references; free holds the codes measured so far, and free_known measures
    more as the search asks for them."""
    while True:
        known = dict(free)
        cuts = {fref_low, fref_high}
        for f in known.values():
            if f is None:
                continue
            x = sequence.WINDOW * f / sequence.ILFD_RATIO
            cuts.update(x / k for k in range(math.ceil(x / fref_high), math.floor(x / fref_low) + 1))
        cuts = sorted(c for c in cuts if fref_low <= c <= fref_high)
        out = {}
        for a, b in zip(cuts, cuts[1:]):
            for code, fail in trim_picks(free_known, (a + b) / 2):
                lo, hi, flagged = out.get(code, (a, b, False))
                out[code] = (min(lo, a), max(hi, b), flagged or fail)
        if free == known:
            return out


def device_nets():
    """The nets to write for the terminals of the ILFD's and the buffer's MOSFETs, and each
    device's (cell, indices of d, g, s in that list)."""
    inst = {"ilfd": ("xilfd", ["vdd_ilfd", "0", "tp", "tn", "injp", "injn", "c0", "c1", "c2",
                               "trim", "ib_ilfd", "tx_a", "tx_b"]),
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
    inj = measure.pair_drain_currents(netlist, "ilfd", "xilfd", "tx_b", {"tp": "gp", "tn": "gn"})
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
    for fref, name in ((sequence.FREF_LOW, "trim_code_ref_low"),
                       (sequence.FREF_HIGH, "trim_code_ref_high")):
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
    vco_at = drive()
    # the locking range's two chains of runs first, each edge from the slips' rates off lock,
    # bracketed to RES; the locked start and the trim pairs beside them
    pool = spice.pool(3)
    edges = [pool.submit(range_edge, code, f0, side, vco_at) for side in ("low", "high")]
    r = locked_at(f0, code, "lock_start", extra, 5 + len(written) + len(ids), " ".join(ids),
                  vco_at=vco_at)
    if not r["ok"]:
        raise MeasureError(f"code {code}: no lock at 3 f_free = {f0 / 1e9:.4f} GHz "
                           f"(phase spread {r['spread']:.2f} output periods)")
    start = r
    by_net = dict(zip(written, r["v"][5:5 + len(written)]), **{"0": np.zeros_like(r["t"])})
    v = [by_net[n] for n in nets]
    # [id] is the channel's current from its higher end, so a side's drain current takes the sign
    # of its drain against its source
    by_probe = iter(r["v"][5 + len(written):])
    i1, i2, i3, i4 = (sum(next(by_probe) for _ in side) * np.sign(by_net[d] - by_net[s])
                      for side, d, s in zip(sides, ("tp", "tn", "tp", "tn"),
                                            ("xilfd.tail",) * 2 + ("tx_b",) * 2))
    for d, s in (("tp", "xilfd.tail"), ("tp", "tx_b")):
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

    # the codes that the trim picks over the reference's range, each with its references
    intervals = trim_intervals(free_known, free, sequence.FREF_LOW, sequence.FREF_HIGH)
    swing = closure_swing()
    pairs = [(c, side, sequence.N * (lo * (1 - swing) if side == "low" else hi * (1 + swing)))
             for c, (lo, hi, _) in sorted(intervals.items()) for side in ("low", "high")]
    for c in sorted(intervals):
        lo, hi, fail = intervals[c]
        print(f"code {c}: picked for {lo / 1e6:.3f} to {hi / 1e6:.3f} MHz"
              + (" (with the fail flag)" if fail else ""), file=sys.stderr)

    # each picked code at 30 times its lowest reference less the swing and its highest plus it
    with pool:
        tests = [pool.submit(locked_at, f, c, f"pair_{c}_{side}", vco_at=vco_at)
                 for c, side, f in pairs]
        (low, off_low, runs_low), (high, off_high, runs_high) = (x.result() for x in edges)
        results = [x.result() for x in tests]
    failures = 0
    for (c, side, f), r in zip(pairs, results):
        failures += not r["ok"]
        lo, hi, _ = intervals[c]
        print(f"pair code {c} {side}: {f / 1e9:.5f} GHz ({sequence.N} x "
              f"{(lo if side == 'low' else hi) / 1e6:.3f}"
              f" MHz {'-' if side == 'low' else '+'} {100 * swing:.2f}%): "
              + ("locked" if r["ok"] else "unlocked")
              + f", slip {r['spread']:.4f} of a period, {r.get('ppm', float('nan')):.2f} ppm, "
              f"beat {r['beat'] / 1e6:.3f} MHz, swing {r['amp']:.3f} V", file=sys.stderr)
    figs["trim_pair_failures"] = failures
    figs["trim_pair_tests"] = len(pairs)
    figs["trim_pair_code_low"] = min(intervals)
    figs["trim_pair_code_high"] = max(intervals)
    figs["lock_low_ghz"] = low / 1e9
    figs["lock_high_ghz"] = high / 1e9
    figs["unlock_low_ghz"] = off_low / 1e9
    figs["unlock_high_ghz"] = off_high / 1e9
    figs["edge_runs"] = runs_low + runs_high
    figs["lock_centre_ghz"] = (low + high) / 2e9
    figs["lock_range_pct"] = 100 * (high - low) / (high + low)
    figs["centre_offset_pct"] = 100 * ((low + high) / 2 / f0 - 1)
    figs["i_ilfd_ma"] = start["i_ilfd"] * 1e3
    figs["i_cml_ma"] = start["i_cml"] * 1e3
    figs["v_gate_v"] = start["v_gate"]
    figs["v_vco_v"] = start["v_vco"]
    figs["vco_swing_v"], figs["vco_tank_ohm"], f_vco = vco_at
    figs["vco_ghz"] = f_vco / 1e9
    figs["swing_v"] = start["amp"]
    figs["vpeak_ilfd_v"] = peak["ilfd"]
    figs["vpeak_cml_v"] = peak["cml_buf"]
    # injection to oscillator current at f0, and the range that the locking relation gives for it
    m = i_inj / i_osc
    q = spice.corner()["coil_q"]
    figs["i_inj_ratio"] = m
    figs["relation_pct"] = 100 / (2 * q) * m / np.sqrt(1 - m * m) if m < 1 else float("inf")
    return figs


if __name__ == "__main__":
    spice.main(bench, devices=True)
