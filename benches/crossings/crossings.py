import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUT = os.path.join(ROOT, "build", "crossings")
CONFIG = "signoff/hagli.toml"
WORKERS = 2  # benches at once (-j N on the command line); bench ilfd runs two ngspice itself
EXTRACTED = os.path.join(OUT, "extracted")
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import sequence  # noqa: E402
F_MHZ = sequence.FREF / 1e6

# name, nearest corner, what the crossing changes in that corner
CROSSINGS = [
    ("ss_cold", "ss_hot", {"temp": -40.0}),
    ("ff_hot_1v71", "ff_cold", {"vdd": 1.71, "temp": 125.0}),
    ("ff_rc_high", "ff_cold", {"res": "high", "cap": "high"}),
    ("ss_rc_low", "ss_hot", {"res": "low", "cap": "low"}),
]
BENCHES = ["bias", "pfd", "cp", "lpf", "vco", "cml_buf", "ilfd", "ilfd_buf", "div2", "div5", "div4",
           "align", "drv"]
NOT_RUN = {"loop": "30 to 45 minutes a corner; its blocks run here one by one"}

# the vco bench's short form: the window's two outer corners (bands 0 and 15) and the swing at
# 4.5 GHz
VCO_SHORT = "python3 benches/crossings/crossings.py vco_short"

# figures shown in the table, and the design targets that say a block still works
SHOWN = {
    "bias": ["icp_r_v", "startup_ns"], "pfd": ["reset_ps", "up_dn_skew_ps"],
    "cp": ["mismatch_pct", "leak_na"], "lpf": ["r_kohm", "c1_pf"],
    "vco": ["f_low_ghz", "f_high_ghz", "swing_v", "vpeak_vco_v", "vdev_max_v", "vjunction_max_v"],
    "cml_buf": ["swing_v", "i_ma", "vdev_max_v", "vjunction_max_v"],
    "ilfd": ["lock_low_ghz", "lock_high_ghz", "trim_pair_failures", "trim_pair_tests", "vpeak_ilfd_v",
             "vpeak_cml_v"], "align": ["first_err_worst_ns", "release_margin_ns"],
    "ilfd_buf": ["f_out_mhz", "duty_pct"], "div2": ["f_out_mhz", "band_ok"],
    "div5": ["f_out_mhz", "reset_ok"], "div4": ["f_out_mhz", "gray_ok"], "drv": ["duty_pct", "rise_ps"],
}
TARGETS = {
    ("cp", "mismatch_pct"): (None, 2.0),
    ("cml_buf", "swing_v"): (0.7, None),
    ("vco", "vpeak_vco_v"): (None, 1.98), ("ilfd", "vpeak_ilfd_v"): (None, 1.98),
    ("ilfd", "vpeak_cml_v"): (None, 1.98),
    ("align", "first_err_worst_ns"): (None, 0.5), ("align", "release_margin_ns"): (0.1, None), ("div2", "band_ok"): (1, None),
    ("div5", "reset_ok"): (1, None), ("div4", "gray_ok"): (1, None),
    ("ilfd_buf", "f_out_mhz"): (10 * F_MHZ - 1, 10 * F_MHZ + 1),
    ("div2", "f_out_mhz"): (5 * F_MHZ - 1, 5 * F_MHZ + 1),
    ("div5", "f_out_mhz"): (F_MHZ - 1, F_MHZ + 1),
    ("div4", "f_out_mhz"): (F_MHZ / 4 - 0.1, F_MHZ / 4 + 0.1),
}


def vco_short():
    """Bench vco's f_low_ghz, f_high_ghz and swing_v, the swing found at 4.5 GHz as that bench
    finds it (the band that holds 4.5 GHz nearest the window's middle, 50 mV either side) but
    with the band by bisection at the window's middle instead of all 16 bands; vpeak_vco_v in the
    run of largest swing among these."""
    sys.path[:0] = [os.path.join(ROOT, "benches", d) for d in ("lib", "vco")]
    import numpy as np
    import spice
    import vco

    runs = {}

    def freq(b, v):
        if (b, v) not in runs:
            runs[b, v] = vco.vco_run(b, v, f"vco_b{b:02d}_v{int(round(v * 100)):03d}")
        return runs[b, v][0]

    def bench():
        lo, mid, hi = vco.WINDOW
        figs = {"f_low_ghz": freq(0, lo) / 1e9, "f_high_ghz": freq(vco.BANDS - 1, hi) / 1e9}

        # the two bands whose middles bracket 4.5 GHz (or the end band), then the bench's own choice
        a, b = 0, vco.BANDS - 1
        if freq(a, mid) >= vco.F_TARGET:
            b = a
        elif freq(b, mid) <= vco.F_TARGET:
            a = b
        while b - a > 1:
            c = (a + b) // 2
            if freq(c, mid) < vco.F_TARGET:
                a = c
            else:
                b = c
        cands = []
        for band in sorted({a, b}):
            f = [freq(band, v) for v in vco.WINDOW]
            if f[0] <= vco.F_TARGET <= f[-1]:
                v45 = float(np.interp(vco.F_TARGET, f, vco.WINDOW))
                cands.append((abs(v45 - mid), band, v45))
        if not cands:
            raise vco.measure.MeasureError(f"bands {a} and {b} do not reach 4.5 GHz inside the window")
        _, b45, v45 = min(cands)
        _, sw_lo, _ = vco.vco_run(b45, v45 - vco.KVCO_STEP, "vco_kvco_lo")
        _, sw_hi, _ = vco.vco_run(b45, v45 + vco.KVCO_STEP, "vco_kvco_hi")
        figs.update(kvco_band=b45, kvco_vctrl_v=v45, swing_v=(sw_lo + sw_hi) / 2)
        b_pk, v_pk = max(runs, key=lambda k: runs[k][1])
        figs.update(swing_max_v=runs[b_pk, v_pk][1], vpeak_vco_v=vco.vco_peak(b_pk, v_pk, "vco_peak"))
        return figs
    spice.main(bench, devices=True)


def signoff_corners():
    """signoff's own header of each corner, from a run of the divide-by-4's bench (seconds long)."""
    ref = os.path.join(OUT, "signoff")
    r = subprocess.run(["signoff", "sim", CONFIG, "div4", "--corner", "ss_hot,ff_cold", "--out", ref],
                       cwd=ROOT, capture_output=True, text=True)
    # a row that the divider misses still leaves the headers, which are all this run is for
    headers = [os.path.join(ref, "spec", "div4", c, "header.spice") for c in ("ss_hot", "ff_cold")]
    if not all(os.path.exists(h) for h in headers):
        sys.exit(f"signoff sim div4 wrote no corner headers:\n{r.stdout}{r.stderr}")
    return ref


def extract(cfg):
    """The drawn cells' netlists as signoff sim simulates them: signoff extract of each cell with a
    layout in the configuration, into EXTRACTED. Returns {cell: netlist file}."""
    drawn = [c["name"] for c in cfg.get("cell", []) if c.get("layout")]
    if not drawn:
        return {}
    r = subprocess.run(["signoff", "extract", CONFIG, *drawn, "--out", os.path.join(OUT, "extract"),
                        "--to", EXTRACTED], cwd=ROOT, capture_output=True, text=True)
    found = {c: os.path.join(EXTRACTED, c + ".spice") for c in drawn}
    missing = [c for c, f in found.items() if not os.path.exists(f) or os.path.getsize(f) == 0]
    if r.returncode != 0 or missing:
        sys.exit(f"signoff extract gave no netlist of {', '.join(missing) or 'its cells'} "
                 f"(exit {r.returncode}; make layout first):\n{r.stdout}{r.stderr}")
    return found


def crossing_header(text, name, corner, change):
    """The nearest corner's header with only the crossing's changes."""
    def sub(pattern, new, count=0):
        nonlocal text
        text, n = re.subn(pattern, new, text, count=count, flags=re.M)
        if n == 0:
            sys.exit(f"{name}: no '{pattern}' in {corner}'s header")
    sub(r"^\* .*$", f"* {name}: {corner} with " + ", ".join(f"{k} {v}" for k, v in change.items()), 1)
    for k, v in change.items():
        if k == "temp":
            sub(r"^\.temp .*$", f".temp {v}")
        elif k == "vdd":
            sub(r"^\.param vdd=.*$", f".param vdd={v}")
        else:
            sub(rf"parameters_{k}_\w+\.spice", f"parameters_{k}_{v}.spice")
            sub(rf"res_\w+?__cap_\w+?(__lin)?\.spice",
                lambda m: f"res_{change['res']}__cap_{change['cap']}{m[1] or ''}.spice")
    return text


def judge(bench, figs, rows):
    """Rows of the limits file and the project's own, and the blocks' design targets, that a
    crossing misses."""
    misses = []
    for row in rows:
        b, _, fig = row["figure"].partition(".")
        if b != bench or row.get("stretch") or fig not in figs:
            continue
        if "max" in row and figs[fig] > row["max"] or "min" in row and figs[fig] < row["min"]:
            misses.append(f"{fig} = {figs[fig]:.4g}, row {row['name']} missed")
    for (b, fig), (lo, hi) in TARGETS.items():
        if b == bench and fig in figs and (lo is not None and figs[fig] < lo
                                            or hi is not None and figs[fig] > hi):
            bound = f"at least {lo:g}" if lo is not None and figs[fig] < lo else f"at most {hi:g}"
            misses.append(f"{fig} = {figs[fig]:.4g}, design target {bound}")
    return misses


def run_bench(job, benches, ref, rows, drawn):
    """One bench at one crossing, in its own folder, as signoff would run it: a drawn cell as its
    extracted netlist (drawn: {cell: file}), the others as their schematics."""
    name, c, header, b = job
    d = os.path.join(OUT, name, b)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "header.spice"), "w") as f:
        f.write(header)
    with open(os.path.join(d, "cells.spice"), "w") as f:
        f.write(f"* The cells of bench {b}\n")
        for cell in benches[b]["cell"]:
            f.write(open(drawn.get(cell) or os.path.join(ROOT, "blocks", cell + ".spice")).read() + "\n")
    env = dict(os.environ, TMPDIR="/tmp", OMP_NUM_THREADS="1", QT_QPA_PLATFORM="offscreen",
               OPENBLAS_NUM_THREADS="1", PDK="sky130A", SPICE_USERINIT_DIR=os.path.join(ref, "spice"),
               SIGNOFF_CORNER=name, SIGNOFF_PROCESS=c["process"], SIGNOFF_VDD=str(c["vdd"]),
               SIGNOFF_TEMP=str(float(c["temp"])), SIGNOFF_RES=c.get("res", "typ"),
               SIGNOFF_CAP=c.get("cap", "typ"), SIGNOFF_HBT="typ", SIGNOFF_SEED="",
               SIGNOFF_DIR=d, SIGNOFF_NETLIST=os.path.join(d, "cells.spice"),
               SIGNOFF_HEADER=os.path.join(d, "header.spice"),
               **{f"SIGNOFF_{k.upper()}": str(v) for k, v in c.get("params", {}).items()})
    cmd = VCO_SHORT if b == "vco" else benches[b]["command"]
    start = time.time()
    r = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", cmd], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    with open(os.path.join(d, "command.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    figs = {}
    for ln in r.stdout.splitlines():
        k, sep, v = ln.partition(" = ")
        try:
            if sep:
                figs[k.strip()] = float(v)
        except ValueError:
            pass
    missing = [k for k in SHOWN[b] if k not in figs]
    if r.returncode != 0:
        misses = ["failed: " + (r.stderr.strip().splitlines() or ["no message"])[-1][:100]]
    elif missing:
        misses = ["missing: " + ", ".join(missing)]
    else:
        misses = judge(b, figs, rows)
    # the ILFD's trim pairs that do not lock, each with its figures
    misses += [ln.split("pair ", 1)[1] for ln in r.stderr.splitlines()
               if ln.startswith("pair code") and ": unlocked" in ln]
    print(f"{name} {b}: {time.time() - start:.0f} s, " + ("; ".join(misses) or "works"), flush=True)
    return (name, b), (figs, misses)


def main():
    with open(os.path.join(ROOT, CONFIG), "rb") as f:
        cfg = tomllib.load(f)
    with open(os.path.join(ROOT, "signoff/hagli.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    rows = limits["spec"] + cfg.get("spec", [])
    corners = {c["name"]: c for c in limits["corner"]}
    benches = {b["name"]: b for b in cfg["bench"]}
    ref = signoff_corners()
    drawn = extract(cfg)
    args = sys.argv[1:]
    workers = WORKERS
    if args[:1] == ["-j"]:
        workers, args = int(args[1]), args[2:]
    only = args or BENCHES
    if "ilfd" in only and "vco" not in only:
        only = ["vco"] + only

    jobs = []
    for name, near, change in CROSSINGS:
        c = dict(corners[near], **change)
        with open(os.path.join(ref, "spec", "div4", near, "header.spice")) as f:
            header = crossing_header(f.read(), name, near, change)
        jobs += [(name, c, header, b) for b in only]
    # vco first at every crossing, then ilfd (the longest)
    jobs.sort(key=lambda j: {"vco": 0, "ilfd": 1}.get(j[3], 2))
    runs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for j in jobs:
            runs[j[0], j[3]] = pool.submit(run_bench, j, benches, ref, rows, drawn)
    results = dict(f.result() for f in runs.values())

    write_table(results, only, corners, benches, drawn)
    if any(m for _, m in results.values()):
        sys.exit(1)


def commit():
    """The commit that the benches run on, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def ilfd_netlist(bench, benches, drawn):
    """What the bench's run holds of the ILFD: its extracted layout, its schematic, or nothing."""
    if "ilfd" not in benches[bench]["cell"]:
        return "not listed"
    return "extracted" if "ilfd" in drawn else "schematic"


def kept_rows(only, benches):
    """The rows and findings of docs/crossings.md for the benches not rerun: {bench: [row]} and
    [(crossing, bench, line)]. The table of an earlier version, without its commit column, takes
    the commit that made it (f4eddd5); one without the ILFD's column ran on the schematics."""
    path = os.path.join(ROOT, "docs", "crossings.md")
    rows, found = {}, []
    if not os.path.exists(path):
        return rows, found
    names = [n for n, _, _ in CROSSINGS]
    for ln in open(path).read().splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if ln.startswith("| ") and cells[0] in SHOWN and cells[0] not in only:
            if len(cells) == 2 + len(names):
                cells.append("f4eddd5")
            if len(cells) == 3 + len(names):
                cells.insert(-1, ilfd_netlist(cells[0], benches, {}))
            rows.setdefault(cells[0], []).append("| " + " | ".join(cells) + " |")
        m = re.match(r"- (\w+), (\w+): ", ln)
        if m and m[1] in names and m[2] not in only:
            found.append((m[1], m[2], ln))
    # a kept finding names the commit that its bench ran on
    ran = {b: r[-1].strip("| ").split(" | ")[-1] for b, r in rows.items()}
    found = [(c, b, ln if ln.endswith(")") and "(run on " in ln else f"{ln} (run on {ran[b]})")
             for c, b, ln in found]
    return rows, found


def write_table(results, only, corners, benches, drawn):
    rows, kept = kept_rows(only, benches)
    run_on = commit()
    lines = ["# Crossings", "",
             "Generated by `make crossings` (`benches/crossings/crossings.py`); do not edit. Each block's shortest",
             "bench runs once, outside CI, at the corners that the ranges allow beyond the three of",
             "`signoff/hagli.toml`. A crossing's header is signoff's own header of the nearest corner with",
             "only the crossing's changes; the bench scripts run with the variables that signoff sets.",
             "`benches/crossings/crossings.py BENCH ...` reruns some benches and keeps the other rows; the",
             "last column names the commit that each row ran on.",
             "Source: transistors, the schematic netlists of `blocks/`, and the ILFD's extracted layout",
             "(`signoff extract`, capacitance only, as `signoff sim` simulates it) in the benches whose",
             "rows say so in the ILFD column (rows run before the layout was taken in hold its schematic).", "",
             "| Crossing | From | Devices | vdd (V) | temp (C) | res, cap |", "|---|---|---|---|---|---|"]
    for name, near, change in CROSSINGS:
        c = dict(corners[near], **change)
        lines.append(f"| {name} | {near} | {c['process']} | {c['vdd']} | {c['temp']:g} | "
                     f"{c.get('res', 'typ')}, {c.get('cap', 'typ')} |")
    lines += ["", "| Bench | Figure | " + " | ".join(n for n, _, _ in CROSSINGS) + " | ILFD | Run on |",
              "|---|---|" + "---|" * len(CROSSINGS) + "---|---|"]
    for b in BENCHES + [x for x in only if x not in BENCHES]:
        if b not in only:
            lines += rows.get(b, [])
            continue
        for k in SHOWN[b]:
            cells = []
            for name, _, _ in CROSSINGS:
                figs, _ = results[(name, b)]
                cells.append(f"{figs[k]:.4g}" if k in figs else "failed")
            lines.append(f"| {b} | {k} | " + " | ".join(cells)
                         + f" | {ilfd_netlist(b, benches, drawn)} | {run_on} |")
    lines += ["", "Not run: " + "; ".join(f"{b} ({why})" for b, why in NOT_RUN.items()) + ".",
              "The vco bench runs in its short form: band 0 at vctrl 0.35 V, band 15 at 1.35 V, and its swing",
              "at 4.5 GHz in the band nearest the window's middle (found by bisection of the bands at",
              "0.85 V), which drives the ilfd bench at that crossing as the vco bench's swing does at the",
              "three corners; its peak device voltage is taken in the run of largest swing among its runs.",
              "vdev_max_v is the largest abs(V_GS), abs(V_GD) or abs(V_DS) of any MOSFET in the bench's runs,",
              "over their whole records, and vjunction_max_v the largest reverse bias of a source or drain to",
              "its bulk (the vco bench's runs hold the CML buffer too, driven by the VCO's own tank).",
              "Design targets checked beside the rows: pump up/down mismatch at most 2% over the window,",
              "the CML swing at least 0.7 V at 4.6 GHz, no device above 1.98 V (the VCO's, the ILFD's and the",
              "CML buffer's in lock), the dividers' own checks and output frequencies.", "",
              "## Findings", ""]
    order = {}
    for b in BENCHES + only:
        order.setdefault(b, len(order))
    found = [(name, b, f"- {name}, {b}: {m}") for name, _, _ in CROSSINGS for b in only
             for m in results[name, b][1]] + kept
    names = [n for n, _, _ in CROSSINGS]
    found.sort(key=lambda x: (names.index(x[0]), order[x[1]]))
    lines += [x[2] for x in found] or ["- Every block works and meets its rows at every crossing."]
    with open(os.path.join(ROOT, "docs", "crossings.md"), "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if sys.argv[1:2] == ["vco_short"]:
        vco_short()
    else:
        main()
