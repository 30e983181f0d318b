import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches", "lib"))
import measure  # noqa: E402

T_VCO = 1 / 4.5e9


def edges(divide_by, delay=0.7e-9, jitter=0.0, periods=12):
    """VCO edges, and feedback edges `delay` after every divide_by-th one (a list of ratios, one
    a feedback period, or one ratio for all), each moved by up to `jitter` (fixed seed)."""
    ratios = divide_by if isinstance(divide_by, list) else [divide_by] * periods
    vco = np.arange(sum(ratios) + 40) * T_VCO
    fb = 5 * T_VCO + np.concatenate([[0], np.cumsum(ratios)]) * T_VCO + delay
    fb += np.random.default_rng(1).uniform(-jitter, jitter, len(fb))
    return fb, vco


def test_divide_by_30_reads_zero():
    assert measure.count_error(*edges(30), 30) == 0


@pytest.mark.parametrize("n", [29, 31])
def test_a_chain_dividing_by_29_or_31_fails(n):
    assert measure.count_error(*edges(n), 30) == 1


def test_one_slipped_period_is_seen():
    assert measure.count_error(*edges([30] * 5 + [32] + [30] * 5), 30) == 2


def test_a_delay_of_whole_vco_periods_does_not_miscount():
    fb, vco = edges(30, delay=4 * T_VCO, jitter=0.05 * T_VCO)
    assert measure.count_error(fb, vco, 30) == 0
    fb, vco = edges(3, delay=7 * T_VCO, jitter=0.05 * T_VCO, periods=200)
    assert measure.count_error(fb, vco, 3) == 0


def test_input_edges_must_cover_the_feedback():
    fb, vco = edges(30)
    with pytest.raises(measure.MeasureError):
        measure.count_error(fb, vco[vco < fb[-1]], 30)
