"""The reference frequency has one source, sequence.FREF in benches/lib/sequence.py: no bench,
deck, model, plot, logic stimulus or coil types in 150 MHz, its period or a clock that is a fixed
multiple of it (N x fref, 10 x fref, 5 x fref, fref / 4).

What counts as typed in, in the code (comments and docstrings are prose and are not read):
- a frequency in Hz of 150 MHz x 1/4, 1, 5, 10 or 30: 150e6, 150e+6, 1.5e8, 0.15e9, 150meg,
  1.5e9, 1.5g, 4.5e9, 750e6, 37.5e6;
- a time of a whole number (up to 300) of 4.5 GHz periods, written as a rounded repeating decimal
  of three or more significant digits: in seconds (6.667n, 6.6667e-9, 33.3333n, 666.7p, 222.2p),
  or as a plain number of ns, ps or us (6.667 or 13.333 in a SystemVerilog delay);
- 150 or 150.0 multiplied or divided (1e3 / 150.0, ref_mhz / 150), and ref_mhz given a number;
- in code (not a parameter file) on a line that names MHz, a number within 1% of a multiple of
  150 (a window of 1499 to 1501 MHz about ten times the reference).

A deck's `.param fref=150e6` is the default for a run by hand, and allowed only in a deck that its
scripts build with spice.deck, which always sets fref from sequence.FREF (tested below). A figure
that is a design constant and not the reference stands in ALLOWED with its reason."""
import glob
import io
import os
import re
import sys
import tokenize

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches", "lib"), os.path.join(ROOT, "model")]
import sequence  # noqa: E402
import spice  # noqa: E402

SCANNED = ("benches", "model", "plots", "rtl", "tb", "coils")
SOURCE = "benches/lib/sequence.py"
NOMINAL = 150e6
MULTIPLES = (0.25, 1, 5, 10, 30)

# (file pattern, code pattern, reason): design constants that equal a multiple of 150 MHz
ALLOWED = [
    (r"coils/coil_vco\.spice", r"\bf0=4\.5g\b",
     "the coil's Q is given at its design frequency, a property of the coil"),
    (r"coils/coil_ilfd\.spice", r"\bf0=1\.5g\b",
     "the coil's Q is given at its design frequency, a property of the coil"),
    (r"benches/ilfd/ilfd\.sp", r"rsvco=\{6\.283185307\*4\.5e9\*lvco/coil_q\}",
     "coil_vco's loss from its Q at the coil's design frequency"),
    (r"benches/model/model\.py|model/compare\.py", r"\(\w+(\[\w+\])? / 4\.5e9\) \*\* 3",
     "Kvco's f^3 scaling is normalised at 4.5 GHz: the fitted vco_kvco_mhz_per_v is defined "
     "there, so a file fitted at one reference means the same at another"),
    (r"benches/model/model\.py", r"^F_POINTS = \(4\.40e9, 4\.50e9, 4\.60e9\)",
     "the budget's rows are read at the specified range's ends and middle"),
]

SPICE_SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])((?:\d[\d_]*\.?[\d_]*|\.\d[\d_]*)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")
MHZ_150 = re.compile(r"[/*]\s*150(?:\.0*)?(?![\w.])|(?<![\w.])150(?:\.0*)?\s*[/*]")
REF_MHZ = re.compile(r"\bref_mhz\b\s*[=\s]\s*\d")
FREF_DEFAULT = re.compile(r"^\.param\b.*?\bfref\s*=\s*([^\s{}]+)", re.I)


# reading the code of a file, without its comments

def code_lines(path, text):
    """(line number, code) of a file, its comments and docstrings blanked; an unknown kind or a
    file that does not tokenize is an error, never a clean file."""
    ext = os.path.splitext(path)[1]
    lines = text.split("\n")
    if ext == ".py":
        return list(enumerate(_python_code(text), 1))
    if ext in (".sp", ".spice"):
        out = []
        for k, ln in enumerate(lines, 1):
            s = ln.strip()
            if s.startswith("*") or not s:
                continue
            out.append((k, re.split(r"\s\$\s|\s\$$|;", ln, maxsplit=1)[0]))
        return out
    if ext in (".sv", ".svh"):
        text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
        return [(k, ln.split("//", 1)[0]) for k, ln in enumerate(text.split("\n"), 1)]
    if ext == ".txt":
        return [(k, ln.split("#", 1)[0]) for k, ln in enumerate(lines, 1)]
    raise ValueError(f"{path}: no reader for files of kind {ext or 'none'!r}")


def _python_code(text):
    """The source's lines with comments and docstrings blanked (strings in code are kept: a deck
    written from a string is code)."""
    lines = text.split("\n")
    blank = []
    prev = tokenize.NEWLINE
    for tok in tokenize.generate_tokens(io.StringIO(text).readline):
        if tok.type == tokenize.COMMENT:
            blank.append((tok.start, tok.end))
        elif tok.type == tokenize.STRING and prev in (tokenize.NEWLINE, tokenize.NL,
                                                      tokenize.INDENT, tokenize.DEDENT, None):
            blank.append((tok.start, tok.end))
        if tok.type not in (tokenize.COMMENT, tokenize.NL):
            prev = tok.type if tok.type != tokenize.ENCODING else None
    for (r0, c0), (r1, c1) in blank:
        for r in range(r0, r1 + 1):
            a = c0 if r == r0 else 0
            b = c1 if r == r1 else len(lines[r - 1])
            lines[r - 1] = lines[r - 1][:a] + " " * (b - a) + lines[r - 1][b:]
    return lines


# the matcher

def _value(digits, suffix, spice_file):
    """A literal's value, or None where it is no plain number (an identifier, a unit)."""
    v = float(digits.replace("_", ""))
    s = suffix.lower()
    if not s:
        return v
    if not spice_file:
        return None
    if s.startswith("meg"):
        return v * 1e6
    return v * SPICE_SCALE[s[0]] if s[0] in SPICE_SCALE else None


def _repeating(digits):
    """A rounded repeating decimal of three or more significant digits (6.667, 33.3333, 222.2):
    a whole number of 4.5 GHz periods that is not itself a round number."""
    mant = re.split(r"[eE]", digits.replace("_", ""))[0].replace(".", "").lstrip("0")
    return len(mant) >= 3 and re.search(r"([1-8])\1\d?$", mant) is not None


def _near(x, target, tol):
    return target != 0 and abs(x / target - 1) <= tol


def literal_hit(digits, suffix, spice_file):
    """Why a numeric literal is a typed-in reference, or None."""
    v = _value(digits, suffix, spice_file)
    if v is None or v <= 0:
        return None
    rounded = _repeating(digits)
    seconds = 1e-12 <= v < 1e-6
    for f in {NOMINAL, sequence.FREF}:
        for k in MULTIPLES:
            if v >= 1e6 and _near(v, k * f, 1e-4):
                return f"{k:g} x the reference in Hz"
        if not rounded:
            continue
        units = ((1, "s"),) if seconds else ((1e-9, "ns"), (1e-12, "ps"), (1e-6, "us"))
        for unit, name in units:
            m = v * unit * 30 * f
            if 1 <= round(m) <= 300 and _near(m, round(m), 1e-3):
                return f"a whole number of reference-derived periods in {name}"
    return None


def line_hits(code, spice_file, data=False):
    """The typed-in references on one line of code: (literal, why). In code that names MHz, a
    number within 1% of a multiple of 150 also counts (not in a parameter file, whose fitted
    frequencies lie near those multiples by design)."""
    hits = []
    for m in NUMBER.finditer(code):
        why = literal_hit(m.group(1), m.group(2), spice_file)
        if why:
            hits.append((m.group(0), why))
    if not (spice_file or data) and re.search(r"mhz", code, re.I):
        for m in NUMBER.finditer(code):
            v = _value(m.group(1), m.group(2), False)
            if v and v >= 30 and any(_near(v, k * NOMINAL / 1e6, 0.01) for k in MULTIPLES):
                hits.append((m.group(0), "a multiple of the reference in MHz"))
    for m in MHZ_150.finditer(code):
        hits.append((m.group(0).strip(), "150 MHz as a number of MHz"))
    for m in REF_MHZ.finditer(code):
        hits.append((m.group(0), "the reference given a value"))
    return hits


# the scan

def built_by_spice_deck(root):
    """Deck names whose every build in the bench scripts goes through spice.deck."""
    calls = {}
    for dirpath, dirs, files in os.walk(os.path.join(root, "benches")):
        dirs[:] = [d for d in dirs if d != "__pycache__"]
        for name in files:
            if not name.endswith(".py"):
                continue
            text = open(os.path.join(dirpath, name)).read()
            bare = re.search(r"^from spice import .*\bdeck\b", text, re.M) is not None
            for m in re.finditer(r"(?<![\w.])((?:\w+\.)?)deck\(\s*\"(\w+)\"", text):
                ok = m.group(1) == "spice." or (m.group(1) == "" and bare)
                calls.setdefault(m.group(2), []).append(ok)
    return {name for name, oks in calls.items() if all(oks)}


def allowed(rel, code):
    return any(re.fullmatch(fp, rel) and re.search(cp, code) for fp, cp, _ in ALLOWED)


def file_hits(rel, text, spice_decks):
    """Every typed-in reference of one file: 'path:line: literal (why): code'."""
    out = []
    spice_file = rel.endswith((".sp", ".spice"))
    deck = os.path.splitext(os.path.basename(rel))[0]
    for k, code in code_lines(rel, text):
        hits = line_hits(code, spice_file, rel.endswith(".txt"))
        if not hits or allowed(rel, code):
            continue
        d = FREF_DEFAULT.match(code.strip())
        if d and rel.endswith(".sp") and deck in spice_decks:
            hits = [h for h in hits if h[0] != d.group(1)]
        out += [f"{rel}:{k}: {lit} ({why}): {code.strip()}" for lit, why in hits]
    return out


def scanned_files(root):
    """(path from the root, text) of every file scanned, sequence.py left out."""
    for top in SCANNED:
        for dirpath, dirs, files in os.walk(os.path.join(root, top)):
            dirs[:] = sorted(d for d in dirs if d != "__pycache__" and not d.startswith("."))
            for name in sorted(files):
                path = os.path.join(dirpath, name)
                rel = os.path.relpath(path, root).replace(os.sep, "/")
                if rel != SOURCE:
                    yield rel, open(path).read()


def scan(root):
    spice_decks = built_by_spice_deck(root)
    return [h for rel, text in scanned_files(root) for h in file_hits(rel, text, spice_decks)]


def test_no_typed_in_reference():
    hits = scan(ROOT)
    assert not hits, f"{len(hits)} typed-in references:\n" + "\n".join(hits)


def test_every_allowed_constant_is_still_there():
    """An allowance that matches no line is stale: it would hide the next one."""
    found = set()
    for rel, text in scanned_files(ROOT):
        for _, code in code_lines(rel, text):
            found |= {i for i, (fp, cp, _) in enumerate(ALLOWED)
                      if re.fullmatch(fp, rel) and re.search(cp, code)}
    assert found == set(range(len(ALLOWED))), \
        [ALLOWED[i][:2] for i in range(len(ALLOWED)) if i not in found]


# known answers: planted lines are found, clean ones pass

PLANTED = [
    ("x.py", "FREF = 150e6"), ("x.py", "FREF = 150e+6"), ("x.py", "FREF = 1.5e8"),
    ("x.py", "FREF = 0.15e9"), ("x.py", "F = 150_000_000"), ("x.py", "T = 1 / 150e6"),
    ("x.py", "T = 6.6667e-9"), ("x.py", "T = 6.667e-9"), ("x.py", "F = 1.5e9"),
    ("x.py", "F = 4.5e9"), ("x.py", "F = 0.75e9"), ("x.py", "F = 37.5e6"),
    ("x.py", 'text = ".param fref=150e6"'), ("x.py", "run(tstop=33.3333e-9)"),
    ("x.sp", ".param f=150meg"), ("x.sp", ".param f=150MEG"), ("x.sp", "tran 1p 6.667n 0 5p"),
    ("x.sp", "tran 1p 33.3333n 0 5p"), ("x.sp", ".param f=4.5g"), ("x.sp", ".param f=1.5G"),
    ("x.sp", "Vclk clk 0 pulse(0 1.8 0 50p 50p 283.3p 666.7p)"), ("x.sp", ".param t=222.2p"),
    ("x.sv", "  localparam real T_REF = 1e3 / 150.0;"), ("x.sv", "  #6.667 clk = 1;"),
    ("x.sv", "  always #(13.333) clk = ~clk;"),
    ("x.sv", '  f = 1.5 * param("ref_mhz") / 150;'), ("x.txt", "ref_mhz 150"),
    ("x.py", 'run_sim(p, "power_up", ["ref_mhz=150"])'),
    ("x.py", '("div2", "f_out_mhz"): (749, 751),'), ("x.sv", "  f_mhz = 4500.0;"),
]

CLEAN = [
    ("x.py", "FREF = sequence.FREF"), ("x.py", "T_REF = 1 / FREF"), ("x.py", "f = N * FREF"),
    ("x.py", "# a comment at 150e6"), ("x.py", '"""A docstring at 150e6 and 6.667 ns."""'),
    ("x.py", "REF_FLOOR_DBC = -150"), ("x.py", "t = np.arange(150) / fs"),
    ("x.py", "F_REF_LOW, F_REF_HIGH = 146.7e6, 153.3e6"), ("x.py", "F = 4.6e9"),
    ("x.py", "tedge = 50e-12"), ("x.py", "T_SETTLE = 5e-9"), ("x.py", "KVCO_STEP = 0.05"),
    ("x.sp", "* an ideal 150 MHz clock"), ("x.sp", ".param tmax=4.4p tedge=50p ncyc=60"),
    ("x.sp", "XM1 a b c d nfet w=150 l=0.15 $ 150 MHz"), ("x.sp", "tran $&tstep $&tstop 0"),
    ("x.sp", ".param fin={10*fref} tstop={5/fref}"), ("x.sv", "  // 150 MHz, 6.667 ns"),
    ("x.sv", '  t_ref = 1e3 / param("ref_mhz");'), ("x.txt", "div4_delay_ps 150"),
    ("x.txt", "ilfd_ftrim_c4_mhz 1500.0"), ("x.txt", "# ref_mhz 150"),
    ("x.py", 'f_out_mhz = FREF_MHZ * 10'), ("x.py", 'for fr in (146.7, 153.3):  # ref_mhz'),
]


@pytest.mark.parametrize("name,line", PLANTED)
def test_planted_line_is_found(tmp_path, name, line):
    p = tmp_path / name
    p.write_text(f"{line}\n")
    assert file_hits(name, p.read_text(), set()), line


@pytest.mark.parametrize("name,line", CLEAN)
def test_clean_line_passes(tmp_path, name, line):
    p = tmp_path / name
    p.write_text(f"{line}\n")
    assert file_hits(name, p.read_text(), set()) == [], line


def test_scan_lists_a_planted_file_and_passes_a_clean_tree(tmp_path):
    lib = tmp_path / "benches" / "lib"
    lib.mkdir(parents=True)
    (lib / "sequence.py").write_text("FREF = 150e6\n")
    (tmp_path / "plots").mkdir()
    (tmp_path / "plots" / "p.py").write_text("import sequence\nT = 1 / sequence.FREF\n")
    assert scan(str(tmp_path)) == []
    (tmp_path / "plots" / "q.py").write_text("x = 1\nT = 1 / 150e6\n")
    assert [h.split(" ", 1)[0] for h in scan(str(tmp_path))] == ["plots/q.py:2:"]


def test_an_unknown_file_kind_fails(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "notes.rst").write_text("150 MHz\n")
    with pytest.raises(ValueError):
        scan(str(tmp_path))


def test_deck_default_allowed_only_where_spice_deck_builds_it(tmp_path):
    deck = ".param fref=150e6 fin={10*fref}\n"
    bench = tmp_path / "benches" / "b"
    bench.mkdir(parents=True)
    (bench / "b.sp").write_text(deck)
    (bench / "b.py").write_text('import spice\nspice.deck("b", dt=0)\n')
    assert "b" in built_by_spice_deck(str(tmp_path))
    assert file_hits("benches/b/b.sp", deck, built_by_spice_deck(str(tmp_path))) == []
    (bench / "c.py").write_text('import other\nother.deck("b", folder, {})\n')
    assert "b" not in built_by_spice_deck(str(tmp_path))
    assert file_hits("benches/b/b.sp", deck, built_by_spice_deck(str(tmp_path)))
    # a default on another param, or a second literal on the line, is never allowed
    assert file_hits("benches/b/b.sp", ".param fref=150e6 fin=1.5e9\n", {"b"})


# the one source reaches the decks and the models

def _fake_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")


def _last_fref(text):
    body = text.rpartition("\n.end")[0]
    vals = re.findall(r"^\.param\b.*?\bfref\s*=\s*([^\s{}]+)", body, re.M | re.I)
    return vals[-1]


def test_spice_deck_sets_fref_from_the_one_source(monkeypatch):
    _fake_corner(monkeypatch)
    decks = sorted(os.path.basename(p)[:-3]
                   for p in glob.glob(os.path.join(ROOT, "benches", "*", "*.sp"))
                   if re.search(r"^\.param\b.*\bfref\s*=", open(p).read(), re.M | re.I))
    assert decks, "no deck with a fref default"
    monkeypatch.setattr(sequence, "FREF", 153.3e6)
    for name in decks:
        if name not in built_by_spice_deck(ROOT):
            continue
        assert float(_last_fref(spice.deck(name))) == 153.3e6, name
    # a script may still name its own
    assert float(_last_fref(spice.deck("pfd", fref=146.7e6))) == 146.7e6


def test_model_parameters_take_the_reference_from_the_one_source(monkeypatch, tmp_path):
    import sim
    monkeypatch.setattr(sequence, "FREF", 153.3e6)
    assert float(sim.merged_params(sim.DEFAULTS, [])["ref_mhz"]) == pytest.approx(153.3)
    assert float(sim.merged_params(sim.DEFAULTS, ["ref_mhz=146.7"])["ref_mhz"]) == 146.7
    stale = tmp_path / "p.txt"
    stale.write_text("ref_mhz 150\n")
    with pytest.raises(sim.SimError):
        sim.merged_params(str(stale), [])
