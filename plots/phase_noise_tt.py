import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches", "lib"))
import sequence  # noqa: E402

N_OUT = 6  # the VCO to the output, 4.5 GHz to 750 MHz at the nominal reference


def main(run_dir, out):
    path = os.path.join(run_dir, "phase_noise.txt")
    with open(path) as f:
        head = f.readline().lstrip("#").split()
    names = head[1:head.index("total") + 1]
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] != len(names) + 1:
        sys.exit(f"{path}: {a.shape} columns, expected {len(names) + 1}")
    f = a[:, 0]
    fig, ax = plt.subplots(figsize=(5.5, 3.8), dpi=110)
    for k, name in enumerate(names):
        l_dbc = 10 * np.log10(a[:, k + 1] / 2 / N_OUT ** 2)
        ax.semilogx(f, l_dbc, lw=2 if name == "total" else 1.2,
                    color="k" if name == "total" else None, label=name)
    ax.set_xlim(f[0], f[-1])
    ax.set_xlabel(f"offset from {sequence.N * sequence.FREF / N_OUT / 1e6:g} MHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz), estimate")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    corner = ""
    with open(os.path.join(run_dir, "params.txt")) as f:
        for line in f:
            if "fitted at corner" in line:
                corner = ", " + line.split("fitted at corner", 1)[1].split("(")[0].strip()
                break
    ax.set_title(f"Phase noise by source at 4.5 GHz / 6{corner}, model estimate", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: phase_noise_tt.py RUN_DIR OUT.png (RUN_DIR: bench model's folder at a corner)")
    main(sys.argv[1], sys.argv[2])
