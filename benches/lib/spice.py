import concurrent.futures as cf
import fcntl
import glob
import os
import resource
import subprocess
import sys
import tempfile
import time

import device_voltage
import sequence
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError(f"${name} is not set: run the bench through signoff "
                           f"(make sim BENCH=... CORNER=...)")
    return v


def corner():
    """The corner's figures that a bench needs: name, vdd, temperature, coil Q."""
    return {"name": env("SIGNOFF_CORNER"), "vdd": float(env("SIGNOFF_VDD")),
            "temp": float(env("SIGNOFF_TEMP")), "coil_q": float(env("SIGNOFF_COIL_Q"))}


def workdir():
    return env("SIGNOFF_DIR")


def _worker_folder(base):
    d = os.path.join(base, f"worker{os.getpid()}")
    os.makedirs(d, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = d


def pool(workers):
    """Worker processes for a bench's independent runs, each with its own run folder."""
    return cf.ProcessPoolExecutor(workers, initializer=_worker_folder, initargs=(workdir(),))


def includes(coils=True):
    """The lines that bring the corner's models, the bench's cells and the off-block coils."""
    lines = [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    if coils:
        for c in ("coil_vco", "coil_ilfd", "coil_tx", "spine_load"):
            lines.append(f".include {ROOT}/coils/{c}.spice")
    return "\n".join(lines)


def deck(name, **params):
    """A bench deck from benches/*/NAME.sp with its .param defaults overridden by params; its
    first line `* INCLUDES` becomes the corner's includes. fref is always set, to sequence.FREF
    unless params name it: a deck's own fref is only a default for a run by hand."""
    found = glob.glob(os.path.join(ROOT, "benches", "*", name + ".sp"))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} decks named {name}.sp in the bench folders")
    with open(found[0]) as f:
        text = f.read()
    if "* INCLUDES" not in text:
        raise MeasureError(f"{found[0]} has no '* INCLUDES' line")
    text = text.replace("* INCLUDES", includes(), 1)
    params = {"fref": repr(sequence.FREF), **params}
    over = "\n".join(f".param {k}={v}" for k, v in params.items())
    return before_end(text, over, found[0])


def before_end(text, extra, what="the deck"):
    """The deck with extra lines just before its last line, .end: later .param and .temp lines
    win in ngspice."""
    if not extra:
        return text
    head, sep, tail = text.rpartition("\n.end")
    if not sep or tail.strip():
        raise MeasureError(f"{what} does not end with .end")
    return head + "\n" + extra + sep + tail


def source_nodes(text):
    """The nodes of a deck's top-level voltage sources (V lines, B lines with V=)."""
    nodes, depth = set(), 0
    for ln in text.split("\n"):
        s = ln.split()
        if not s:
            continue
        if s[0].lower() == ".subckt":
            depth += 1
        elif s[0].lower() == ".ends":
            depth -= 1
        elif depth == 0 and len(s) > 2 and (s[0][0] in "vV" or (
                s[0][0] in "bB" and "v=" in ln.lower().replace(" ", ""))):
            nodes.update(n.lower() for n in s[1:3])
    return nodes


def read_point(path):
    """The first point of an ngspice raw file written with filetype=ascii: {vector: value}."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file (the simulation wrote nothing)")
    lines = open(path, errors="replace").read().split("\n")
    try:
        n = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        at = lines.index("Variables:")
        names = [lines[at + 1 + k].split("\t")[2] for k in range(n)]
        vals = []
        for ln in lines[lines.index("Values:") + 1:]:
            s = ln.split()
            if s:
                vals.append(float(s[-1]))
            if len(vals) == n:
                break
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ascii raw file that can be read")
    if len(vals) != n:
        raise MeasureError(f"{path}: {len(vals)} values for {n} vectors")
    return dict(zip(names, vals))


# one ngspice run a core over every bench and corner: 16 runs on 8 cores cost 1.3 times the CPU
# time of 8; a run holds a lock on one of SLOTS files, which dies with its process; bench
# loop's runs (urgent) poll faster but leave the last RESERVED to the others
SLOTS = len(os.sched_getaffinity(0))
RESERVED = 2
SLOT_DIR = os.path.join(tempfile.gettempdir(), "hagli-ngspice-slots")
WAIT_S = (0.5, 0.05)     # poll of a waiting run, and of an urgent one
URGENT = "HAGLI_URGENT"  # set by main(urgent=True), so the pool's workers inherit it


def _try_slot(urgent):
    """The open file of a free slot, locked, or None where none is free."""
    n = max(1, SLOTS - RESERVED) if urgent else SLOTS
    for k in range(n):
        f = open(os.path.join(SLOT_DIR, f"slot{(os.getpid() + k) % n}"), "a")
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return f
        except BlockingIOError:
            f.close()
    return None


def _slot(urgent):
    """The open file of a free slot, locked; waits for one."""
    os.makedirs(SLOT_DIR, exist_ok=True)
    while (f := _try_slot(urgent)) is None:
        time.sleep(WAIT_S[urgent])
    return f


def run(tag, text, folder=None):
    """Write the deck as TAG.sp in the run folder (or folder), run ngspice in batch on one thread
    once a slot is free and return the folder. Any ngspice error, a non-zero exit or a failed
    measure raises MeasureError."""
    d = folder or workdir()
    path = os.path.join(d, tag + ".sp")
    names = None
    if device_voltage.recording():
        text, names = device_voltage.probe(text, d)
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(d, tag + ".log")
    slot = _slot(os.environ.get(URGENT) == "1")
    try:
        r = subprocess.run(["ngspice", "-b", tag + ".sp", "-o", tag + ".log"], cwd=d,
                           stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                           stderr=subprocess.STDOUT)
    finally:
        slot.close()
    out = open(log, errors="replace").read() if os.path.exists(log) else ""
    lines = out.splitlines()
    # a failed gmin stepping that a later stepping recovers is no error (the TSPC nodes float at DC)
    bad = [ln for i, ln in enumerate(lines)
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()
           or "could not find a valid modelname" in ln
           or ("failed" in ln.lower() and not ("stepping failed" in ln.lower() and any(
               "stepping completed" in x.lower() for x in lines[i + 1:])))]
    if r.returncode != 0 or bad:
        raise MeasureError(f"ngspice {tag}: exit {r.returncode}; "
                           + ("; ".join(bad[:3]) if bad else "see " + log))
    if names:
        device_voltage.collect(d, tag, names)
    return d


def main(measure_fn, devices=False, urgent=False):
    """Run a bench's measure function; print figures as 'name = number'; exit non-zero on any
    failure, saying why. With devices, every transient is probed and the bench prints the peak
    device voltages over all its runs (device_voltage); with urgent, its runs take slots first."""
    start = time.time()
    if urgent:
        os.environ[URGENT] = "1"
    try:
        if devices:
            device_voltage.record()
        figs = measure_fn()
        if devices:
            figs.update(device_voltage.peaks(workdir()))
    except MeasureError as e:
        print(f"bench failed after {time.time() - start:.0f} s: {e}", file=sys.stderr)
        sys.exit(1)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    # the bench's wall and CPU time (its own and its ngspice runs'), for CI's log; no row judges them
    use = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"run_s = {time.time() - start:.0f}")
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in use):.0f}")
