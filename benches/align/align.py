import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import measure  # noqa: E402
import sequence  # noqa: E402
import spice  # noqa: E402

FREF = sequence.FREF
FCLK = sequence.ILFD_RATIO * FREF  # ilfd_buf's output in lock, as align.sp's fclk
PHASES = 8
BISECT = 4               # 1/(8 x 16) of a clock period: 5 ps
TREF0 = 1e-9
TRQ_ON = TREF0 + 0.5 / FREF + 0.5e-9
TRQ_OFF = TREF0 + 5.2 / FREF
# ngspice runs at once, each in its own folder (1 where two corners run side by side)
WORKERS = int(os.environ.get("HAGLI_NGSPICE_WORKERS", "2"))


def closure(phi, tag, folder, full=True):
    """One closure with the clock's rising edges phi after the reference's: returns the first
    feedback edge less the nearest reference edge, the release margin, whether the feedback then
    divides by 30 and whether rst_n followed the request down (None, None for a short run)."""
    vdd = spice.corner()["vdd"]
    text = spice.deck("align", phi=f"{phi:.6e}", **({} if full else {"nref": 2.4}))
    # probed in every bench, so that bench loop takes bench align's runs
    spice.run(tag, text.replace("align_wave.txt", tag + ".txt"), folder, probe=True)
    t, (ref, clk, rst_n, _clk750, fb, _rq) = measure.read_wrdata(os.path.join(folder, tag + ".txt"), 6)
    ref_up = measure.crossings(t, ref, vdd / 2)
    clk_up = measure.crossings(t, clk, vdd / 2)
    fb_up = measure.crossings(t, fb, vdd / 2)
    rel = measure.crossings(t, rst_n, vdd / 2)
    rel = rel[rel > TRQ_ON]
    if len(rel) != 1 or len(fb_up) < 1:
        raise measure.MeasureError(f"phase {phi:g}: {len(rel)} releases, {len(fb_up)} feedback edges")
    err = fb_up[0] - ref_up[np.argmin(np.abs(ref_up - fb_up[0]))]
    margin = clk_up[clk_up > rel[0]][0] - rel[0]
    if not full:
        return err, margin, None, None
    fb_ok = len(fb_up) >= 4 and bool(np.all(np.abs(np.diff(fb_up) * FREF - 1) < 0.02))
    down = measure.crossings(t, rst_n, vdd / 2, rising=False)
    down = down[down > TRQ_OFF]
    reset_ok = len(down) == 1 and down[0] - TRQ_OFF < 1e-9
    return err, margin, fb_ok, reset_ok


def folders():
    out = []
    for k in range(WORKERS):
        d = os.path.join(spice.workdir(), f"worker{k}")
        os.makedirs(d, exist_ok=True)
        out.append(d)
    return out


def sweep(prefix="align"):
    """The closure's first phase error over the clock's phase: (least, greatest, least release
    margin, fb_ok, reset_ok). Importable: the loop bench measures its closure with it."""
    dirs = folders()
    phis = [k / PHASES / FCLK for k in range(PHASES)]
    with ThreadPoolExecutor(WORKERS) as pool:
        res = list(pool.map(lambda k: closure(phis[k], f"{prefix}_phi{k:02d}", dirs[k % WORKERS]),
                            range(PHASES)))
    for phi, r in zip(phis, res):
        print(f"phi {phi * 1e12:6.1f} ps: first error {r[0] * 1e9:+.3f} ns, release margin "
              f"{r[1] * 1e9:.3f} ns", file=sys.stderr)
    errs = [r[0] for r in res]
    margins = [r[1] for r in res]
    # the sampling edge changes where the error falls by about a clock period
    jumps = [k for k in range(PHASES) if errs[(k + 1) % PHASES] - errs[k] < -0.5 / FCLK]
    if len(jumps) != 1:
        raise measure.MeasureError(f"{len(jumps)} jumps of the first error over one clock period")
    k = jumps[0]
    lo, hi = phis[k], phis[k] + 1 / PHASES / FCLK
    e_lo, e_hi = errs[k], errs[(k + 1) % PHASES]
    for n in range(BISECT):
        mid = (lo + hi) / 2
        e, m, _, _ = closure(mid, f"{prefix}_wrap{n}", dirs[0], full=False)
        margins.append(m)
        if e > e_lo - 0.5 / FCLK:
            lo, e_lo = mid, e
        else:
            hi, e_hi = mid, e
    return e_hi, e_lo, min(margins), all(r[2] for r in res), all(r[3] for r in res)


def lost(level, folder):
    """The reference stands still low (level 0) or high (1) with the request low: clk cycles from
    its last edge to rst_n's rise, and whether rst_n stayed low before, the dividers ran, and
    rst_n fell within 1 ns of the reference's return and stayed low."""
    vdd = spice.corner()["vdd"]
    tag = f"align_lost{level}"
    text = spice.deck("align_lost", level=level)
    spice.run(tag, text.replace("align_lost_wave.txt", tag + ".txt"), folder)
    t, (ref, _clk, rst_n, fb) = measure.read_wrdata(os.path.join(folder, tag + ".txt"), 4)
    edges = np.sort(np.concatenate([measure.crossings(t, ref, vdd / 2, rising=r)
                                    for r in (True, False)]))
    gap = np.argmax(np.diff(edges))
    t_last, t_back = edges[gap], edges[gap + 1]
    ups = measure.crossings(t, rst_n, vdd / 2)
    downs = measure.crossings(t, rst_n, vdd / 2, rising=False)
    if len(ups) != 1 or not t_last < ups[0] < t_back:
        raise measure.MeasureError(f"level {level}: rst_n rose {len(ups)} times, not once after "
                                   "the reference stopped")
    fb_up = measure.crossings(t, fb, vdd / 2)
    ran = np.count_nonzero((fb_up > ups[0]) & (fb_up < t_back)) >= 3
    fell = len(downs) == 1 and t_back < downs[0] < t_back + 1e-9
    held = np.max(rst_n[t < t_last]) < vdd / 2
    return (ups[0] - t_last) * FCLK, held and ran and fell


def bench():
    e_min, e_max, margin, fb_ok, reset_ok = sweep()
    (c_low, ok_low), (c_high, ok_high) = [lost(level, folders()[0]) for level in (0, 1)]
    return {"first_err_min_ns": e_min * 1e9, "first_err_max_ns": e_max * 1e9,
            "first_err_worst_ns": max(-e_min, e_max) * 1e9, "release_margin_ns": margin * 1e9,
            "fb_ok": float(fb_ok), "reset_ok": float(reset_ok), "lost_cycles_low": c_low,
            "lost_cycles_high": c_high, "lost_ok": float(ok_low and ok_high)}


if __name__ == "__main__":
    spice.main(bench, devices=True)
