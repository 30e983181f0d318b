import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

if len(sys.argv) < 3:
    sys.exit("usage: model_vs_transistor_tt.py RUN_DIR OUT.png [RUN] (RUN_DIR: bench loop's folder at a corner; RUN names the run)")
run_dir, out = sys.argv[1:3]
run = sys.argv[3] if len(sys.argv) > 3 else ""
figs = {}
for line in open(os.path.join(run_dir, "command.log")):
    k, sep, v = line.partition(" = ")
    if sep:
        figs[k.strip()] = float(v)

fig, ax = plt.subplots(2, 2, figsize=(9, 5.6), dpi=90, sharex=True)
steps = [("phase_step", "phase step, feedback {:+.2f} ns at the start"),
         ("freq_step", "frequency step, vctrl started 50 mV high")]
for col, (tag, title) in enumerate(steps):
    tr = np.loadtxt(os.path.join(run_dir, f"{tag}_traces.txt"))
    # a step that the bench could not compare has no model traces: its transistors alone
    path = os.path.join(run_dir, f"{tag}_model_traces.txt")
    md = np.loadtxt(path) if os.path.exists(path) else None
    # the transistors' first reference edge on the model's time, as the comparison takes it
    tr[:, 0] -= tr[0, 0] - tr[0, 2]
    for row, (k, scale) in enumerate(((1, 1e3), (2, 1e12))):
        for src, d, style in (("transistors", tr, "-"), ("model", md, "--")):
            if d is None:
                continue
            x = d[:, k] - (np.mean(d[int(0.9 * len(d)):, k]) if k == 1 else 0)
            ax[row, col].plot(d[:, 0] * 1e6, x * scale, style, lw=1.2, label=src)
        ax[row, col].grid(alpha=0.3)
    err = tr[0, 2] * 1e9 if tag == "phase_step" else 0.0
    said = (f"largest error {figs[f'{tag}_err_pct']:.0f}%" if f"{tag}_err_pct" in figs
            else "not compared: not settled in the record")
    ax[0, col].set_title(title.format(err) + "\n" + said, fontsize=9)
    ax[1, col].set_xlabel("time from the first reference edge (us)")
ax[0, 0].set_ylabel("vctrl - final value (mV)")
ax[1, 0].set_ylabel("phase error, fb - ref (ps)")
ax[0, 0].legend(fontsize=8)
corner = os.path.basename(os.path.normpath(run_dir))
fig.suptitle(f"Hagli at {corner}: the loop model against the whole transistor loop"
             + (f"\n{run}" if run else ""), fontsize=10)
fig.tight_layout()
fig.savefig(out)
print(f"wrote {out}")
