"""The whole transistor loop at tt, once and outside CI (make whole-loop): bench loop's trim, band
search and start, then every block in transistors for 1.3 us from the closure's +0.5 ns error.
Prints lock_ppm over the last 1 us, the ILFD's hold (three VCO periods in each of its periods),
the phase error at the detector along the way and the power over the last 1 us.
Usage: python3 benches/whole_loop/whole_loop.py [CYCLES]   (195 reference cycles, 1.3 us, unless given)"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib", "ilfd", "loop", "step_compare", "vco")]
import step_compare  # noqa: E402

CYCLES = int(sys.argv[1]) if len(sys.argv) > 1 else 195
LOCK_WINDOW_S = 1e-6


def main():
    step_compare.RUN = os.path.join(step_compare.OUT, "whole_tt")
    step_compare.signoff_env()
    import ilfd
    import loop
    import measure
    import sequence
    from vco import vco_freq

    code, _, trim_fail = sequence.trim_ilfd(lambda k: ilfd.ilfd_free_freq(k, f"trim_code{k}"))
    f_free = ilfd.ilfd_free_freq(code, "trim_state")
    band, _, band_fail = sequence.search_band(
        lambda b: vco_freq(b, sequence.HOLD_V, f"band{b}_hold"))
    if trim_fail or band_fail:
        sys.exit(f"trim or band search failed (code {code}, band {band})")
    vctrl0, _, k1, k2 = loop.tuning_fit(band)
    kvco = k1 + 2 * k2 * (vctrl0 - 0.85)
    start_err = (-1.0 if 3 * f_free > loop.N * loop.FREF else 1.0) * step_compare.START_ERR
    start = loop.transistor_start("whole", band, code, vctrl0, kvco)
    t, ref, fb, vctrl, idd, tref0, tstop, _ = loop.transistor_run(
        "whole", band, code, start, start_err, CYCLES)

    vdd = loop.spice.corner()["vdd"]
    ref_up = measure.crossings(t, ref, vdd / 2)
    fb_up = measure.crossings(t, fb, vdd / 2)
    fb_in = fb_up[fb_up > tref0 - loop.T_REF / 2]
    _, err = measure.phase_errors(ref_up, fb_in, loop.T_REF)
    held, f_vco = loop.ilfd_in_run("whole", tref0, CYCLES)
    figs = dict(band=band, code=code, vctrl0_v=start[0], f_vco_start_ghz=start[1] / 1e9,
                start_err_ns=start_err * 1e9, cycles=len(fb_in),
                ilfd_held=float(held), f_vco_min_ghz=float(np.min(f_vco)) / 1e9,
                f_vco_max_ghz=float(np.max(f_vco)) / 1e9,
                err_min_ps=float(np.min(err)) * 1e12, err_end_ps=float(err[-1]) * 1e12)
    if tstop - tref0 > LOCK_WINDOW_S:
        figs["lock_ppm"] = measure.frequency_error_ppm(fb_in, loop.FREF, tstop - LOCK_WINDOW_S)
        figs["power_mw"] = loop.power_mw(t, idd, tstop - LOCK_WINDOW_S, tstop, vdd)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
