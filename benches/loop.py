"""Bench loop: Hagli's whole transistor loop at one corner.

As the architecture's sequence would (Logic, steps 2 to 4), at this corner and on the transistors:
trim the ILFD with the VCO off and the CML buffer biased [R3], by the logic's own search on counts
quantised as the logic counts [R4] (benches/sequence.py: the target carries the injection's pull);
search the VCO band with vctrl held at 0.85 V, counting the VCO through the chain (the bench reads
the VCO itself, as the logic does while the ILFD code follows the band); then run the whole
transistor deck (benches/loop.sp) with that band and code, from the vctrl that the band's measured
tuning curve predicts for 4.5 GHz, with a phase-aligned start: a first 40 ns run with the reference
still finds the feedback's first rising edge, and the whole run starts the reference on it.
Acquisition from a random phase is not run here: the ILFD's narrow locking range does not survive
the pump's first kicks (docs/failures.md, "loop"). Prints:
  lock_ppm  frequency error of the 150 MHz feedback over the last 1 us (140 whole periods)
  power_mw  average supply power over the last 1 us (150 reference periods), drivers and the
            clock-spine load included
and the trimmed code, the band, the predicted and the final vctrl, the feedback frequency.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import sequence  # noqa: E402
import spice  # noqa: E402
from ilfd import ilfd_free_freq  # noqa: E402
from vco import vco_freq  # noqa: E402

FREF = sequence.FREF
N = sequence.N
WINDOW = (0.35, 0.85, 1.35)
# 0.3 us to settle from the phase-aligned start, then the 1 us that the rows measure
TSTOP = 1.3e-6
# 22 steps a VCO cycle: trapezoidal integration then runs the tank about 0.5% slow, which the loop
# takes up in vctrl; the prediction of vctrl uses the same step, so the loop starts where it locks
TMAX = "10p"
START_RUN = "40n"


def predict_vctrl(band):
    """vctrl for N x FREF in this band, from its tuning curve at the window's three points, run
    with the loop deck's time step."""
    f = [vco_freq(band, v, f"band{band}_v{v:.2f}", tmax=TMAX) for v in WINDOW]
    target = N * FREF
    if not (min(f) <= target <= max(f)):
        raise measure.MeasureError(f"band {band} spans {min(f)/1e9:.4f}-{max(f)/1e9:.4f} GHz "
                                   f"inside the window: 4.5 GHz is out of its reach")
    return float(np.interp(target, f, WINDOW)), f


def run():
    c = spice.corner()
    code, code_counts, trim_fail = sequence.trim_ilfd(
        lambda k: ilfd_free_freq(k, f"trim_code{k}"))
    if trim_fail:
        raise measure.MeasureError(f"ILFD trim failed: counts {code_counts}")
    band, band_counts, band_fail = sequence.search_band(
        lambda b: vco_freq(b, sequence.HOLD_V, f"band{b}_hold"))
    if band_fail:
        raise measure.MeasureError(f"band search failed: counts {band_counts}")
    vctrl0, curve = predict_vctrl(band)
    print(f"trim counts {code_counts}; band counts {band_counts}", file=sys.stderr)

    params = dict(band=band, code=code, vctrl0=f"{vctrl0:.4f}", tmax=TMAX)
    # First, short run with the reference still: the feedback's first rising edge
    first = spice.deck("loop", tstop=START_RUN, **params)
    first = "\n".join(ln for ln in first.splitlines()
                      if not ln.startswith((".meas tran t_first", ".meas tran t_last",
                                            ".meas tran idd_avg", ".meas tran vctrl_end")))
    spice.run("loop_start", first + "\n")
    t_fb1 = measure.read_values(os.path.join(spice.workdir(), "loop_start.log"), ["t_fb1"])["t_fb1"]
    # The whole run, the reference's first rising edge on the feedback's
    spice.run("loop", spice.deck("loop", tstop=TSTOP, tref0=f"{t_fb1:.6e}", **params))
    d = spice.workdir()
    v = measure.read_values(os.path.join(d, "loop.log"),
                            ["t_first", "t_last", "idd_avg", "vctrl_end"])
    f_fb = 140 / (v["t_last"] - v["t_first"])
    return {
        "trim_code": code,
        "band": band,
        "vctrl0_v": vctrl0,
        "vctrl_end_v": v["vctrl_end"],
        "f_fb_mhz": f_fb / 1e6,
        "lock_ppm": abs(f_fb / FREF - 1) * 1e6,
        "power_mw": -v["idd_avg"] * c["vdd"] * 1e3,
    }


if __name__ == "__main__":
    spice.main(run)
