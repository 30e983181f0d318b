import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches", "lib"))
import sequence  # noqa: E402

if len(sys.argv) < 3:
    sys.exit("usage: lock_tt.py RUN_DIR OUT.png [RUN] (RUN_DIR: bench loop's folder at a corner; RUN names the run)")
run_dir, out = sys.argv[1], sys.argv[2]
run = sys.argv[3] if len(sys.argv) > 3 else ""
runs = [("settle_traces.txt", "settling run: behavioural oscillator, transistor pump and filter"),
        ("phase_step_traces.txt", "phase step, every block in transistors")]
figs = {}
log = os.path.join(run_dir, "command.log")
if os.path.exists(log):
    for line in open(log):
        k, sep, v = line.partition(" = ")
        if sep:
            figs[k.strip()] = v.strip()
for k, v in figs.items():
    print(f"{k} = {v}")

fig, ax = plt.subplots(2, 2, figsize=(9, 5), dpi=100, sharex="col")
for col, (name, label) in enumerate(runs):
    t, vctrl, err = np.loadtxt(os.path.join(run_dir, name), unpack=True)
    # a feedback edge less than a reference period into the run has no whole period of vctrl
    # before it: that edge is left out of both traces
    whole = t >= 1 / sequence.FREF
    t, vctrl, err = t[whole], vctrl[whole], err[whole]
    t = (t - t[0]) * 1e6
    ax[0, col].plot(t, vctrl, lw=1, marker="." if len(t) < 40 else None)
    ax[1, col].plot(t, err * 1e12, lw=1, marker="." if len(t) < 40 else None)
    ax[0, col].set_title(label, fontsize=9)
    ax[1, col].set_xlabel("time from the first feedback edge (us)")
    for a in ax[:, col]:
        a.grid(alpha=0.3)
ax[0, 0].set_ylabel("vctrl, mean of a ref period (V)")
ax[1, 0].set_ylabel("phase error, fb - ref (ps)")
title = f"Hagli loop at {os.path.basename(os.path.normpath(run_dir))}"
if "lock_ppm" in figs and "power_mw" in figs:
    title += (f": lock {float(figs['lock_ppm']):.1f} ppm (settling run), "
              f"{float(figs['power_mw']):.1f} mW (transistors)")
fig.suptitle(title + (f"\n{run}" if run else ""), fontsize=10)
fig.tight_layout()
fig.savefig(out)
print(f"wrote {out}")
