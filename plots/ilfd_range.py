import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = {"ss_hot": 10.0, "tt": 11.0, "ff_cold": 12.0}  # coil Q at each corner
NEED_PCT = 3.7  # the budget's half-range: input +-2.22%, half a step, the centring


def relation_pct(m, q):
    return 100 / (2 * q) * m / np.sqrt(1 - m * m)


def figures(path):
    out = {}
    with open(path) as f:
        for line in f:
            name, sep, value = line.partition(" = ")
            if sep:
                try:
                    out[name.strip()] = float(value)
                except ValueError:
                    pass
    return out


def main(bench_dir, png):
    m = np.linspace(0, 0.95, 200)
    fig, ax = plt.subplots(figsize=(5.5, 3.8), dpi=110)
    for (corner, q), colour in zip(CORNERS.items(), ("C3", "C0", "C2")):
        path = os.path.join(bench_dir, corner, "command.log")
        figs = figures(path)
        for name in ("lock_range_pct", "i_inj_ratio"):
            if name not in figs:
                sys.exit(f"{path}: no {name}")
        half, ratio = figs["lock_range_pct"], figs["i_inj_ratio"]
        ax.plot(m, relation_pct(m, q), color=colour, lw=1, label=f"relation at the coil's Q {q:g} ({corner})")
        ax.plot([ratio], [half], "o", color=colour, label=f"measured, m of the f0 currents ({corner})")
        m_eff = np.interp(half, relation_pct(m, q), m)
        ax.plot([m_eff], [half], "s", mfc="none", color=colour)
    ax.axhline(NEED_PCT, color="k", ls="--", lw=0.8, label="budget's need, +-3.7%")
    ax.set_xlim(0, 0.95)
    ax.set_ylim(0, 8)
    ax.set_xlabel("injection ratio m")
    ax.set_ylabel("locking half-range (%)")
    ax.set_title("ILFD locking range, extracted layout (squares: m that the relation needs at the coil's Q)", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, loc="upper left")
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ilfd_range.py BENCH_DIR OUT.png (BENCH_DIR holds bench ilfd's tt/, ss_hot/, ff_cold/)")
    main(sys.argv[1], sys.argv[2])
