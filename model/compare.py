"""The loop model against the transistor loop: the model's closed-loop traces from a start
(band, code, vctrl0, phase error), and the peak, peak time and settling time of a response."""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_REF = 1 / 150e6
SETTLE_TOL = 0.05   # settled: within 5% of the peak deviation from the final value
# model/sim.py's names for the closed case's start
START_NAMES = {"band": "closed_band", "code": "closed_code", "vctrl0": "closed_vctrl0_v",
               "phase_err": "closed_phase_err_ns", "tstop": "closed_us"}


class CompareError(Exception):
    """A trace or a run that cannot give the figures."""


def closed_traces(params, band, code, vctrl0, phase_err, out_dir, tstop=None):
    """Run `model/sim.py --case closed` from the start and return (t_s, vctrl_v, phase_err_s)
    from out_dir/closed.txt. params: the fitted parameter file of the corner; phase_err in s
    (feedback after reference > 0), tstop in s."""
    sets = {START_NAMES["band"]: int(band), START_NAMES["code"]: int(code),
            START_NAMES["vctrl0"]: f"{vctrl0:.6g}",
            START_NAMES["phase_err"]: f"{phase_err * 1e9:.6g}"}
    if tstop is not None:
        sets[START_NAMES["tstop"]] = f"{tstop * 1e6:.6g}"
    cmd = [sys.executable, os.path.join(ROOT, "model", "sim.py"), "--params", params,
           "--case", "closed", "--out", out_dir]
    for k, v in sets.items():
        cmd += ["--set", f"{k}={v}"]
    os.makedirs(out_dir, exist_ok=True)
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    if r.returncode != 0:
        raise CompareError(f"model/sim.py --case closed: exit {r.returncode}: "
                           f"{(r.stderr or r.stdout).strip()[-300:]}")
    return read_closed(os.path.join(out_dir, "closed.txt"))


def read_closed(path):
    """closed.txt: columns t_s vctrl_v phase_err_s (# comments, a header line allowed)."""
    if not os.path.exists(path):
        raise CompareError(f"{path}: no such file")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.split("#", 1)[0].split()
            if not s or re.match(r"^[A-Za-z_]", s[0]):
                continue
            if len(s) != 3:
                raise CompareError(f"{path}:{n}: {len(s)} columns, expected 3")
            try:
                rows.append([float(x) for x in s])
            except ValueError:
                raise CompareError(f"{path}:{n}: unparsed line: {line.strip()[:60]}")
    a = np.array(rows)
    if len(a) < 10 or not np.all(np.isfinite(a)) or np.any(np.diff(a[:, 0]) <= 0):
        raise CompareError(f"{path}: too few rows, non-finite values or time not rising")
    return a[:, 0], a[:, 1], a[:, 2]


def response_figures(t, x, t_avg=T_REF):
    """Peak deviation from the final value (signed), its time, and the settling time (the last
    time the deviation exceeds SETTLE_TOL of the peak), on x averaged over one reference period
    (the transistor trace's ripple out). The final value is the mean of the last tenth."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if len(t) < 10 or t[-1] - t[0] < 10 * t_avg:
        raise CompareError("a trace shorter than ten reference periods")
    grid = np.arange(t[0], t[-1], t_avg / 20)
    xi = np.interp(grid, t, x)
    k = 20
    xs = np.convolve(xi, np.ones(k) / k, mode="valid")
    ts = grid[: len(xs)] + t_avg / 2
    final = float(np.mean(xs[int(0.9 * len(xs)):]))
    dev = xs - final
    i = int(np.argmax(np.abs(dev)))
    peak = float(dev[i])
    if peak == 0:
        raise CompareError("a flat trace: no response")
    out = np.nonzero(np.abs(dev) > SETTLE_TOL * abs(peak))[0]
    settle = float(ts[out[-1]] - t[0])
    if out[-1] >= int(0.9 * len(xs)):
        raise CompareError("the response has not settled inside the trace")
    return {"peak": peak, "peak_time": float(ts[i] - t[0]), "settle_time": settle}


def response_error_pct(model, transistor):
    """The largest relative error of the model's peak, peak time and settling time against the
    transistors', in percent. model, transistor: (t, x) pairs."""
    a = response_figures(*model)
    b = response_figures(*transistor)
    errs = []
    for k in ("peak", "peak_time", "settle_time"):
        if b[k] == 0:
            raise CompareError(f"transistor {k} is zero")
        errs.append(abs(a[k] - b[k]) / abs(b[k]) * 100)
    if not all(math.isfinite(e) for e in errs):
        raise CompareError("an error is not finite")
    return max(errs), a, b
