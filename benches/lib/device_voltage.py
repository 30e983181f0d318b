import glob
import json
import os
import re
import sys
import time

from measure import MeasureError

RULE_V = 1.98
# SkyWater SKY130 PDK documentation, Device Details, Diodes ("Operating regime where SPICE models
# are valid"): the N+/P-well and P+/N-well junctions that the 1.8 V devices' diffusions form
# (diode_pw2nd_05v5, diode_pd2nw_05v5) are valid from 0 to 5.0 V
JUNCTION_V = 5.0
TOKEN = "HAGLI_DEVICE_RUNS"
GROUND = ("0", "gnd")


def _cards(text):
    """Lines of a netlist with continuations joined and comments and control blocks dropped, in
    lower case."""
    out, control = [], False
    for ln in text.lower().splitlines():
        ln = re.split(r"\s[$;]|^[$;]", ln, maxsplit=1)[0].rstrip()
        s = ln.strip()
        if s.startswith(".control"):
            control = True
        elif s.startswith(".endc"):
            control = False
            continue
        if control or not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def _included(text, here, seen):
    """The text of every file that a netlist includes, the kit's and the corner header's aside."""
    skip = [os.environ.get("PDK_ROOT") or "/opt/pdk", os.environ.get("SIGNOFF_HEADER") or "\0"]
    texts = []
    for c in text.splitlines():
        s = c.split()
        if len(s) < 2 or s[0].lower() not in (".include", ".inc"):
            continue
        path = os.path.join(here, s[1].strip("'\""))
        if any(os.path.abspath(path).startswith(os.path.abspath(p)) for p in skip) \
                or path in seen:
            continue
        if not os.path.exists(path):
            raise MeasureError(f"device voltages: the deck includes {path}, which is missing")
        seen.add(path)
        with open(path, errors="replace") as f:
            inner = f.read()
        texts += [inner] + _included(inner, os.path.dirname(path), seen)
    return texts


def _instance(tokens):
    """(name, nodes, subcircuit or model) of an X or M card."""
    s = []
    for x in tokens:
        if x == "params:" or "=" in x:
            break
        s.append(x)
    return s[0], s[1:-1], s[-1]


def mosfets(text, here="."):
    """Every MOSFET of a deck, flattened as ngspice names it: a list of (name, d, g, s, b, pfet),
    nets as v() takes them. An instance of a subcircuit that is neither defined nor the kit's
    raises MeasureError."""
    cards = _cards(text.split("\n", 1)[-1])  # the deck's first line is its title
    for t in _included(text, here, set()):
        cards += _cards(t)
    subckts, top, inside = {}, [], None
    for c in cards:
        s = c.split()
        if s[0] == ".subckt":
            ports = []
            for x in s[2:]:
                if x == "params:" or "=" in x:
                    break
                ports.append(x)
            inside = subckts[s[1]] = (ports, [])
        elif s[0].startswith(".ends"):
            inside = None
        elif s[0][0] in "xm":
            (inside[1] if inside else top).append(s)
    found = []

    def walk(body, prefix, net):
        for s in body:
            name, nodes, what = _instance(s)
            nodes = [net(n) for n in nodes]
            if s[0][0] == "m" or (what not in subckts and "fet" in what):
                if len(nodes) != 4:
                    raise MeasureError(f"device voltages: {prefix}{name} has {len(nodes)} nodes")
                found.append((prefix + name, *nodes, "pfet" in what or "pmos" in what))
            elif what in subckts:
                ports, inner = subckts[what]
                if len(ports) != len(nodes):
                    raise MeasureError(f"device voltages: {prefix}{name} wires {len(nodes)} "
                                       f"nets to {what}'s {len(ports)} ports")
                outer = dict(zip(ports, nodes))
                path = prefix + name + "."
                walk(inner, path, lambda n, o=outer, p=path: o.get(n) or (
                    n if n in GROUND else p + n))
            elif what.startswith("sky130_fd_sc_hd__"):
                # the kit's standard cells stand for the logic that drives the IP's pins
                continue
            elif not what.startswith("sky130_fd_pr__"):
                raise MeasureError(f"device voltages: {prefix}{name} is an instance of {what}, "
                                   "which no file of the deck defines")

    walk(top, "", lambda n: n)
    if not found:
        raise MeasureError("device voltages: no MOSFET in the deck")
    return found


def _v(a):
    return "0" if a in GROUND else f"v({a})"


def probe(text, here="."):
    """The deck with its MOSFETs' terminal nets saved and, after each transient, DC sweep or
    operating point in its control block, the peak of each terminal pair and junction printed as
    devv_p<k> and devv_j<k>; and the list of what each of those names holds. A deck with none of
    them (an AC or noise deck) is returned as it is, with no list."""
    lines = text.split("\n")
    low = [ln.strip().lower() for ln in lines]
    cards = {x.split()[0] for x in low if x.startswith(".")}
    real = bool(cards & {".tran", ".dc", ".op"}) and not cards & {".ac", ".noise", ".pz"}
    runs, inside = [], False
    for k, x in enumerate(low):
        if x.startswith(".control"):
            inside = True
        elif x.startswith(".endc"):
            inside = False
        elif inside and x.split()[:1] in (["tran"], ["dc"], ["op"]) or (
                inside and x.split()[:1] == ["run"] and real):
            runs.append(k)
    if not runs:
        return text, None

    pairs, junctions = {}, {}
    for name, d, g, s, b, pfet in mosfets(text, here):
        for a, c, what in ((d, g, "gd"), (g, s, "gs"), (d, s, "ds")):
            if a != c and not (a in GROUND and c in GROUND):
                pairs.setdefault(tuple(sorted((a, c))), f"{name} {what}")
        for x, what in ((d, "drain"), (s, "source")):
            hi, lo = (b, x) if pfet else (x, b)
            if hi != lo and not (hi in GROUND and lo in GROUND):
                junctions.setdefault((hi, lo), f"{name} {what}")
    nets = sorted({n for p in list(pairs) + list(junctions) for n in p} - set(GROUND))

    measure = [f"let devv_p{k} = vecmax(abs({_v(a)}-{_v(c)}))" for k, (a, c) in enumerate(pairs)]
    measure += [f"let devv_j{k} = vecmax({_v(hi)}-{_v(lo)})" for k, (hi, lo) in enumerate(junctions)]
    names = [f"devv_p{k}" for k in range(len(pairs))] + [f"devv_j{k}" for k in range(len(junctions))]
    for i in range(0, len(names), 40):
        measure += ["print " + " ".join(names[i:i + 40]), "unlet " + " ".join(names[i:i + 40])]
    saves = []
    if any(re.match(r"\.?save\b", x) for x in low):
        saves = ["save " + " ".join(f"v({n})" for n in nets[i:i + 40])
                 for i in range(0, len(nets), 40)]
    out = []
    for k, ln in enumerate(lines):
        if saves and k == runs[0]:
            out += saves
        out.append(ln)
        if k in runs:
            indent = ln[:len(ln) - len(ln.lstrip())]
            out += [indent + m for m in measure]
    return "\n".join(out), {"pairs": list(pairs.values()), "junctions": list(junctions.values())}


def collect(folder, tag, names):
    """Read a probed run's peaks from its log into TAG.devices: the largest pair and junction
    with the device and pair that set them, and each top-level instance's. Every name must be
    printed at least once."""
    got = {}
    with open(os.path.join(folder, tag + ".log"), errors="replace") as f:
        for ln in f:
            m = re.match(r"devv_([pj])(\d+) = (\S+)", ln.strip())
            if m:
                key = (m[1], int(m[2]))
                got[key] = max(got.get(key, -1e99), float(m[3]))
    out = {"token": os.environ.get(TOKEN), "tag": tag}
    for kind, label in (("p", "pairs"), ("j", "junctions")):
        want = names[label]
        missing = [k for k in range(len(want)) if (kind, k) not in got]
        if missing:
            raise MeasureError(f"{tag}: no peak printed for {want[missing[0]]} "
                               f"({len(missing)} {label} unread)")
        if want:
            k = max(range(len(want)), key=lambda i: got[kind, i])
            out[label] = [got[kind, k], want[k]]
        # each top-level instance's own largest, for the bench's log
        for i, what in enumerate(want):
            group = f"{label} {what.split('.')[0] if '.' in what else 'bench'}"
            if group not in out or got[kind, i] > out[group][0]:
                out[group] = [got[kind, i], what]
    # a tag that the bench runs again in the same folder keeps the larger of its runs
    path = os.path.join(folder, tag + ".devices")
    if os.path.exists(path):
        with open(path) as f:
            old = json.load(f)
        if old.get("token") == out["token"]:
            out.update({k: v for k, v in old.items() if isinstance(v, list)
                        and (k not in out or v[0] > out[k][0])})
    with open(path, "w") as f:
        json.dump(out, f)


def record():
    """Probe every deck that this bench runs from now on, in this process and its workers."""
    os.environ[TOKEN] = f"{os.getpid()}-{time.time_ns()}"


def recording():
    return bool(os.environ.get(TOKEN))


def peaks(base):
    """vdev_max_v and vjunction_max_v over the bench's probed runs under folder base; the
    device and run that set each go to stderr. No probed run raises MeasureError."""
    token = os.environ.get(TOKEN)
    runs = []
    for path in glob.glob(os.path.join(base, "**", "*.devices"), recursive=True):
        with open(path) as f:
            r = json.load(f)
        if r.get("token") == token:
            runs.append(r)
    if not runs:
        raise MeasureError("device voltages: no run of this bench was probed")
    figs = {}
    for label, fig in (("pairs", "vdev_max_v"), ("junctions", "vjunction_max_v")):
        have = [r for r in runs if label in r]
        if not have:
            raise MeasureError(f"device voltages: no {label} in this bench's runs")
        r = max(have, key=lambda x: x[label][0])
        figs[fig] = r[label][0]
        limit = RULE_V if label == "pairs" else JUNCTION_V
        print(f"{fig}: {r[label][0]:.4f} V (limit {limit:g} V), {r[label][1]} in run {r['tag']} "
              f"(largest of the runs under {len(have)} names)", file=sys.stderr)
        for group in sorted({g for x in runs for g in x if g.startswith(label + " ")}):
            r = max((x for x in runs if group in x), key=lambda x: x[group][0])
            print(f"  {group.split()[1]}: {r[group][0]:.4f} V, {r[group][1]} in run {r['tag']}",
                  file=sys.stderr)
    return figs
