import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")


def curves(path):
    out = {}
    with open(path) as f:
        for row in csv.DictReader(f):
            out.setdefault(int(row["band"]), []).append((float(row["vctrl"]), float(row["f_hz"]) / 1e9))
    if not out or any(len(c) < 2 for c in out.values()):
        sys.exit(f"{path}: a band with fewer than two points")
    return out


def main(bench_dir, out, run=""):
    for corner in CORNERS:
        if not os.path.isfile(os.path.join(bench_dir, corner, "bands.csv")):
            sys.exit(f"{bench_dir}/{corner}: no bands.csv of bench vco (make signoff leaves them in "
                     "build/signoff/hagli/spec/vco)")
    fig, axes = plt.subplots(1, 3, figsize=(9.6, 4.0), dpi=100, sharey=True)
    for ax, corner in zip(axes, CORNERS):
        bands = curves(os.path.join(bench_dir, corner, "bands.csv"))
        ax.axhspan(4.40, 4.60, color="0.9", zorder=0, label="loop span 4.40-4.60 GHz")
        for v in (0.35, 1.35):
            ax.axvline(v, color="0.5", lw=0.8, ls="--")
        for b in sorted(bands):
            v, f = zip(*sorted(bands[b]))
            ax.plot(v, f, marker=".", ms=4, lw=1, color=plt.cm.viridis(b / 15))
            ax.annotate(str(b), (v[-1], f[-1]), xytext=(3, -2), textcoords="offset points", fontsize=6)
        ax.set_xlim(0.3, 1.45)
        ax.set_xlabel("vctrl (V), window 0.35-1.35 V")
        ax.set_title(corner, fontsize=9)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("VCO frequency (GHz)")
    axes[0].legend(loc="upper left", fontsize=7)
    fig.suptitle("VCO tuning curves of the bands that bench vco runs (schematic)" + (f"\n{run}" if run else ""),
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: vco_tuning.py BENCH_DIR OUT.png [RUN] (BENCH_DIR holds tt/, ss_hot/, ff_cold/ "
                 "with bench vco's bands.csv; RUN names the run)")
    main(*sys.argv[1:])
