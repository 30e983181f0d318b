import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import sim  # noqa: E402

RTL = [f"rtl/{m}.sv" for m in sim.RTL]
LOOP = [s for s in sim.SOURCES if s != "model/run.sv"] + ["tb/tb_loop.sv"]
COUNT = ["model/params.sv"] + RTL + ["tb/tb_count.sv"]
SCENARIOS = [
    ("loop", "trim"), ("loop", "band_search"), ("loop", "los_lock"), ("loop", "los_trim"),
    ("loop", "los_search"), ("loop", "los_close"), ("loop", "glitch_return"), ("loop", "relock"),
    ("loop", "dead_ilfd"), ("loop", "ilfd_unlock"), ("loop", "lock_long"), ("loop", "fast_feedback"),
    ("loop", "untested_neighbour"), ("loop", "reach"), ("loop", "beyond_reach"),
    ("count", "count_skew"), ("count", "coincident_0"), ("count", "coincident_1"),
    ("count", "coincident_2"), ("count", "coincident_3"),
    ("loop", "band_search", "tb/params_ss_hot.txt"), ("loop", "band_search", "tb/params_tt.txt"),
]


def build(out, name, sources):
    vvp = os.path.join(out, name + ".vvp")
    r = subprocess.run(["iverilog", "-g2012", "-I", "tb", "-o", vvp] + sources, cwd=ROOT,
                       capture_output=True, text=True)
    if r.returncode != 0:
        print(r.stderr, file=sys.stderr)
        sys.exit(f"logic bench: iverilog failed on {name}")
    return vvp


def run(vvp, scenario, out, params="model/params_default.txt"):
    tag = scenario + ("" if params.startswith("model/") else "_" + os.path.basename(params)[:-4])
    # the parameters as model/sim.py merges them, the reference from sequence.FREF
    pfile = os.path.join(out, tag + "_params.txt")
    with open(pfile, "w") as f:
        merged = sim.merged_params(os.path.join(ROOT, params), [])
        f.writelines(f"{k} {v}\n" for k, v in merged.items())
    r = subprocess.run(["vvp", "-n", vvp, f"+scenario={scenario}", f"+params={pfile}"],
                       cwd=ROOT, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(out, tag + ".log"), "w") as f:
        f.write(log)
    asserts = len(re.findall(r"^\s*(ERROR|FATAL)", log, re.M))
    m = re.search(r"^failures = (\d+)$", r.stdout, re.M)
    ended = m is not None and re.search(r"^scenarios = 1$", r.stdout, re.M) is not None
    fails = (int(m.group(1)) if m else 0) + asserts + (0 if ended and r.returncode == 0 else 1)
    for line in log.splitlines():
        if line.startswith(("FAIL", "ERROR")):
            print(f"  {line}", file=sys.stderr)
    return fails, ended and r.returncode == 0


def main():
    out = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="hagli_logic_")
    vvps = {"loop": build(out, "tb_loop", LOOP), "count": build(out, "tb_count", COUNT)}
    failures = scenarios = 0
    for bench, scenario, *params in SCENARIOS:
        f, ended = run(vvps[bench], scenario, out, *params)
        print(f"{scenario} {' '.join(params)}: {'ran' if ended else 'stopped early'}, {f} failures", file=sys.stderr)
        failures += f
        scenarios += ended
    print(f"failures = {failures}")
    print(f"scenarios = {scenarios}")


if __name__ == "__main__":
    main()
