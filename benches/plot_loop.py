"""Draw the loop's lock transient (vctrl against time) from a loop bench's run folder.
Usage: python3 benches/plot_loop.py RUN_DIR OUT.png"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

run_dir, out = sys.argv[1], sys.argv[2]
t, (vctrl,) = measure.read_wrdata(os.path.join(run_dir, "loop_vctrl.txt"), 1)
figs = {}
log = os.path.join(run_dir, "command.log")
if os.path.exists(log):
    for line in open(log):
        k, sep, v = line.partition(" = ")
        if sep:
            figs[k.strip()] = v.strip()
fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
ax.plot(t * 1e6, vctrl, lw=1)
ax.set_xlabel("time (us)")
ax.set_ylabel("vctrl (V)")
title = f"Hagli loop, transistors, {os.path.basename(run_dir)}"
if "lock_ppm" in figs:
    title += f": lock {float(figs['lock_ppm']):.1f} ppm, {float(figs['power_mw']):.1f} mW"
ax.set_title(title, fontsize=9)
ax.grid(alpha=0.3)
fig.tight_layout()
fig.savefig(out)
print(f"wrote {out}")
