"""Draw the model against the whole transistor loop at tt for the phase step and the frequency
step: vctrl and the phase error at the detector, each a mean over the reference period centred
on its time (the traces that benches/step_compare/step_compare.py compares).
Usage: python3 plots/model_vs_transistor_tt.py RUN_DIR MODEL_DIR OUT.png"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

run_dir, model_dir, out = sys.argv[1:4]
figs = {}
for line in open(os.path.join(model_dir, "figures.txt")):
    k, _, v = line.partition(" = ")
    figs[k.strip()] = float(v)


fig, ax = plt.subplots(2, 2, figsize=(9, 5), dpi=80, sharex=True)
steps = [("phase_step", "phase step, feedback {:+.2f} ns at the start"),
         ("freq_step", "frequency step, vctrl started 50 mV high")]
for col, (tag, title) in enumerate(steps):
    tr = np.loadtxt(os.path.join(run_dir, f"{tag}_mean.txt"))
    md = np.loadtxt(os.path.join(model_dir, f"{tag}_mean.txt"))
    for row, (k, scale) in enumerate(((1, 1e3), (2, 1e12))):
        for src, d, style in (("transistors", tr, "-"), ("model", md, "--")):
            # vctrl from its final value: the model's VCO runs 4.5 GHz some 90 mV higher
            x = d[:, k] - (np.mean(d[int(0.9 * len(d)):, k]) if k == 1 else 0)
            ax[row, col].plot(d[:, 0] * 1e6, x * scale, style, lw=1.2, label=src)
        ax[row, col].grid(alpha=0.3)
    err = tr[0, 2] * 1e9 if tag == "phase_step" else 0.0
    ax[0, col].set_title(title.format(err) + f"\nlargest error {figs[f'{tag}_err_pct']:.0f}%",
                         fontsize=9)
    ax[1, col].set_xlabel("time from the first reference edge (us)")
ax[0, 0].set_ylabel("vctrl less its final value (mV)")
ax[1, 0].set_ylabel("phase error, fb - ref (ps)")
ax[0, 0].legend(fontsize=8)
fig.suptitle("Hagli at tt: the loop model against the whole transistor loop", fontsize=10)
fig.tight_layout()
fig.savefig(out)
print(f"wrote {out}")
