"""vco bench: the VCO's 16 bands over the vctrl window, loaded by the CML buffer, which drives
the ILFD's injection gates [R8].

Each run is one transient of benches/vco/vco.sp (one band, one vctrl): the frequency of v(tp) - v(tn)
from its interpolated rising zero crossings over the last 16 ns (60 cycles or more), after 5 ns to
settle; the differential peak swing over the last 20 cycles; the VCO's supply current (block and
coil centre tap) averaged after settling.
Every band runs at vctrl = 0.35, 0.85 and 1.35 V (the window's ends [R8] and its middle, the hold
voltage, for the tuning curves). Prints:
  f_low_ghz       band 0 at vctrl 0.35 V
  f_high_ghz      band 15 at vctrl 1.35 V
  overlap_bands   least overlap of adjacent bands that reach 4.40-4.60 GHz, in band steps
  kvco_mhz_per_v  slope at 4.5 GHz: two runs 50 mV either side of the vctrl that gives 4.5 GHz in
                  the band that holds 4.5 GHz nearest the window's middle (tool notes: Kvco)
  swing_v         differential peak swing at that point; swing_min_v the least over all runs
  idd_ma          the VCO's supply current at that point
  vpeak_vco_v     largest voltage between two terminals of a VCO device, in the run of largest swing
                  and in the run of largest swing at vctrl 0.35 V
Writes bands.csv (band, vctrl, f_hz) into the run folder for plots/vco_tuning_tt.py.
vco_freq(band, vctrl, tag) is the per-run measurement that the pump and loop benches import."""
import csv
import os
import sys

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import measure  # noqa: E402
import spice  # noqa: E402

BANDS = 16
WINDOW = (0.35, 0.85, 1.35)   # vctrl: the window's low end, hold voltage, high end [R7, R8]
F_TARGET = 4.5e9
KVCO_STEP = 0.05              # V either side of the 4.5 GHz point
T_SETTLE = 5e-9               # vco.sp: tstop = 21 ns, so 16 ns are measured
MIN_CYCLES = 60
SWING_CYCLES = 20
WORKERS = 3                   # each run on one thread in its own folder
# A run in which nothing oscillates: the loop bench's band search takes it as "no count"
NoOscillation = measure.NoOscillation

# Input of the CML buffer with its wire (the cml_buf block: 21 fF a side plus 6 fF of wire), for
# benches whose cells do not list cml_buf (pump); the vco bench itself always uses the buffer.
BUF_STAND_IN = ["* cml_buf is not among this bench's cells: its input load stands in",
                "Cbuf_inp tp 0 27f", "Cbuf_inn tn 0 27f"]
BUF_LINES = ("Xbuf ", "Xilfd ", "Xicoil ")


def _defines(path, cell, depth=0):
    """Whether the netlist at path (or a file it .includes) defines the subcircuit cell."""
    with open(path) as f:
        text = f.read()
    if f".subckt {cell} " in text.lower():
        return True
    for ln in text.splitlines():
        s = ln.split()
        if depth < 4 and len(s) == 2 and s[0].lower() in (".include", ".inc"):
            inc = os.path.join(os.path.dirname(path), s[1].strip("'\""))
            if os.path.exists(inc) and _defines(inc, cell, depth + 1):
                return True
    return False


def _has_cml_buf():
    return _defines(spice.env("SIGNOFF_NETLIST"), "cml_buf")


def _deck(band, vctrl, **params):
    text = spice.deck("vco", band=band, vctrl=f"{vctrl:.4f}", **params)
    if _has_cml_buf():
        if not _defines(spice.env("SIGNOFF_NETLIST"), "ilfd"):
            raise measure.MeasureError("the bench's cells have cml_buf without the ilfd that loads it")
        return text
    lines = [ln for ln in text.splitlines() if not ln.startswith(BUF_LINES)]
    k = next(i for i, ln in enumerate(lines) if ln.startswith("Xcoil "))
    return "\n".join(lines[:k + 1] + BUF_STAND_IN + lines[k + 1:]) + "\n"


def vco_run(band, vctrl, tag, **params):
    """One transient: returns (frequency Hz, differential peak swing V, supply current A).
    params override the deck's .params (the loop bench's prediction uses its own time step)."""
    d = spice.run(tag, _deck(band, vctrl, **params))
    path = os.path.join(d, tag + ".txt")
    os.replace(os.path.join(d, "vco.txt"), path)
    t, (vp, vn, ivco) = measure.read_wrdata(path, 3)
    if t[-1] < T_SETTLE + 15e-9:
        raise measure.MeasureError(f"{tag}: the run ends at {t[-1]:g} s")
    vd = vp - vn
    try:
        f = measure.frequency(t, vd, 0.0, T_SETTLE, MIN_CYCLES)
    except measure.MeasureError as e:
        raise NoOscillation(f"{tag}: band {band}, vctrl {vctrl:.3f} V: {e}")
    m = t >= t[-1] - SWING_CYCLES / f
    swing = (np.max(vd[m]) - np.min(vd[m])) / 2
    m = t >= T_SETTLE
    idd = abs(np.trapezoid(ivco[m], t[m]) / (t[m][-1] - t[m][0]))
    return float(f), float(swing), float(idd)


def vco_peak(band, vctrl, tag):
    """Largest voltage between two terminals (drain, gate, source) of any VCO device, V."""
    outer = ["vdd_vco", "0", "tp", "tn", "vctrl", "b0", "b1", "b2", "b3", "en", "ib_vco"]
    nets = []
    with open(spice.env("SIGNOFF_NETLIST")) as f:
        devs = measure.terminal_nets(f.read(), "vco", "xvco", outer, nets)
    base = "wrdata vco.txt v(tp) v(tn) i(Vvco)"
    text = _deck(band, vctrl)
    if base not in text:
        raise measure.MeasureError(f"benches/vco/vco.sp has no line '{base}'")
    written = [n for n in nets if n != "0"]
    text = text.replace(base, base + " " + " ".join(f"v({n})" for n in written), 1)
    d = spice.run(tag, text)
    t, v = measure.read_wrdata(os.path.join(d, "vco.txt"), 3 + len(written))
    by_net = dict(zip(written, v[3:]), **{"0": np.zeros_like(t)})
    peak, who = 0.0, ""
    for name, k in devs:
        p = measure.peak_device_voltage([[by_net[nets[j]] for j in k]], t >= T_SETTLE)
        if p > peak:
            peak, who = p, name
    print(f"vco: {who} {peak:.3f} V at band {band}, vctrl {vctrl:.2f} V", file=sys.stderr)
    return peak


def vco_freq(band, vctrl, tag, **params):
    """Frequency (Hz) of the VCO in this band at this vctrl, at the bench's corner."""
    return vco_run(band, vctrl, tag, **params)[0]


def bench():
    pool = spice.pool(WORKERS)
    runs = {(b, v): pool.submit(vco_run, b, v, f"vco_b{b:02d}_v{int(round(v * 100)):03d}")
            for b in range(BANDS) for v in WINDOW}
    rows, bands, swings, points = [], [], [], []
    for b in range(BANDS):
        f = []
        for v in WINDOW:
            fv, sw, _ = runs[(b, v)].result()
            rows.append((b, v, fv))
            f.append(fv)
            swings.append(sw)
            points.append((b, v))
        if not f[0] < f[1] < f[2]:
            raise measure.MeasureError(f"band {b}: f does not rise with vctrl: {f}")
        bands.append(f)
    with open(os.path.join(spice.workdir(), "bands.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vctrl", "f_hz"])
        for b, v, fv in rows:
            w.writerow([b, f"{v:.3f}", f"{fv:.6e}"])
    overlap = measure.band_overlap([(f[0], f[-1]) for f in bands])

    # Kvco at 4.5 GHz, in the band that holds it nearest the window's middle
    cands = [(abs(float(np.interp(F_TARGET, f, WINDOW)) - WINDOW[1]), b,
              float(np.interp(F_TARGET, f, WINDOW)))
             for b, f in enumerate(bands) if f[0] <= F_TARGET <= f[-1]]
    if not cands:
        raise measure.MeasureError("no band reaches 4.5 GHz inside the window")
    _, b45, v45 = min(cands)
    kv_lo = pool.submit(vco_run, b45, v45 - KVCO_STEP, "vco_kvco_lo")
    kv_hi = pool.submit(vco_run, b45, v45 + KVCO_STEP, "vco_kvco_hi")
    # the largest swing, and the largest at the window's low end, where the varactor gates stand
    # highest above vctrl
    b_pk, v_pk = points[int(np.argmax(swings))]
    low = [k for k, (_b, v) in enumerate(points) if v == WINDOW[0]]
    b_lo, v_lo = points[max(low, key=lambda k: swings[k])]
    peaks = [pool.submit(vco_peak, b_pk, v_pk, "vco_peak")]
    if (b_lo, v_lo) != (b_pk, v_pk):
        peaks.append(pool.submit(vco_peak, b_lo, v_lo, "vco_peak_low"))
    (f_lo, sw_lo, i_lo), (f_hi, sw_hi, i_hi) = kv_lo.result(), kv_hi.result()
    kvco = (f_hi - f_lo) / (2 * KVCO_STEP)
    vpeak = max(p.result() for p in peaks)
    pool.shutdown()
    if not kvco > 0:
        raise measure.MeasureError(f"Kvco at band {b45}, {v45:.3f} V is {kvco:g} Hz/V")
    return {
        "f_low_ghz": bands[0][0] / 1e9,
        "f_high_ghz": bands[-1][-1] / 1e9,
        "overlap_bands": overlap,
        "kvco_mhz_per_v": kvco / 1e6,
        "kvco_band": b45,
        "kvco_vctrl_v": v45,
        "swing_v": (sw_lo + sw_hi) / 2,
        "swing_min_v": min(swings),
        "idd_ma": (i_lo + i_hi) / 2 * 1e3,
        "swing_max_v": max(swings),
        "vpeak_vco_v": vpeak,
    }


if __name__ == "__main__":
    spice.main(bench)
