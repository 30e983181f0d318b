import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import measure  # noqa: E402
import sequence  # noqa: E402

T_REF = 1 / sequence.FREF
VDD = 1.8

if len(sys.argv) < 3:
    sys.exit("usage: lock_whole_tt.py RUN_DIR OUT.png (RUN_DIR holds whole.txt of make whole-loop)")
run_dir, out = sys.argv[1], sys.argv[2]
t, (ref, fb, vctrl, _) = measure.read_wrdata(os.path.join(run_dir, "whole.txt"), 4)
ref_up = measure.crossings(t, ref, VDD / 2)
fb_up = measure.crossings(t, fb, VDD / 2)
fb_up = fb_up[fb_up > ref_up[0] - T_REF / 2]
tf, v, err = measure.write_traces(os.path.join(run_dir, "whole_traces.txt"), t, vctrl,
                                  ref_up, fb_up)
x = (tf - tf[0]) * 1e6

fig, ax = plt.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True)
ax[0].plot(x, v, lw=1)
ax[1].plot(x, err * 1e12, lw=1)
ax[0].set_ylabel("vctrl, mean of a ref period (V)")
ax[1].set_ylabel("phase error, fb - ref (ps)")
ax[1].set_xlabel("time from the first feedback edge (us)")
for a in ax:
    a.grid(alpha=0.3)
ppm = measure.frequency_error_ppm(fb_up, sequence.FREF, t[-1] - 1e-6)
ax[0].set_title(f"Hagli whole transistor loop at tt: {ppm:.1f} ppm over the last 1 us", fontsize=10)
fig.tight_layout()
fig.savefig(out)
print(f"lock_ppm = {ppm:.6g}")
