"""Known answers for the ILFD's lock test and its trim pairs: a divider that Adler's equation drives
just outside and just inside its locking range, and the codes that the trim picks over the
reference's range on counts quantised either way."""
import math
import os
import sys

import numpy as np
import pytest

sys.path[:0] = [os.path.join(os.path.dirname(__file__), "..", "benches", d) for d in ("lib", "ilfd")]
import ilfd  # noqa: E402
import measure as m  # noqa: E402
import sequence  # noqa: E402

F_OUT = 1.5e9        # the divider's free-running output
HALF_RANGE = 45e6    # its locking range's half-width at the output, 3%


def adler(eps, t_end=1.2e-6, dt=10e-12, psi0=0.0):
    """Input edges at three times the edge of the range moved out by eps of its half-width
    (inside for eps < 0), and the output edges of a divider whose phase psi against a third of
    the input follows Adler's equation, dpsi/dt = 2 pi (F_OUT - fin/3 + HALF_RANGE sin psi)
    ("A Study of Locking Phenomena in Oscillators", its equation for the beat), by RK4."""
    fin = 3 * (F_OUT + HALF_RANGE * (1 + eps))
    w_off, w_l = 2 * math.pi * (F_OUT - fin / 3), 2 * math.pi * HALF_RANGE

    def rate(p):
        return w_off + w_l * math.sin(p)

    n = int(round(t_end / dt))
    psi = np.empty(n + 1)
    psi[0] = p = psi0
    for k in range(n):
        a = rate(p)
        b = rate(p + a * dt / 2)
        c = rate(p + b * dt / 2)
        d = rate(p + c * dt)
        p += (a + 2 * b + 2 * c + d) * dt / 6
        psi[k + 1] = p
    t = np.arange(n + 1) * dt
    total = 2 * math.pi * fin / 3 * t + psi
    turns = np.arange(math.ceil(total[0] / (2 * math.pi)), math.floor(total[-1] / (2 * math.pi)) + 1)
    return np.interp(2 * math.pi * turns, total, t), np.arange(int(t_end * fin) + 1) / fin, psi, t


def test_adler_just_outside_an_edge_fails_in_every_window():
    out, inp, psi, t = adler(1e-3)
    # one slip each beat period, about 500 ns: the phase lingers near pi/2 for most of it, where
    # it drifts by eps of the range, 29 ppm, against the test's 10 ppm
    slowest = t[np.argmin(np.abs(np.diff(psi)))]
    starts = sorted(set(np.arange(20e-9, 1.0e-6, 20e-9)) | {max(slowest - 60e-9, 0.0)})
    for t_from in starts:
        r = m.injection_locked(out, inp, 3, t_from, periods=ilfd.PERIODS)
        assert not r["ok"] and r["ppm"] > 25, (t_from, r)


def test_adler_just_inside_an_edge_locks_once_settled():
    out, inp, _, _ = adler(-1e-3, psi0=1.2)
    r = m.injection_locked(out, inp, 3, 0.9e-6, periods=ilfd.PERIODS)
    assert r["ok"] and r["ppm"] < 1 and r["slip"] < 0.01


# trim pairs

def steps(step=0.02, centre=1.5e9):
    """Trim-state frequencies a code apart by `step`, code 4 at `centre`."""
    return {c: centre * (1 + step * (c - 4)) for c in range(8)}


def intervals(free_all):
    free = {}

    def known(c):
        if c not in free:
            free[c] = free_all[c]
        return free[c]

    return ilfd.trim_intervals(known, free, sequence.FREF_LOW, sequence.FREF_HIGH), free


def test_trim_intervals_cover_the_range_with_the_nearest_codes():
    found, _ = intervals(steps())
    # 10 x fref spans 1.467 to 1.533 GHz: codes 3, 4 and 5 (1.47, 1.50, 1.53 GHz), and 2 and 6
    # where a boundary half a step out is reached
    assert set(found) == {3, 4, 5}
    assert found[3][0] == sequence.FREF_LOW and found[5][1] == sequence.FREF_HIGH
    # code 4 is picked between the boundaries with its neighbours, 1.485 and 1.515 GHz, widened
    # by up to one count in 256 either way
    lo, hi, fail = found[4]
    assert 148.5e6 * (1 - 1.5 / 256) < lo < 148.5e6 and 151.5e6 < hi < 151.5e6 * (1 + 1.5 / 256)
    assert not fail
    # neighbours overlap where a count's outcome decides
    assert found[3][1] > lo and found[5][0] < hi


def test_trim_intervals_take_both_outcomes_of_a_count():
    # codes 3 and 4 one count apart at 150 MHz's neighbourhood: the pick at a boundary depends
    # on the window's phase, so both codes stand for the references around it
    free = steps(step=1 / 256 * 1.001, centre=1.5e9)
    found, _ = intervals(free)
    for c in found:
        assert found[c][0] < found[c][1]
    at_150 = ilfd.trim_picks(lambda c: free[c], 150e6)
    assert len({c for c, _ in at_150}) >= 2


def test_trim_intervals_flag_a_reach_beyond_the_end_code():
    found, _ = intervals(steps(step=0.002))
    assert found[0][2] or found[7][2]


def test_trim_intervals_measure_only_what_the_search_asks():
    _, free = intervals(steps())
    assert 0 not in free and 7 not in free


def test_trim_picks_with_a_dead_code_sets_fail():
    free = steps()
    free[4] = None
    assert all(fail for _, fail in ilfd.trim_picks(lambda c: free[c], 150e6))


def test_closure_swing_is_the_locked_row():
    assert ilfd.closure_swing() == pytest.approx(0.0222)
