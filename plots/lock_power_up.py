import os
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import sim  # noqa: E402

STEP_NS = 5.0
# the sequencer's states (rtl/seq.sv) grouped into the start-up's steps
PHASES = (((0,), "wait", "0.93"), ((1, 2), "ILFD trim", "0.85"), ((3, 4), "band search", "0.93"),
          ((5, 6, 7), "closure", "0.85"), ((8,), "locked", "0.97"))

# a second top module beside the model's, sampling its nets every STEP_NS
TRACE = f"""`timescale 1ns/1fs
module trace;
  string path;
  int fd;
  real t_vco = -1.0e9, f_vco = 0.0, t_ilfd = -1.0e9, f_ilfd = 0.0;
  always @(posedge run.dut.vco_out) begin f_vco = 1.0 / ($realtime - t_vco); t_vco = $realtime; end
  always @(posedge run.dut.ilfd_out) begin f_ilfd = 1.0 / ($realtime - t_ilfd); t_ilfd = $realtime; end
  initial begin
    if (!$value$plusargs("trace=%s", path)) $fatal(1, "no +trace=FILE");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", path);
    forever begin
      #({STEP_NS});
      $fdisplay(fd, "%.3f %0d %0d %0d %0d %.5f %.6f %.6f", $realtime, run.dut.u_ctrl.state_code,
                run.dut.band, run.dut.code, run.lock, run.dut.vctrl,
                ($realtime - t_vco < 1.0) ? f_vco : 0.0, ($realtime - t_ilfd < 2.0) ? f_ilfd : 0.0);
      $fflush(fd);
    end
  end
endmodule
"""


def figures(path):
    with open(path) as f:
        return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", f.read(), re.M)}


def rerun(params, tmp):
    with open(os.path.join(tmp, "trace.sv"), "w") as f:
        f.write(TRACE)
    vvp = os.path.join(tmp, "hagli.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sim.SOURCES + [os.path.join(tmp, "trace.sv")],
                       cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit("iverilog failed:\n" + r.stderr)
    trace = os.path.join(tmp, "trace.txt")
    r = subprocess.run(["vvp", "-n", vvp, f"+params={params}", "+case=power_up", f"+out={tmp}",
                       f"+trace={trace}"], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0 or re.search(r"^\s*(ERROR|FATAL)", r.stdout + r.stderr, re.M):
        sys.exit("vvp failed:\n" + (r.stdout + r.stderr)[-2000:])
    figs = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M)}
    return figs, np.loadtxt(trace, ndmin=2)


def main(run_dir, out, run=""):
    logged = figures(os.path.join(run_dir, "command.log"))
    with tempfile.TemporaryDirectory() as tmp:
        figs, a = rerun(os.path.join(run_dir, "power_up", "params.txt"), tmp)

    # the rerun must give the run's own lock time, or the plot is not of that run
    if not figs.get("model_locked") or "lock_us" not in figs:
        sys.exit("the rerun did not lock")
    if abs(figs["lock_us"] - logged["lock_us"]) > 1e-3:
        sys.exit(f"the rerun locks at {figs['lock_us']} us, the run at {logged['lock_us']} us")

    t, state, band, code, lock, vctrl, f_vco, f_ilfd = a.T
    t = t / 1e3
    fig, ax = plt.subplots(3, 1, figsize=(8, 6.2), dpi=100, sharex=True,
                           gridspec_kw={"height_ratios": [1, 1.4, 1.2]})
    for states, name, shade in PHASES:
        inside = np.isin(state, states)
        if not inside.any():
            continue
        t0, t1 = t[inside][0], t[inside][-1]
        for a_ in ax:
            a_.axvspan(t0, t1, color=shade, zorder=0, lw=0)
        ax[0].text((t0 + t1) / 2, 16.3, name, ha="center", va="bottom", fontsize=7)

    ax[0].step(t, band, where="post", lw=1, label="VCO band")
    ax[0].step(t, code, where="post", lw=1, label="ILFD code")
    ax[0].set_ylim(-0.5, 18.5)
    ax[0].set_yticks([0, 4, 8, 12, 15])
    ax[0].set_ylabel("code")
    ax[0].legend(fontsize=7, loc="center left")

    vco = f_vco > 0
    ilfd = f_ilfd > 0
    ax[1].plot(t[ilfd], 3 * f_ilfd[ilfd], ".", ms=1.5, color="C1", label="3 x ILFD output")
    ax[1].plot(t[vco], f_vco[vco], ".", ms=1.5, color="C0", label="VCO")
    ax[1].axhline(sim.sequence.N * sim.sequence.FREF / 1e9, color="k", lw=0.8, ls="--", label="30 x fref")
    ax[1].set_ylabel("frequency (GHz)")
    ax[1].legend(fontsize=7, loc="lower left", markerscale=5)

    ax[2].plot(t, vctrl, lw=1)
    t_lock = figs["lock_us"]
    for a_ in ax:
        a_.axvline(t_lock, color="C3", lw=0.8)
        a_.grid(alpha=0.3)
    ax[2].annotate(f"lock at {t_lock:.2f} us", (t_lock, vctrl.max()), xytext=(4, -8),
                   textcoords="offset points", fontsize=7, color="C3")
    ax[2].set_ylabel("vctrl (V)")
    ax[2].set_xlabel("time from power-up (us)")
    ax[2].set_xlim(0, t[-1])
    fig.suptitle(f"Hagli from power-up at {os.path.basename(os.path.normpath(run_dir))}: the model "
                 "around the real logic (estimate)" + (f"\n{run}" if run else ""), fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"lock_us = {t_lock:.6g}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: lock_power_up.py RUN_DIR OUT.png [RUN] (RUN_DIR: bench model's folder at a "
                 "corner, holding command.log and power_up/params.txt; RUN names the run)")
    main(*sys.argv[1:])
