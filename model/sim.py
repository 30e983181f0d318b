#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import sequence  # noqa: E402

DEFAULTS = os.path.join(ROOT, "model", "params_default.txt")
BLOCKS = ["params", "bias", "pfd", "cp", "lpf", "vco", "cml_buf", "ilfd", "ilfd_buf", "div2",
          "div5", "div4", "drv", "align"]
RTL = ["sync2", "reset_sync", "gray_counter", "activity", "los_detect", "fb_count", "seq", "regs",
       "ctrl"]
SOURCES = ([f"model/{b}.sv" for b in BLOCKS] + [f"rtl/{m}.sv" for m in RTL]
           + ["model/hagli.sv", "model/run.sv"])
CASES = ("power_up", "closed")


class SimError(Exception):
    pass


def read_params(path):
    """name -> value text, in file order; a line that is not `name number` is an error."""
    out = {}
    with open(path) as f:
        for k, line in enumerate(f, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            parts = line.split()
            if len(parts) != 2:
                raise SimError(f"{path}:{k}: expected `name value`, got {line!r}")
            try:
                float(parts[1])
            except ValueError:
                raise SimError(f"{path}:{k}: {parts[1]!r} is not a number")
            out[parts[0]] = parts[1]
    return out


def merged_params(path, sets):
    """The defaults, then the file's values, then the --set ones; the reference, ref_mhz, from
    sequence.FREF unless a --set names it. A file that carries ref_mhz is refused."""
    params = read_params(DEFAULTS)
    if "ref_mhz" in params:
        raise SimError(f"{DEFAULTS}: ref_mhz comes from sequence.FREF, not from a file")
    params["ref_mhz"] = repr(sequence.FREF / 1e6)
    if path and os.path.abspath(path) != DEFAULTS:
        for k, v in read_params(path).items():
            if k == "ref_mhz":
                raise SimError(f"{path}: ref_mhz comes from sequence.FREF, not from a file")
            if k not in params:
                raise SimError(f"{path}: unknown parameter {k}")
            params[k] = v
    for s in sets:
        k, sep, v = s.partition("=")
        if not sep or k not in params:
            raise SimError(f"--set {s}: unknown parameter or no value")
        float(v)
        params[k] = v
    return params


def compile_model(out):
    vvp = os.path.join(out, "hagli.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + SOURCES, cwd=ROOT,
                       capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(vvp):
        raise SimError("iverilog failed:\n" + r.stderr)
    return vvp


def run(case, params, out):
    os.makedirs(out, exist_ok=True)
    pfile = os.path.join(out, "params.txt")
    with open(pfile, "w") as f:
        f.writelines(f"{k} {v}\n" for k, v in params.items())
    vvp = compile_model(out)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    r = subprocess.run(["vvp", "-n", vvp, f"+params={pfile}", f"+case={case}", f"+out={out}"],
                       cwd=ROOT, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0
    with open(os.path.join(out, "vvp.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    errors = [l for l in (r.stdout + r.stderr).splitlines() if re.match(r"\s*(ERROR|FATAL)", l)]
    if r.returncode != 0 or errors:
        raise SimError(f"vvp failed ({r.returncode}): " + "; ".join(errors[:5] or [r.stderr[-500:]]))
    figs = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    if "sim_us" not in figs:
        raise SimError("the model printed no sim_us: it did not run to its end")
    figs["sim_us_per_cpu_s"] = figs["sim_us"] / max(cpu, 1e-3)
    return figs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--params", default=DEFAULTS)
    ap.add_argument("--case", required=True, choices=CASES)
    ap.add_argument("--set", action="append", default=[])
    ap.add_argument("--out")
    a = ap.parse_args()
    try:
        params = merged_params(a.params, a.set)
        out = a.out or tempfile.mkdtemp(prefix="hagli_model_")
        figs = run(a.case, params, os.path.abspath(out))
    except (SimError, ValueError, OSError) as e:
        print(f"model failed: {e}", file=sys.stderr)
        sys.exit(1)
    if a.case == "power_up":
        if "model_locked" not in figs or figs["model_locked"] not in (0, 1):
            print("model failed: the run printed no model_locked", file=sys.stderr)
            sys.exit(1)
        if figs["model_locked"] and "lock_us" not in figs:
            print("model failed: locked, but printed no lock_us", file=sys.stderr)
            sys.exit(1)
        if not figs["model_locked"]:
            # nothing measured: the lock time is at least the window, never a small number
            figs["lock_us"] = float(params["power_up_us"])
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    if a.case == "power_up" and not figs["model_locked"]:
        print(f"model failed: no lock within {params['power_up_us']} us: model_locked = 0, and "
              "lock_us is that window, a lower bound", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
