"""Tuning curves of the VCO from a vco bench run: f against vctrl for each band that the bench ran
(band 0, band 15 and the bands about the loop's span), with the window (0.35-1.35 V) and the
loop's span (4.40-4.60 GHz) marked.
Usage: python3 plots/vco_tuning_tt.py RUN_DIR OUT.png (RUN_DIR holds the bench's bands.csv)."""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(run_dir, out):
    curves = {}
    with open(os.path.join(run_dir, "bands.csv")) as f:
        for row in csv.DictReader(f):
            curves.setdefault(int(row["band"]), []).append((float(row["vctrl"]),
                                                             float(row["f_hz"]) / 1e9))
    if not curves or any(len(c) < 2 for c in curves.values()):
        sys.exit(f"{run_dir}/bands.csv: a band with fewer than two points")
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=110)
    ax.axhspan(4.40, 4.60, color="0.9", zorder=0, label="loop span 4.40-4.60 GHz")
    for b in sorted(curves):
        v, fg = zip(*sorted(curves[b]))
        ax.plot(v, fg, marker=".", lw=1, color=plt.cm.viridis(b / 15))
        ax.annotate(str(b), (v[-1], fg[-1]), xytext=(3, -2), textcoords="offset points",
                    fontsize=6)
    ax.set_xlim(0.3, 1.45)
    ax.set_xlabel("vctrl (V), window 0.35-1.35 V")
    ax.set_ylabel("f (GHz)")
    run = os.path.basename(os.path.normpath(run_dir))
    ax.set_title(f"VCO tuning curves, the bands run ({run})", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: vco_tuning_tt.py RUN_DIR OUT.png")
    main(sys.argv[1], sys.argv[2])
