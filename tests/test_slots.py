"""The ngspice slots: no more runs at once than slots, bench loop's chain within all but the
reserved ones, and no other run taking a slot that a waiting chain run could take."""
import fcntl
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import spice  # noqa: E402


def slots(tmp_path, monkeypatch, n=4, reserved=2):
    monkeypatch.setattr(spice, "SLOT_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "SLOTS", n)
    monkeypatch.setattr(spice, "RESERVED", reserved)


def waiting(tmp_path, lvl):
    """A chain run of another process waiting: its marker file, locked."""
    assert lvl == spice.CHAIN
    f = open(os.path.join(tmp_path, "wait_chain_1_1"), "a")
    fcntl.flock(f, fcntl.LOCK_EX)
    return f


def test_slots_run_out_and_the_chain_leaves_the_reserved(tmp_path, monkeypatch):
    slots(tmp_path, monkeypatch)
    held = [spice._try_slot(spice.CHAIN), spice._try_slot(spice.CHAIN)]
    assert all(held) and spice._try_slot(spice.CHAIN) is None
    held += [spice._try_slot(spice.OTHER), spice._try_slot(spice.OTHER)]
    assert all(held) and spice._try_slot(spice.OTHER) is None
    assert sorted(os.path.basename(f.name) for f in held) == ["slot0", "slot1", "slot2", "slot3"]
    held.pop().close()
    f = spice._try_slot(spice.OTHER)
    assert f is not None
    held.append(f)
    for f in held:
        f.close()
    assert spice._try_slot(spice.OTHER) is not None


def test_a_waiting_chain_run_keeps_its_slots_from_the_others(tmp_path, monkeypatch):
    slots(tmp_path, monkeypatch)
    w = waiting(tmp_path, spice.CHAIN)
    f = spice._try_slot(spice.OTHER)
    assert os.path.basename(f.name) in ("slot2", "slot3")
    g = spice._try_slot(spice.OTHER)
    assert os.path.basename(g.name) in ("slot2", "slot3")
    assert spice._try_slot(spice.OTHER) is None
    w.close()
    h = spice._try_slot(spice.OTHER)
    assert h is not None
    for x in (f, g, h):
        x.close()


def test_a_marker_that_no_run_holds_is_no_waiting_run(tmp_path, monkeypatch):
    slots(tmp_path, monkeypatch)
    open(os.path.join(tmp_path, "wait_chain_9_9"), "a").close()
    f = spice._try_slot(spice.OTHER)
    assert f is not None
    f.close()


def test_pools_and_blocks_set_the_level(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv(spice.URGENT, raising=False)
    assert spice.level() == spice.OTHER
    with spice.at_level(spice.CHAIN):
        assert spice.level() == spice.CHAIN
        with spice.pool(1) as p:
            assert p.submit(spice.level).result() == spice.CHAIN
    assert spice.level() == spice.OTHER
    with spice.pool(1, spice.OTHER) as p:
        assert p.submit(spice.level).result() == spice.OTHER
