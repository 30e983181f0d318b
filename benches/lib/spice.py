import concurrent.futures as cf
import contextlib
import fcntl
import glob
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import threading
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


def _worker_folder(base, lvl):
    d = os.path.join(base, f"worker{os.getpid()}")
    os.makedirs(d, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = d
    os.environ[URGENT] = str(lvl)


def pool(workers, lvl=None):
    """Worker processes for a bench's independent runs, each with its own run folder, whose runs
    take slots at level lvl (default: this process's level)."""
    return cf.ProcessPoolExecutor(workers, initializer=_worker_folder,
                                  initargs=(workdir(), level() if lvl is None else lvl))


def includes(coils=True):
    """The lines that bring the corner's models, the bench's cells and the off-block coils."""
    lines = [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    if coils:
        for c in ("coil_vco", "coil_ilfd", "coil_tx", "spine_load"):
            lines.append(f".include {ROOT}/coils/{c}.spice")
    return "\n".join(lines)


def kit_cells():
    """The line that brings the kit's standard cells, which benches use for the logic's drivers."""
    path = os.path.join(env("PDK_ROOT"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
    if not os.path.exists(path):
        raise MeasureError(f"{path}: the kit's standard cells are missing")
    return f".include {path}"


def deck(name, **params):
    """A bench deck from benches/*/NAME.sp with its .param defaults overridden by params; its
    first line `* INCLUDES` becomes the corner's includes, and a line `* KIT CELLS` the kit's
    standard cells. fref is always set, to sequence.FREF unless params name it: a deck's own fref
    is only a default for a run by hand."""
    found = glob.glob(os.path.join(ROOT, "benches", "*", name + ".sp"))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} decks named {name}.sp in the bench folders")
    with open(found[0]) as f:
        text = f.read()
    if "* INCLUDES" not in text:
        raise MeasureError(f"{found[0]} has no '* INCLUDES' line")
    text = text.replace("* INCLUDES", includes(), 1)
    if "* KIT CELLS" in text:
        text = text.replace("* KIT CELLS", kit_cells(), 1)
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
# time of 8; a run holds a lock on one of SLOTS files, which dies with its process. Bench loop's
# chain to its steps (CHAIN) takes slots first, within all but the last RESERVED; a waiting chain
# run holds a lock on a file of its own, and no other run takes a slot that it could take. Every
# other run, bench loop's settling and release runs among them, waits alike, so that no bench
# starves past its time-out behind another's
SLOTS = len(os.sched_getaffinity(0))
RESERVED = 2
OTHER, CHAIN = 0, 1
SLOT_DIR = os.path.join(tempfile.gettempdir(), "hagli-ngspice-slots")
WAIT_S = {OTHER: 0.5, CHAIN: 0.05}   # poll of a waiting run
URGENT = "HAGLI_URGENT"  # this process's level; set by pool() and at_level(), inherited


def level():
    try:
        return min(CHAIN, max(OTHER, int(os.environ.get(URGENT, OTHER))))
    except ValueError:
        return OTHER


@contextlib.contextmanager
def at_level(lvl):
    """This process's runs, and the pools that it makes, at level lvl within the block."""
    was = os.environ.get(URGENT)
    os.environ[URGENT] = str(lvl)
    try:
        yield
    finally:
        if was is None:
            os.environ.pop(URGENT, None)
        else:
            os.environ[URGENT] = was


def _chain_slots():
    return max(1, SLOTS - RESERVED)


def _chain_waits():
    """Whether a chain run now waits for a slot: one of the marks that waiting chain runs hold
    locked is locked."""
    for path in glob.glob(os.path.join(SLOT_DIR, "wait_chain_*")):
        try:
            f = open(path, "a")
        except OSError:
            continue
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        finally:
            f.close()
    return False


def _try_slot(lvl):
    """The open file of a free slot, locked, or None where none is free to this level."""
    n = _chain_slots() if lvl >= CHAIN else SLOTS
    keep = _chain_slots() if lvl < CHAIN and _chain_waits() else 0
    for k in range(n):
        i = (os.getpid() + k) % n
        if i < keep:
            continue
        f = open(os.path.join(SLOT_DIR, f"slot{i}"), "a")
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return f
        except BlockingIOError:
            f.close()
    return None


def _slot(lvl):
    """The open file of a free slot, locked; waits for one, a chain run known as waiting to the
    others."""
    os.makedirs(SLOT_DIR, exist_ok=True)
    mark = None
    try:
        while (f := _try_slot(lvl)) is None:
            if lvl >= CHAIN and mark is None:
                mark = open(os.path.join(
                    SLOT_DIR, f"wait_chain_{os.getpid()}_{threading.get_ident()}"), "a")
                fcntl.flock(mark, fcntl.LOCK_EX)
            time.sleep(WAIT_S[lvl])
    finally:
        if mark is not None:
            with contextlib.suppress(OSError):
                os.unlink(mark.name)
            mark.close()
    return f


# one make test's runs: a deck that a bench runs again, with the same text and the same content
# in every file that it includes (of the bench's cells, those that it instantiates), takes the
# files of the first run in place of its own. The key is the deck's text before the probe for
# device voltages, which saves and prints and leaves the solution as it is: a deck unprobed takes
# any equal run's files, a probed deck only a probed run's, whose log holds the peaks
CACHE = "HAGLI_RUN_CACHE"
CACHE_MAX_BYTES = 300e6
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.I)


class Unkeyed(Exception):
    pass


def _expand(text, base, netlist, depth=0):
    """The deck's text with every project file that it includes in place, the kit's files by
    their paths, and the bench's cells as one mark; raises Unkeyed where a file is missing."""
    if depth > 8:
        raise Unkeyed("includes nest too deep")
    out, cells = [], False
    kit = os.path.realpath(os.environ.get("PDK_ROOT", "/nonexistent"))
    for ln in text.split("\n"):
        m = INCLUDE.match(ln)
        if not m:
            out.append(ln)
            continue
        path = m.group(2).strip("'\"")
        path = os.path.realpath(path if os.path.isabs(path) else os.path.join(base, path))
        if netlist and path == os.path.realpath(netlist):
            out.append("* the bench's cells")
            cells = True
        elif path.startswith(kit + os.sep):
            out.append(ln)
        elif not os.path.isfile(path):
            raise Unkeyed(f"{path} is missing")
        else:
            sub, c = _expand(open(path, errors="replace").read(), os.path.dirname(path), netlist,
                             depth + 1)
            out.append(f"* {m.group(1)}{m.group(3)}\n{sub}")
            cells = cells or c
    return "\n".join(out), cells


def _words(text):
    """The words of a netlist's cards past each card's own name (a capacitor Cp names no cell
    cp), comments left out."""
    out = set()
    for ln in text.lower().split("\n"):
        ln = ln.split("$")[0].strip()
        if ln and not ln.startswith("*"):
            w = re.findall(r"[\w.#\[\]]+", ln)
            out.update(w if ln.startswith("+") else w[1:])
    return out


def _reached(netlist_text, text):
    """The bench's cells that text instantiates, at any depth, and the netlist's lines outside
    its subcircuits."""
    blocks, rest, name = {}, [], None
    for ln in netlist_text.split("\n"):
        s = ln.split()
        if s and s[0].lower() == ".subckt" and len(s) > 1:
            name = s[1].lower()
            blocks[name] = [ln]
        elif name is not None:
            blocks[name].append(ln)
            if s and s[0].lower() == ".ends":
                name = None
        elif s and not s[0].startswith("*"):
            rest.append(ln)
    words = _words(text)
    used, todo = set(), [b for b in blocks if b in words]
    while todo:
        b = todo.pop()
        if b in used:
            continue
        used.add(b)
        inner = _words("\n".join(blocks[b]))
        todo += [x for x in blocks if x in inner and x not in used]
    return "\n".join(rest + ["\n".join(blocks[b]) for b in sorted(used)])


def run_key(text, folder):
    """The cache's key of a deck run in folder: a hash of its text with its included files in
    place and, of the bench's cells, those that it instantiates."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    expanded, cells = _expand(text, folder, netlist)
    h = hashlib.sha256(expanded.encode())
    if cells:
        h.update(_reached(open(netlist, errors="replace").read(), expanded).encode())
    return h.hexdigest()


def _listing(d):
    return {e.name: (e.stat().st_size, e.stat().st_mtime_ns)
            for e in os.scandir(d) if e.is_file()}


def _restore(entry, d, tag, probed=False):
    if not os.path.isfile(os.path.join(entry, "files")):
        return False
    if probed and not os.path.isfile(os.path.join(entry, "probed")):
        return False
    names = open(os.path.join(entry, "files")).read().split("\n")
    for name in filter(None, names):
        shutil.copyfile(os.path.join(entry, "out", name), os.path.join(d, name))
    shutil.copyfile(os.path.join(entry, "log"), os.path.join(d, tag + ".log"))
    with open(os.path.join(d, "cache_hits.txt"), "a") as f:
        f.write(f"{tag} {os.path.basename(entry)}\n")
    return True


def _store(entry, d, tag, before, text, probed=False):
    """The files that the run wrote in d and that its deck names, and its log, under entry, marked
    where the run was probed; nothing where they are too large or can't be written."""
    after = _listing(d)
    names = sorted(n for n, st in after.items()
                   if before.get(n) != st and n not in (tag + ".sp", tag + ".log")
                   and re.search(r"(^|[\s='\"/])" + re.escape(n) + r"($|[\s'\"])", text, re.M))
    if sum(after[n][0] for n in names) > CACHE_MAX_BYTES:
        return
    tmp = f"{entry}.tmp{os.getpid()}_{threading.get_ident()}"
    try:
        os.makedirs(os.path.join(tmp, "out"))
        for name in names:
            shutil.copyfile(os.path.join(d, name), os.path.join(tmp, "out", name))
        shutil.copyfile(os.path.join(d, tag + ".log"), os.path.join(tmp, "log"))
        with open(os.path.join(tmp, "files"), "w") as f:
            f.write("\n".join(names) + "\n")
        if probed:
            open(os.path.join(tmp, "probed"), "w").close()
        os.rename(tmp, entry)
    except OSError as e:
        print(f"{tag}: its files not kept for reuse ({e})", file=sys.stderr)
        shutil.rmtree(tmp, ignore_errors=True)


def _ngspice(tag, d, slot=None):
    """ngspice in batch on one thread in the slot given or once one is free; any ngspice error, a
    non-zero exit or a failed measure raises MeasureError."""
    log = os.path.join(d, tag + ".log")
    slot = slot or _slot(level())
    try:
        r = subprocess.run(["ngspice", "-b", tag + ".sp", "-o", tag + ".log"], cwd=d,
                           stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                           stderr=subprocess.STDOUT)
    finally:
        slot.close()
    _check(tag, log, r.returncode)


def _cached(entry, d, tag, plain, probed):
    """The run through the cache: the files of an equal deck's run (for a probed deck, of a probed
    run), or a run of its own once it holds a slot, kept under the entry where none is there. The
    lock on the entry is taken only with a slot in hand, so that a run never waits for one that is
    itself waiting for a slot; a run that finds the entry locked gives its slot back and waits for
    that run to end."""
    while True:
        if _restore(entry, d, tag, probed):
            _check(tag, os.path.join(d, tag + ".log"), 0)
            return
        slot = _slot(level())
        lock = open(entry + ".lock", "a")
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            slot.close()
            fcntl.flock(lock, fcntl.LOCK_EX)
            lock.close()
            continue
        try:
            if _restore(entry, d, tag, probed):
                slot.close()
                _check(tag, os.path.join(d, tag + ".log"), 0)
                return
            before = _listing(d)
            _ngspice(tag, d, slot)
            if not os.path.isdir(entry):
                _store(entry, d, tag, before, plain, probed)
            return
        finally:
            lock.close()


def _check(tag, log, code):
    out = open(log, errors="replace").read() if os.path.exists(log) else ""
    lines = out.splitlines()
    # a failed gmin stepping that a later stepping recovers is no error (the TSPC nodes float at DC)
    bad = [ln for i, ln in enumerate(lines)
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()
           or "could not find a valid modelname" in ln
           or ("failed" in ln.lower() and not ("stepping failed" in ln.lower() and any(
               "stepping completed" in x.lower() for x in lines[i + 1:])))]
    if code != 0 or bad:
        raise MeasureError(f"ngspice {tag}: exit {code}; "
                           + ("; ".join(bad[:3]) if bad else "see " + log))


def run(tag, text, folder=None, probe=False):
    """Write the deck as TAG.sp in the run folder (or folder) and run it (_ngspice), or, within
    one make test, take the files of an equal deck's run (CACHE); return the folder. The deck is
    probed for device voltages where the bench records them or probe is set (a deck that a
    recording bench also runs, so that every bench takes the same run)."""
    d = folder or workdir()
    path = os.path.join(d, tag + ".sp")
    plain, names = text, None
    if probe or device_voltage.recording():
        text, names = device_voltage.probe(text, d)
    with open(path, "w") as f:
        f.write(text)
    cache = os.environ.get(CACHE)
    key = None
    if cache:
        try:
            key = run_key(plain, d)
        except Unkeyed as e:
            print(f"{tag}: run, not looked up ({e})", file=sys.stderr)
    if key is None:
        _ngspice(tag, d)
    else:
        os.makedirs(cache, exist_ok=True)
        _cached(os.path.join(cache, key), d, tag, plain, bool(names))
    if names and device_voltage.recording():
        device_voltage.collect(d, tag, names)
    return d


def main(measure_fn, devices=False):
    """Run a bench's measure function; print figures as 'name = number'; exit non-zero on any
    failure, saying why. With devices, every transient is probed and the bench prints the peak
    device voltages over all its runs (device_voltage)."""
    start = time.time()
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
    hits = sum(len(open(p).read().split("\n")) - 1
               for p in glob.glob(os.path.join(workdir(), "**", "cache_hits.txt"), recursive=True))
    print(f"cache_hits = {hits}")
    print(f"run_s = {time.time() - start:.0f}")
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in use):.0f}")
