import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import sequence  # noqa: E402

RUNS = (("ref_low", "ref_low", sequence.FREF_LOW), ("power_up", "ref_nom", sequence.FREF),
        ("ref_high", "ref_high", sequence.FREF_HIGH))
SHOWN_NS = 600


def main(run_dir, out):
    with open(os.path.join(run_dir, "command.log")) as f:
        figs = dict(re.findall(r"^(\w+) = (\S+)$", f.read(), re.M))
    params, corner = {}, ""
    with open(os.path.join(run_dir, "params.txt")) as f:
        for line in f:
            if "fitted at corner" in line:
                corner = line.split("fitted at corner", 1)[1].split("(")[0].strip()
            parts = line.split("#", 1)[0].split()
            if len(parts) == 2:
                params[parts[0]] = float(parts[1])
    fig, ax = plt.subplots(figsize=(5.8, 3.8), dpi=110)
    for (folder, name, fref), color in zip(RUNS, ("C0", "C1", "C2")):
        key = f"closure_ilfd_code_{name}"
        if key not in figs:
            sys.exit(f"{run_dir}/command.log: no {key}")
        t = np.loadtxt(os.path.join(run_dir, folder, "closure.txt"), ndmin=2)[:, 0]
        dev = 100 * (1e9 / np.diff(t) / (sequence.N * fref) - 1)
        x = t[1:] - t[0]
        m = x <= SHOWN_NS
        ax.plot(x[m], dev[m], lw=0.9, color=color,
                label=f"{fref / 1e6:.1f} MHz, ILFD code {int(float(figs[key]))}")
        f3 = 3 * params[f"ilfd_ftrim_c{int(float(figs[key]))}_mhz"] * 1e6
        for edge in (1 - params["ilfd_lock_low_pct"] / 100, 1 + params["ilfd_lock_high_pct"] / 100):
            ax.axhline(100 * (f3 * edge / (sequence.N * fref) - 1), color=color, lw=0.8, ls="--")
    ax.axhspan(-2.22, 2.22, color="0.9", zorder=0, label="closure_swing limit, 2.22%")
    ax.set_xlim(0, SHOWN_NS)
    ax.set_ylim(-4.5, 4.5)
    ax.set_xlabel("time after align's release (ns)")
    ax.set_ylabel("VCO cycle's frequency / (30 fref) - 1 (%)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title(f"Closure swing at {corner}; dashed, the model ILFD's range (estimate)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: closure_swing.py RUN_DIR OUT.png (RUN_DIR: bench model's folder at a corner)")
    main(sys.argv[1], sys.argv[2])
