"""The ngspice slots: no more runs at once than slots, and the loop's urgent runs leave the
reserved ones to the other benches."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import spice  # noqa: E402


def test_slots_run_out_and_urgent_runs_leave_the_reserved(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "SLOTS", 4)
    monkeypatch.setattr(spice, "RESERVED", 2)
    held = [spice._try_slot(True), spice._try_slot(True)]
    assert all(held) and spice._try_slot(True) is None
    held += [spice._try_slot(False), spice._try_slot(False)]
    assert all(held) and spice._try_slot(False) is None
    assert sorted(os.path.basename(f.name) for f in held) == ["slot0", "slot1", "slot2", "slot3"]
    held.pop().close()
    f = spice._try_slot(False)
    assert f is not None
    held.append(f)
    for f in held:
        f.close()
    assert spice._try_slot(False) is not None
