import os
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, "benches", d) for d in ("lib", "ilfd", "loop", "vco")]
OUT = os.path.join(ROOT, "build", "whole_loop")
RUN = os.path.join(OUT, "tt")
CONFIG = "signoff/hagli.toml"
CORNER = "tt"
CYCLES = int(sys.argv[1]) if len(sys.argv) > 1 else 195
LOCK_WINDOW_S = 1e-6


def signoff_env():
    """The tt corner's header as signoff writes it (from the divide-by-4's bench, seconds long)
    and every cell of bench loop in one netlist, in the variables that signoff sets for it."""
    ref = os.path.join(OUT, "signoff")
    header = os.path.join(ref, "spec", "div4", CORNER, "header.spice")
    if not os.path.exists(header):
        r = subprocess.run(["signoff", "sim", CONFIG, "div4", "--corner", CORNER, "--out", ref],
                           cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            sys.exit(f"signoff sim div4 failed:\n{r.stdout}{r.stderr}")
    with open(os.path.join(ROOT, CONFIG), "rb") as f:
        cfg = tomllib.load(f)
    with open(os.path.join(ROOT, "signoff/hagli.limits.toml"), "rb") as f:
        c = {c["name"]: c for c in tomllib.load(f)["corner"]}[CORNER]
    cells = next(b for b in cfg["bench"] if b["name"] == "loop")["cell"]
    os.makedirs(RUN, exist_ok=True)
    netlist = os.path.join(RUN, "cells.spice")
    with open(netlist, "w") as f:
        f.write("* The cells of bench loop\n")
        for cell in cells:
            f.write(open(os.path.join(ROOT, "blocks", cell + ".spice")).read() + "\n")
    os.environ.update(
        TMPDIR="/tmp", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", PDK="sky130A",
        SPICE_USERINIT_DIR=os.path.join(ref, "spice"), SIGNOFF_CORNER=CORNER,
        SIGNOFF_PROCESS=c["process"], SIGNOFF_VDD=str(c["vdd"]), SIGNOFF_TEMP=str(float(c["temp"])),
        SIGNOFF_RES=c.get("res", "typ"), SIGNOFF_CAP=c.get("cap", "typ"), SIGNOFF_HBT="typ",
        SIGNOFF_SEED="", SIGNOFF_DIR=RUN, SIGNOFF_NETLIST=netlist, SIGNOFF_HEADER=header,
        **{f"SIGNOFF_{k.upper()}": str(v) for k, v in c.get("params", {}).items()})


def main():
    signoff_env()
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
    start_err = (-1.0 if 3 * f_free > loop.N * loop.FREF else 1.0) * loop.START_ERR_MIN
    start, _, _ = loop.transistor_starts("whole", band, code, vctrl0, kvco)
    span = CYCLES * loop.T_REF
    text, t_ref = loop.step_deck("whole", band, code, start, start_err, span)
    loop.spice.run("whole", text)
    r = loop.step_run(RUN, "whole", t_ref, span)

    vdd = loop.spice.corner()["vdd"]
    _, err = measure.phase_errors(r["ref_up"], r["fb_up"], loop.T_REF)
    t_end = r["t"][-1]
    figs = dict(band=band, code=code, vctrl0_v=start["vctrl0"], f_vco_start_ghz=start["f_vco"] / 1e9,
                start_err_ns=start_err * 1e9, cycles=len(r["fb_up"]),
                vco_count_err=measure.count_error(r["fb_up"], r["vco_up"], loop.N),
                ilfd_divides=float(loop.ilfd_divides(r)),
                err_min_ps=float(np.min(err)) * 1e12, err_end_ps=float(err[-1]) * 1e12)
    if t_end - t_ref > LOCK_WINDOW_S:
        figs["lock_ppm"] = measure.frequency_error_ppm(r["fb_up"], loop.FREF,
                                                       t_end - LOCK_WINDOW_S)
        figs["power_mw"] = loop.power_mw(r["t"], r["idd"], t_end - LOCK_WINDOW_S, t_end, vdd)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
