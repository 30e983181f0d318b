"""Hagli's whole loop with a chosen set of blocks in transistors and the rest behavioural.

The deck is benches/loop/loop_behav.sp with `BLOCK_b` replaced by `BLOCK` for each block of the real set,
the corner header, benches/loop/behav.spice, blocks/BLOCK.spice of the real set and the coils included.
It runs ngspice on one thread in --out and prints, as `name = number`:
  lock_ppm       |f(fb) / fref - 1| over the last 1 us, from fb's rising crossings of vdd/2
  vctrl_final_v  mean vctrl over the last 1 us
  power_mw       mean supply current over whole reference periods of the last 1 us, times vdd
  run_s          ngspice's wall time
and `real = pfd,cp,...`. Exit 1 when ngspice fails or a figure cannot be measured.

  python3 benches/loop_swap/loop_swap.py --real pfd,cp,lpf --tstop 3u \
      --corner-header /tmp/hdr/tt.spice --out /tmp/behav/run1
"""
import argparse
import math
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib",)]
import spice  # noqa: E402
from measure import MeasureError, crossings, frequency_error_ppm, read_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(HERE))
BLOCKS = ["bias", "pfd", "cp", "lpf", "vco", "cml_buf", "ilfd", "ilfd_buf", "div2", "div5",
          "div4", "drv"]
# signoff's start-up file for ngspice (signoff's spice.environment, sky130)
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
LOCK_WINDOW_S = 1e-6
LOCK_PPM = 100.0


def seconds(text):
    """A SPICE time like 3u, 2.5e-6 or 500n in seconds."""
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text.strip())
    if not m:
        raise ValueError(text)
    scale = {"": 1, "s": 1, "m": 1e-3, "u": 1e-6, "us": 1e-6, "n": 1e-9, "ns": 1e-9,
             "p": 1e-12, "ps": 1e-12}[m.group(2).lower()]
    return float(m.group(1)) * scale


def header_param(path, name):
    """The value of `.param name=value` in the corner header."""
    for line in open(path):
        m = re.match(rf"\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)", line, re.I)
        if m:
            return float(m.group(1))
    raise MeasureError(f"{path}: no .param {name}")


def loop_deck(real, header, blocks_dir, params):
    """loop_behav.sp with the real set swapped in and the includes filled."""
    with open(os.path.join(HERE, "loop_behav.sp")) as f:
        text = f.read()
    if "* INCLUDES" not in text:
        raise MeasureError("benches/loop/loop_behav.sp has no '* INCLUDES' line")
    inc = [f".include {header}", f".include {HERE}/behav.spice"]
    for b in real:
        path = os.path.join(blocks_dir, b + ".spice")
        if not os.path.exists(path):
            raise MeasureError(f"{path}: no such block yet")
        inc.append(f".include {path}")
    inc += [f".include {ROOT}/coils/{c}.spice" for c in ("coil_vco", "coil_ilfd", "spine_load")]
    text = text.replace("* INCLUDES", "\n".join(inc), 1)
    lines = text.split("\n")
    for b in real:
        pat = re.compile(rf"\b{b}_b\b")
        n = 0
        for i, ln in enumerate(lines):
            if ln[:1].upper() == "X" and pat.search(ln):
                lines[i] = pat.sub(b, ln)
                n += 1
        if n == 0:
            raise MeasureError(f"no instance of {b}_b in loop_behav.sp")
    over = "\n".join(f".param {k}={v}" for k, v in params.items())
    return spice.before_end("\n".join(lines), over, "benches/loop/loop_behav.sp")


def run(args):
    real = [b for b in args.real.split(",") if b] if args.real else []
    bad = [b for b in real if b not in BLOCKS]
    if bad:
        raise MeasureError(f"unknown blocks: {', '.join(bad)}")
    params = {"tstop": args.tstop}
    for kv in args.param:
        k, _, v = kv.partition("=")
        params[k.strip()] = v.strip()
    tstop = seconds(args.tstop)
    fref = float(params.get("fref", 150e6))
    vdd = header_param(args.corner_header, "vdd")
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, ".spiceinit"), "w") as f:
        f.write("\n".join(SPICEINIT) + "\n")
    text = loop_deck(real, args.corner_header, args.blocks, params)
    t0 = time.time()
    if not args.no_run:
        spice.run("loop", text, args.out)
    run_s = time.time() - t0

    t, (fb, ref, vctrl, isup, out) = read_wrdata(os.path.join(args.out, "loop.txt"), 5)
    t_from = tstop - LOCK_WINDOW_S
    if t_from <= 0:
        raise MeasureError(f"tstop {tstop:g} s leaves no {LOCK_WINDOW_S:g} s lock window")
    edges = crossings(t, fb, vdd / 2)
    lock_ppm = frequency_error_ppm(edges, fref, t_from)
    w = t >= t_from
    vctrl_final = float(vctrl[w].mean())
    # power over whole reference periods ending at tstop
    n_per = math.floor(LOCK_WINDOW_S * fref)
    wp = t >= tstop - n_per / fref
    power_mw = -float(isup[wp].mean()) * vdd * 1e3
    if args.plot:
        plot(t, vctrl, args.plot, real)
    if not args.keep:
        os.remove(os.path.join(args.out, "loop.txt"))
    return {"lock_ppm": lock_ppm, "vctrl_final_v": vctrl_final, "power_mw": power_mw,
            "locked": 1.0 if lock_ppm <= LOCK_PPM else 0.0, "run_s": run_s}, real


def plot(t, vctrl, path, real):
    """A small PNG of vctrl against time: the lock transient."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    ax.plot(t * 1e6, vctrl, lw=0.6)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("vctrl (V)")
    ax.set_title("Hagli loop lock, " + ("real: " + ",".join(real) if real else "behavioural"),
                 fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--real", default="", help="blocks in transistors, comma-separated")
    p.add_argument("--tstop", default="3u")
    p.add_argument("--corner-header", default="/tmp/hdr/tt.spice")
    p.add_argument("--blocks", default=os.path.join(ROOT, "blocks"),
                   help="folder of the real blocks' BLOCK.spice")
    p.add_argument("--out", required=True, help="run folder")
    p.add_argument("--param", action="append", default=[], help="NAME=VALUE .param override")
    p.add_argument("--plot", help="write vctrl(t) to this PNG")
    p.add_argument("--keep", action="store_true", help="keep the waveform file loop.txt")
    p.add_argument("--no-run", action="store_true",
                   help="measure the loop.txt that --out already holds (kept by --keep)")
    args = p.parse_args()
    try:
        figs, real = run(args)
    except MeasureError as e:
        print(f"loop_swap failed: {e}", file=sys.stderr)
        sys.exit(1)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"real = {','.join(real) if real else 'none'}")


if __name__ == "__main__":
    main()
