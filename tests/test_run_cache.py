"""The runs' reuse within one make test: the key follows the deck's text, every project file
that it includes and the bench's cells that it instantiates, and a reused run gives the files
that its first run wrote."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = """* The cells of bench x
.subckt inv a y vdd vss
M1 y a vdd vdd pch w=1 l=0.15
.ends
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends
.subckt other a y
R1 a y 1k
.ends
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    (tmp_path / "coil.spice").write_text(".subckt coil a b\nL1 a b 1n\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return tmp_path


def deck(tmp_path, body="Xb in out vdd 0 buf\n", param="1"):
    return (f"title\n.include {tmp_path}/cells.spice\n.include {tmp_path}/coil.spice\n"
            f".include {tmp_path}/kit/models.spice\n{body}.param p={param}\n"
            "wrdata out.txt v(out)\n.end\n")


def test_the_key_follows_the_text_and_the_included_files(bench):
    k = spice.run_key(deck(bench), str(bench))
    assert k == spice.run_key(deck(bench), str(bench))
    assert k != spice.run_key(deck(bench, param="2"), str(bench))
    (bench / "coil.spice").write_text(".subckt coil a b\nL1 a b 2n\n.ends\n")
    assert k != spice.run_key(deck(bench), str(bench))


def test_the_key_follows_only_the_cells_that_the_deck_instantiates(bench):
    k = spice.run_key(deck(bench), str(bench))
    (bench / "cells.spice").write_text(CELLS.replace("R1 a y 1k", "R1 a y 2k")
                                       .replace("bench x", "bench y"))
    assert k == spice.run_key(deck(bench), str(bench))
    (bench / "cells.spice").write_text(CELLS.replace("w=1 l=0.15", "w=2 l=0.15"))
    assert k != spice.run_key(deck(bench), str(bench))


def test_an_element_or_a_comment_named_like_a_cell_does_not_reach_it(bench):
    body = "Xb in out vdd 0 buf\nCother out 0 1f $ other\n* the other cell\n"
    k = spice.run_key(deck(bench, body=body), str(bench))
    (bench / "cells.spice").write_text(CELLS.replace("R1 a y 1k", "R1 a y 2k"))
    assert k == spice.run_key(deck(bench, body=body), str(bench))
    body = "Xb in out vdd 0 buf\nXo out\n+ 0 other\n"
    k = spice.run_key(deck(bench, body=body), str(bench))
    (bench / "cells.spice").write_text(CELLS.replace("R1 a y 1k", "R1 a y 3k"))
    assert k != spice.run_key(deck(bench, body=body), str(bench))


def test_a_missing_project_file_leaves_the_run_unkeyed(bench):
    with pytest.raises(spice.Unkeyed):
        spice.run_key(deck(bench).replace("coil.spice", "gone.spice"), str(bench))


class FakeNgspice:
    """Stands in for ngspice: writes out.txt from the deck's p and a log; counts its runs."""

    def __init__(self):
        self.runs = 0

    def __call__(self, cmd, cwd, **_):
        self.runs += 1
        text = open(os.path.join(cwd, cmd[2])).read()
        p = text.split(".param p=")[1].split()[0]
        with open(os.path.join(cwd, "out.txt"), "w") as f:
            f.write(f"p {p} run {self.runs}\n")
        with open(os.path.join(cwd, cmd[4]), "w") as f:
            f.write("ok\n")
        return subprocess.CompletedProcess(cmd, 0)


def run_setup(bench, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(spice.subprocess, "run", fake)
    monkeypatch.setattr(spice, "SLOT_DIR", str(bench / "slots"))
    monkeypatch.setenv(spice.CACHE, str(bench / "cache"))
    monkeypatch.delenv("HAGLI_DEVICE_RUNS", raising=False)
    for d in ("a", "b"):
        os.makedirs(bench / d, exist_ok=True)
    return fake


def test_an_equal_deck_takes_the_first_runs_files(bench, monkeypatch):
    fake = run_setup(bench, monkeypatch)
    spice.run("one", deck(bench), str(bench / "a"))
    spice.run("two", deck(bench), str(bench / "b"))
    assert fake.runs == 1
    assert (bench / "b" / "out.txt").read_text() == "p 1 run 1\n"
    assert (bench / "b" / "two.log").read_text() == "ok\n"
    assert (bench / "b" / "cache_hits.txt").read_text().startswith("two ")
    spice.run("three", deck(bench, param="2"), str(bench / "b"))
    assert fake.runs == 2
    assert (bench / "b" / "out.txt").read_text() == "p 2 run 2\n"


def test_no_reuse_outside_make_test(bench, monkeypatch):
    fake = run_setup(bench, monkeypatch)
    monkeypatch.delenv(spice.CACHE)
    spice.run("one", deck(bench), str(bench / "a"))
    spice.run("two", deck(bench), str(bench / "b"))
    assert fake.runs == 2


def test_a_failed_run_is_not_kept(bench, monkeypatch):
    fake = run_setup(bench, monkeypatch)

    def failing(cmd, cwd, **kw):
        fake(cmd, cwd, **kw)
        with open(os.path.join(cwd, cmd[4]), "w") as f:
            f.write("Error: no such node\n")
        return subprocess.CompletedProcess(cmd, 0)

    monkeypatch.setattr(spice.subprocess, "run", failing)
    with pytest.raises(MeasureError):
        spice.run("one", deck(bench), str(bench / "a"))
    monkeypatch.setattr(spice.subprocess, "run", fake)
    spice.run("two", deck(bench), str(bench / "b"))
    assert fake.runs == 2


def test_a_run_waiting_for_an_equal_deck_holds_no_slot(bench, monkeypatch):
    import fcntl
    import threading
    import time
    fake = run_setup(bench, monkeypatch)
    monkeypatch.setattr(spice, "SLOTS", 1)
    monkeypatch.setattr(spice, "RESERVED", 0)
    os.makedirs(bench / "cache")
    entry = os.path.join(bench / "cache", spice.run_key(deck(bench), str(bench / "a")))
    lock = open(entry + ".lock", "a")
    fcntl.flock(lock, fcntl.LOCK_EX)
    t = threading.Thread(target=spice.run, args=("one", deck(bench), str(bench / "a")))
    t.start()
    time.sleep(0.5)
    slot = spice._try_slot(spice.OTHER)
    assert slot is not None
    slot.close()
    os.makedirs(os.path.join(entry, "out"))
    open(os.path.join(entry, "out", "out.txt"), "w").write("p 1 run 0\n")
    open(os.path.join(entry, "log"), "w").write("ok\n")
    open(os.path.join(entry, "files"), "w").write("out.txt\n")
    lock.close()
    t.join(5)
    assert not t.is_alive() and fake.runs == 0
    assert (bench / "a" / "out.txt").read_text() == "p 1 run 0\n"


def tran_deck(tmp_path):
    return (f"title\n.include {tmp_path}/cells.spice\nXb in out vdd 0 buf\n.param p=1\n"
            ".control\ntran 1n 10n\nwrdata out.txt v(out)\n.endc\n.end\n")


def test_a_probed_run_serves_the_equal_deck_probed_or_not(bench, monkeypatch):
    fake = run_setup(bench, monkeypatch)
    collected = []
    monkeypatch.setattr(spice.device_voltage, "collect", lambda d, tag, names: collected.append(tag))
    monkeypatch.setenv(spice.device_voltage.TOKEN, "probing")
    spice.run("one", tran_deck(bench), str(bench / "a"))
    assert "devv_" in (bench / "a" / "one.sp").read_text()
    spice.run("again", tran_deck(bench), str(bench / "b"))
    assert fake.runs == 1 and collected == ["one", "again"]
    monkeypatch.delenv(spice.device_voltage.TOKEN)
    spice.run("two", tran_deck(bench), str(bench / "b"))
    assert fake.runs == 1
    assert (bench / "b" / "out.txt").read_text() == "p 1 run 1\n"
    assert "devv_" not in (bench / "b" / "two.sp").read_text()
    spice.run("three", tran_deck(bench), str(bench / "b"), probe=True)
    assert fake.runs == 1 and collected == ["one", "again"]
    assert "devv_" in (bench / "b" / "three.sp").read_text()


def test_a_probed_run_runs_after_the_equal_unprobed_deck(bench, monkeypatch):
    fake = run_setup(bench, monkeypatch)
    monkeypatch.setattr(spice.device_voltage, "collect", lambda *a: None)
    spice.run("one", tran_deck(bench), str(bench / "a"))
    monkeypatch.setenv(spice.device_voltage.TOKEN, "probing")
    spice.run("two", tran_deck(bench), str(bench / "b"))
    assert fake.runs == 2
    assert (bench / "b" / "out.txt").read_text() == "p 1 run 2\n"
