"""Tests of Hagli's measurement code: known-answer signals, worst-case picks in both orders, and
missing or garbled ngspice output (a clear MeasureError, never a zero or a pass)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path[:0] = [os.path.join(os.path.dirname(__file__), "..", "benches", d) for d in ("lib", "ilfd", "crossings")]
import measure as m  # noqa: E402
from measure import MeasureError  # noqa: E402


# known-answer signals

def sine(f, t_end, steps_per_cycle=50, phase=0.0, amp=1.0, offset=0.0):
    t = np.arange(0, t_end, 1 / (f * steps_per_cycle))
    return t, offset + amp * np.sin(2 * math.pi * f * t + phase)


def test_frequency_of_a_sine_is_exact_to_ppm():
    f = 4.5e9
    t, v = sine(f, 40e-9, phase=0.3)
    assert m.frequency(t, v, 0.0, t_start=2e-9) == pytest.approx(f, rel=1e-6)


def test_frequency_with_offset_level():
    t, v = sine(1.5e9, 100e-9, offset=1.8, amp=0.4)
    assert m.frequency(t, v, 1.8) == pytest.approx(1.5e9, rel=1e-6)


def test_frequency_of_a_flat_line_fails():
    t = np.linspace(0, 1e-8, 1000)
    with pytest.raises(MeasureError, match="no oscillation"):
        m.frequency(t, np.zeros_like(t), 0.5)


def test_frequency_error_ppm_known_offset():
    f = 150e6 * (1 + 50e-6)
    edges = np.arange(200) / f
    assert m.frequency_error_ppm(edges, 150e6, 0.0) == pytest.approx(50, abs=0.01)


def test_frequency_error_ppm_too_few_edges():
    with pytest.raises(MeasureError):
        m.frequency_error_ppm([1e-9, 2e-9], 150e6, 0.0)


def test_crossings_falling_and_rising():
    t, v = sine(1e9, 5e-9)
    up = m.crossings(t, v, 0.0, rising=True)
    dn = m.crossings(t, v, 0.0, rising=False)
    assert np.allclose(np.diff(up), 1e-9, rtol=1e-6)
    assert dn[0] == pytest.approx(0.5e-9, rel=1e-4)


# injection lock

FIN = 4.5e9


def divided(fin=FIN, n_in=1500, offset=0.1e-9, error_ppm=0.0, slip_at=None):
    """Input edges at fin and a divider's output edges at a third of it, its frequency off by
    error_ppm, and one slip of an input period (a third of an output period) at slip_at."""
    t_in = np.arange(n_in) / fin
    t_out = offset + np.arange(n_in // 3 - 2) * 3 / fin * (1 + error_ppm * 1e-6)
    if slip_at is not None:
        t_out = np.where(t_out > slip_at, t_out + 1 / fin, t_out)
    return t_out, t_in


def test_lock_of_a_divider_by_three():
    t_out, t_in = divided()
    r = m.injection_locked(t_out, t_in, 3, 10e-9)
    assert r["ok"] and r["slip"] < 1e-9 and r["ppm"] < 1e-6 and r["periods"] >= 200
    assert r["phase"] == pytest.approx(0.1e-9 * FIN % 1, abs=1e-6)


def test_one_slip_of_a_third_of_a_period_fails():
    t_out, t_in = divided(slip_at=200e-9)
    r = m.injection_locked(t_out, t_in, 3, 10e-9)
    assert not r["ok"] and r["slip"] > 0.15


def test_a_slip_before_the_window_is_not_judged():
    t_out, t_in = divided(slip_at=5e-9)
    assert m.injection_locked(t_out, t_in, 3, 10e-9)["ok"]


def test_slips_every_forty_ns_give_a_beat_of_25_mhz():
    t_in = np.arange(1500) / FIN
    t_out = 0.1e-9 + np.arange(498) * 3 / FIN
    for at in (70e-9, 110e-9, 150e-9, 190e-9, 230e-9, 270e-9, 310e-9):
        t_out = np.where(t_out > at, t_out + 1 / FIN, t_out)
    r = m.injection_locked(t_out, t_in, 3, 50e-9)
    assert not r["ok"] and r["beat"] == pytest.approx(25e6, rel=0.01)


def test_twenty_ppm_off_fails_though_the_phase_stays_in_bound():
    t_out, t_in = divided(error_ppm=20)
    r = m.injection_locked(t_out, t_in, 3, 10e-9)
    assert not r["ok"] and r["slip"] < 0.1 and r["ppm"] == pytest.approx(20, rel=0.01)


def test_free_running_off_the_ratio_fails():
    t_in = np.arange(1500) / FIN
    t_out = 0.1e-9 + np.arange(480) / 1.48e9
    assert not m.injection_locked(t_out, t_in, 3, 10e-9)["ok"]


def test_too_few_periods_after_settling_fails():
    t_out, t_in = divided()
    with pytest.raises(MeasureError, match="output periods"):
        m.injection_locked(t_out, t_in, 3, 250e-9)


def test_missing_or_short_input_fails():
    t_out, t_in = divided()
    for bad in ([], t_in[:300], t_in[100:]):
        with pytest.raises(MeasureError):
            m.injection_locked(t_out, bad, 3, 10e-9)


def test_garbled_input_fails():
    t_out, t_in = divided()
    gap = np.delete(t_in, 700)
    shuffled = t_in.copy()
    shuffled[[600, 601]] = shuffled[[601, 600]]
    nan = t_in.copy()
    nan[650] = np.nan
    for bad in (gap, shuffled, nan, t_in.reshape(-1, 3)):
        with pytest.raises(MeasureError):
            m.injection_locked(t_out, bad, 3, 10e-9)


def waveforms(slip_at, t_end=330e-9, steps=50):
    """A sine input and a divided sine output whose phase turns by a third of a period over
    about a nanosecond at slip_at (none if None), sampled as a transient run samples them."""
    t = np.arange(0, t_end, 1 / (FIN * steps))
    turn = 0 if slip_at is None else (1 + np.tanh((t - slip_at) / 0.3e-9)) / 3 * math.pi
    return t, np.sin(2 * math.pi * FIN * t), np.sin(2 * math.pi * FIN / 3 * t + 0.4 + turn)


@pytest.mark.parametrize("slip_at, ok", [(None, True), (150e-9, False), (300e-9, False)])
def test_lock_on_waveforms(slip_at, ok):
    t, vin, vout = waveforms(slip_at)
    r = m.injection_locked(m.crossings(t, vout, 0.0), m.crossings(t, vin, 0.0), 3, 50e-9)
    assert r["ok"] == ok and r["periods"] >= 200


def test_lock_of_a_flat_output_fails():
    t, vin, _ = waveforms(None)
    with pytest.raises(MeasureError, match="output periods"):
        m.injection_locked(m.crossings(t, 0 * t, 0.0), m.crossings(t, vin, 0.0), 3, 50e-9)


def test_fundamental_amplitude_of_a_pulse_train():
    # a rectangular pulse of height A, width w, period T has fundamental 2A/pi * sin(pi w / T)
    T, w, A = 1 / 150e6, 100e-12, 400e-6
    t = np.arange(0, 20 * T, 1e-12)
    x = np.where((t % T) < w, A, 0.0)
    exp = 2 * A / math.pi * math.sin(math.pi * w / T)
    assert m.fundamental(t, x, 150e6, 2 * T) == pytest.approx(exp, rel=0.02)


def test_spur_known_answer():
    # Kvco 130 MHz/V, V1 = 1 uV at 150 MHz: beta/2 = 130e6 * 1e-6 / 300e6
    assert m.spur_dbc(1e-6, 1.0, 130e6, 150e6) == pytest.approx(
        20 * math.log10(130e6 * 1e-6 / 300e6), abs=1e-9)


def test_spur_without_ripple_fails():
    with pytest.raises(MeasureError):
        m.spur_dbc(0.0, 1e3, 130e6, 150e6)


def test_lpf_impedance_limits():
    # far above the zero the capacitor C2 dominates in parallel with R
    z = m.lpf_impedance(150e6, 12e3, 22e-12, 0.75e-12)
    zr = 1 / abs(1 / 12e3 + 2j * math.pi * 150e6 * 0.75e-12)
    assert z == pytest.approx(zr, rel=0.01)


def test_zero_crossing_secant():
    assert m.zero_crossing([0, 10e-12], [-1.0, 1.0]) == pytest.approx(5e-12)
    assert m.zero_crossing([10e-12, 0, 20e-12], [1.0, -1.0, 3.0]) == pytest.approx(5e-12)


def test_zero_crossing_extrapolates_from_nearest_pair():
    assert m.zero_crossing([0, 1], [1.0, 2.0]) == pytest.approx(-1.0)


def test_zero_crossing_flat_fails():
    with pytest.raises(MeasureError):
        m.zero_crossing([0, 1], [1.0, 1.0])


# band overlap

def bands(n=16, f0=4.12e9, step=0.011, width_steps=3.0):
    out = []
    for k in range(n):
        c = f0 * (1 + step) ** k
        out.append((c * (1 - width_steps * step / 2), c * (1 + width_steps * step / 2)))
    return out


def test_band_overlap_known_answer():
    # width 3 steps, centres one step apart: each pair overlaps by 2 steps
    assert m.band_overlap(bands()) == pytest.approx(2.0, rel=0.02)


def test_band_overlap_finds_a_gap():
    b = bands(width_steps=0.8)
    assert m.band_overlap(b) < 0


def test_band_overlap_ignores_bands_outside_the_span():
    b = bands()
    # spoil a pair far below 4.40 GHz: it must not count
    b[0] = (b[0][0], b[1][0] - 1e6)
    assert m.band_overlap(b) == pytest.approx(2.0, rel=0.02)


def test_band_overlap_rejects_falling_bands():
    with pytest.raises(MeasureError, match="rise"):
        m.band_overlap(list(reversed(bands())))


# worst-case picks in both orders

@pytest.mark.parametrize("vals", [[-50.0, -44.0, -47.0], [-47.0, -44.0, -50.0]])
def test_worst_of_a_ceiling_in_both_orders(vals):
    assert m.worst(vals, "max") == -44.0


@pytest.mark.parametrize("vals", [[4.41, 4.38, 4.45], [4.45, 4.38, 4.41]])
def test_worst_of_a_floor_in_both_orders(vals):
    assert m.worst(vals, "min") == 4.38


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        m.worst([], "max")


def test_worst_with_nan_fails():
    with pytest.raises(MeasureError):
        m.worst([1.0, float("nan")], "max")


# the logic's search

def counts_for(freqs, target_f, target=256):
    return lambda c: m.window_count(freqs[c], target_f, target)


def test_sar_finds_the_nearest_code_when_it_is_the_neighbour():
    # codes 1.6% apart; the target sits just above code 5's frequency, so the search ends on 5
    # but the nearest is 6 only if it is nearer: here it is 5
    f = [1.5e9 * (1 + 0.016 * (c - 4)) for c in range(8)]
    code, counts, fail = m.sar_nearest(counts_for(f, f[5] * 1.002), 3, 256)
    assert code == 5 and not fail
    # target just below code 6: the search ends on 5, the neighbour 6 is nearer
    code, counts, fail = m.sar_nearest(counts_for(f, f[6] * 0.998), 3, 256)
    assert code == 6 and not fail
    assert len(counts) <= 4  # three windows and one on the neighbour


def test_sar_every_target_gives_the_nearest_code():
    f = [1.5e9 * (1 + 0.016 * (c - 4)) for c in range(8)]
    for x in np.linspace(0.95, 1.05, 101):
        tf = 1.5e9 * x
        code, counts, fail = m.sar_nearest(counts_for(f, tf), 3, 256)
        errs = [abs(m.window_count(fc, tf) - 256) for fc in f]
        assert errs[code] == min(errs)


def test_sar_beyond_reach_sets_fail():
    f = [1.5e9 * (1 + 0.016 * (c - 4)) for c in range(8)]
    code, counts, fail = m.sar_nearest(counts_for(f, 1.5e9 * 1.12), 3, 256)
    assert code == 7 and fail
    code, counts, fail = m.sar_nearest(counts_for(f, 1.5e9 * 0.88), 3, 256)
    assert code == 0 and fail


def test_sar_dead_oscillator_sets_fail():
    code, counts, fail = m.sar_nearest(lambda c: None, 3, 256)
    assert fail


def test_window_count_quantises_down():
    assert m.window_count(1.5e9, 1.5e9) == 256
    assert m.window_count(1.5e9 * 0.999, 1.5e9) == 255


# missing or garbled ngspice output

def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        m.read_wrdata(str(tmp_path / "none.txt"), 1)


def test_read_wrdata_garbled_line(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" 0.0 1.0\n 1e-12 1.1\n 2e-12 abc\n")
    with pytest.raises(MeasureError, match="unparsed"):
        m.read_wrdata(str(p), 1)


def test_read_wrdata_wrong_columns(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" 0.0 1.0 0.0\n 1e-12 1.1 0.0\n")
    with pytest.raises(MeasureError, match="columns"):
        m.read_wrdata(str(p), 1)


def test_read_wrdata_empty(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("")
    with pytest.raises(MeasureError, match="too few"):
        m.read_wrdata(str(p), 1)


def test_read_wrdata_nan(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" 0.0 1.0\n 1e-12 nan\n")
    with pytest.raises(MeasureError, match="non-finite"):
        m.read_wrdata(str(p), 1)


def test_read_wrdata_two_vectors(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" 0.0 1.0 0.0 2.0\n 1e-12 1.5 1e-12 2.5\n")
    t, (a, b) = m.read_wrdata(str(p), 2)
    assert list(b) == [2.0, 2.5]


def test_read_values_missing_name(tmp_path):
    p = tmp_path / "log"
    p.write_text("f_hz = 4.5e9\n")
    with pytest.raises(MeasureError, match="no value for kvco"):
        m.read_values(str(p), ["f_hz", "kvco"])


def test_read_values_garbled(tmp_path):
    p = tmp_path / "log"
    p.write_text("f_hz = failed\n")
    with pytest.raises(MeasureError, match="unparsed"):
        m.read_values(str(p), ["f_hz"])


def test_read_values_known(tmp_path):
    p = tmp_path / "log"
    p.write_text("Circuit: x\nf_hz               =  4.500000e+09\n")
    assert m.read_values(str(p), ["f_hz"]) == {"f_hz": 4.5e9}


# bisection of a bracket

def test_bisect_highest_known_answer():
    x = m.bisect_highest(lambda f: f <= 7.1e9, 0.5e9, 10e9, 20, "division")
    assert x == pytest.approx(7.1e9, rel=1e-5) and x <= 7.1e9


def test_bisect_highest_bad_brackets_fail():
    with pytest.raises(MeasureError, match="low end"):
        m.bisect_highest(lambda f: False, 1.0, 2.0, 5, "division")
    with pytest.raises(MeasureError, match="raise the bracket"):
        m.bisect_highest(lambda f: True, 1.0, 2.0, 5, "division")


# device voltages

NETLIST = """* cells
.subckt other a b
XMo a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt pair vdd vss tp tn
XM1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XC1 tp tn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends pair
"""


def test_mosfets_known():
    devs, ports = m.mosfets(NETLIST, "pair")
    assert ports == ["vdd", "vss", "tp", "tn"]
    assert devs == [("XM1", ("tp", "tn", "tail")), ("XM2", ("tn", "tp", "tail"))]


def test_mosfets_missing_cell_or_devices():
    with pytest.raises(MeasureError, match="no subcircuit"):
        m.mosfets(NETLIST, "ilfd")
    with pytest.raises(MeasureError, match="no MOSFETs"):
        m.mosfets(".subckt c a b\nR1 a b 1k\n.ends c\n", "c")


def test_terminal_nets_known():
    nets = ["0"]
    devs = m.terminal_nets(NETLIST, "pair", "xvco", ["vdd_vco", "0", "p", "n"], nets)
    assert nets == ["0", "p", "n", "xvco.tail"]
    assert devs == [("XM1", [1, 2, 3]), ("XM2", [2, 1, 3])]


def test_terminal_nets_port_count_mismatch():
    with pytest.raises(MeasureError, match="the bench wires 3"):
        m.terminal_nets(NETLIST, "pair", "xvco", ["vdd", "0", "p"], [])


def test_peak_device_voltage_known_answer():
    t = np.linspace(0, 1e-9, 1001)
    vp = 1.8 + 0.95 * np.sin(2 * np.pi * 1.5e9 * t)
    vn = 1.8 - 0.95 * np.sin(2 * np.pi * 1.5e9 * t)
    tail = np.full_like(t, 0.9)
    # cross-coupled: drain-gate is the differential swing, 1.9 V at its peak
    peak = m.peak_device_voltage([(vp, vn, tail), (vn, vp, tail)])
    assert peak == pytest.approx(1.9, abs=1e-3)


def test_peak_device_voltage_worst_in_both_orders():
    a = (np.array([2.0, 0.0]), np.zeros(2), np.zeros(2))
    b = (np.array([1.0, 0.0]), np.zeros(2), np.array([-1.5, 0.0]))
    assert m.peak_device_voltage([a, b]) == pytest.approx(2.5)
    assert m.peak_device_voltage([b, a]) == pytest.approx(2.5)
    # the mask leaves the start out
    assert m.peak_device_voltage([a], mask=np.array([False, True])) == 0.0


def test_peak_device_voltage_garbled_fails():
    with pytest.raises(MeasureError, match="no devices"):
        m.peak_device_voltage([])
    bad = (np.array([np.nan, 0.0]), np.zeros(2), np.zeros(2))
    with pytest.raises(MeasureError, match="not finite"):
        m.peak_device_voltage([bad])
    with pytest.raises(MeasureError, match="empty"):
        m.peak_device_voltage([(np.zeros(2),) * 3], mask=np.array([False, False]))


# devices found by their nets

# a flat extraction in Magic's style: devices renumbered, a pair's fingers as devices of their
# own, some with drain and source exchanged, dummies, an unlabelled net and wire capacitors
EXTRACTED = """* ilfd, extracted by Magic
.subckt ilfd vdd vss tp tn injp injn c0 c1 c2 trim ib
X0 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
X1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 tail tn tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 tn tp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 tail tp tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 tp vss tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X6 tp gp tail_i vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7 tail_i gn tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X8 TP GP TAIL_I VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X9 a_n1200_3400# vss tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X10 injp gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Cw0 tp tn 1.2f
Cw1 a_n1200_3400# vss 0.5f
.ends ilfd
"""


def probe(n):
    return f"@m.xilfd.x{n}.msky130_fd_pr__nfet_01v8[id]"


def test_pair_drain_currents_in_an_extraction():
    core = m.pair_drain_currents(EXTRACTED, "ilfd", "xilfd", "tail", {"tp": "tn", "tn": "tp"})
    assert core == {"tp": [probe(1), probe(2)], "tn": [probe(3), probe(4)]}
    inj = m.pair_drain_currents(EXTRACTED, "ilfd", "xilfd", "tail_i", {"tp": "gp", "tn": "gn"})
    assert inj == {"tp": [probe(6), probe(8)], "tn": [probe(7)]}


def test_pair_drain_currents_in_the_schematic():
    core = m.pair_drain_currents(NETLIST, "pair", "xvco", "tail", {"tp": "tn", "tn": "tp"})
    assert core == {"tp": ["@m.xvco.xm1.msky130_fd_pr__nfet_01v8[id]"],
                    "tn": ["@m.xvco.xm2.msky130_fd_pr__nfet_01v8[id]"]}


def test_pair_drain_currents_missing_side_fails():
    with pytest.raises(MeasureError, match="joins tn to tail_i with its gate on gn"):
        m.pair_drain_currents(EXTRACTED.replace("X7 tail_i gn", "X7 tail_i gp"), "ilfd",
                              "xilfd", "tail_i", {"tp": "gp", "tn": "gn"})
    with pytest.raises(MeasureError, match="no subcircuit"):
        m.pair_drain_currents(EXTRACTED, "vco", "xvco", "tail", {"tp": "tn"})


def test_terminal_nets_of_an_extraction():
    nets = ["0"]
    outer = ["vdd_ilfd", "0", "tp", "tn", "injp", "injn", "c0", "c1", "c2", "trim", "ib_ilfd"]
    devs = m.terminal_nets(EXTRACTED, "ilfd", "xilfd", outer, nets)
    assert len(devs) == 10
    assert "xilfd.a_n1200_3400#" in nets and "xilfd.tail_i" in nets
    # ngspice knows no case: TP is the port tp
    assert nets == [n.lower() for n in nets] and devs[8][1] == devs[6][1]
    assert devs[2] == ("X2", [nets.index("xilfd.tail"), nets.index("tn"), nets.index("tp")])


# loop responses

def second_order(zeta=0.5, wn=2 * math.pi * 1e6, t_end=8e-6, n=8000):
    t = np.linspace(0, t_end, n)
    wd = wn * math.sqrt(1 - zeta ** 2)
    x = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return t, x, wd


def test_response_figures_of_a_second_order_step():
    zeta, wn = 0.5, 2 * math.pi * 1e6
    t, x, wd = second_order(zeta, wn)
    r = m.response_figures(t - 1e-6, x, t_from=-1e-6 + 0.4e-6, final=1.0)
    # the rise (deviation down to -1) is before t_from; the overshoot is the peak
    assert r["peak"] == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=1e-3)
    assert r["peak_time"] == pytest.approx(math.pi / wd, rel=2e-3)
    # 5% of the peak: the envelope exp(-zeta wn t) / sqrt(1 - zeta^2) falls below 0.05 x peak
    env = math.log(0.05 * r["peak"] * math.sqrt(1 - zeta ** 2)) / (-zeta * wn)
    assert 0.8 * env < r["settling_time"] <= env * 1.01


def test_response_figures_final_from_the_tail():
    t, x, _ = second_order()
    r = m.response_figures(t, 2 + 0.3 * (1 - x))
    assert r["peak"] == pytest.approx(0.3, rel=1e-3)
    assert r["peak_time"] == 0


def test_response_figures_not_settled():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError, match="settle"):
        m.response_figures(t, np.sin(2 * math.pi * 5e6 * t), final=0.0)


def test_response_figures_garbled_inputs():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        m.response_figures(t, np.ones(99))
    x = np.exp(-t / 1e-7)
    x[50] = np.nan
    with pytest.raises(MeasureError):
        m.response_figures(t, x)
    with pytest.raises(MeasureError):
        m.response_figures(t[::-1], np.exp(-t / 1e-7))
    with pytest.raises(MeasureError, match="flat"):
        m.response_figures(t, np.zeros_like(t))


def test_largest_relative_error_both_orders():
    a = {"peak": 1.0, "peak_time": 1e-6, "settling_time": 2e-6}
    b = {"peak": 1.1, "peak_time": 0.9e-6, "settling_time": 2e-6}
    assert m.largest_relative_error_pct(a, b) == pytest.approx(100 / 9, rel=1e-6)
    assert m.largest_relative_error_pct(b, a) == pytest.approx(10, rel=1e-6)


def test_largest_relative_error_missing_or_zero():
    a = {"peak": 1.0, "peak_time": 1e-6, "settling_time": 2e-6}
    with pytest.raises(MeasureError, match="missing"):
        m.largest_relative_error_pct({"peak": 1.0}, a)
    with pytest.raises(MeasureError):
        m.largest_relative_error_pct(a, dict(a, peak_time=0.0))
    with pytest.raises(MeasureError):
        m.largest_relative_error_pct(dict(a, peak=float("nan")), a)


def test_phase_errors_known_offsets():
    T = 1 / 150e6
    ref = np.arange(20) * T
    fb = ref[2:12] + np.linspace(0.5e-9, -0.2e-9, 10)
    tf, e = m.phase_errors(ref, fb, T)
    assert np.allclose(e, np.linspace(0.5e-9, -0.2e-9, 10), atol=1e-15)
    assert np.allclose(tf, fb)


def test_phase_errors_missing_edges():
    with pytest.raises(MeasureError):
        m.phase_errors([], [1e-9], 1 / 150e6)
    T = 1 / 150e6
    with pytest.raises(MeasureError, match="half a period"):
        m.phase_errors(np.arange(3) * T, [10 * T], T)


def test_admittance_of_a_capacitor():
    f, c = 18e6, 0.3e-12
    t = np.linspace(0, 2 / f, 4001)
    v = 0.7 + 0.01 * np.sin(2 * math.pi * f * t)
    i = c * 0.01 * 2 * math.pi * f * np.cos(2 * math.pi * f * t)
    y = m.admittance(t, v, i, f, 1 / f)
    assert y.imag / (2 * math.pi * f) == pytest.approx(c, rel=1e-3)
    assert abs(y.real) < 1e-3 * abs(y.imag)
    with pytest.raises(MeasureError):
        m.admittance(t, v, i, f, 1.5 / f)


def test_sine_fit_known_answer_off_whole_periods():
    f = 18e6
    t = np.linspace(0, 1.7 / f, 3000)
    x = 0.3 + 2e-6 * np.sin(2 * math.pi * f * t) - 5e-6 * np.cos(2 * math.pi * f * t) \
        + 1e-6 * np.exp(-t / 25e-9)
    a, b, c = m.sine_fit(t, x, f, 0.2 / f, 1.7 / f, tau=25e-9)
    assert (a, b, c) == pytest.approx((0.3, 2e-6, -5e-6), rel=1e-6, abs=1e-12)
    with pytest.raises(MeasureError):
        m.sine_fit(t, x, f, 0.2 / f, 0.3 / f)


# the pump's release from hold

def test_recovery_of_a_first_order_rise():
    tau, t0 = 20e-9, 50e-9
    t = np.linspace(0, 1e-6, 20001)
    x = np.where(t < t0, 0.0, 400e-6 * (1 - np.exp(-(t - t0) / tau)))
    settled, frac = m.recovery(t, x, t0, 400e-6, 0.1, [0.0, tau, 1e-7])
    assert settled == pytest.approx(tau * math.log(10), rel=2e-3)
    assert frac == pytest.approx([0.0, 1 - math.exp(-1), 1 - math.exp(-5)], abs=1e-4)
    # the sink's current into vctrl is negative: the fraction stays positive
    _, frac_dn = m.recovery(t, -x, t0, -400e-6, 0.1, [tau])
    assert frac_dn[0] == pytest.approx(1 - math.exp(-1), abs=1e-4)


def test_recovery_overshoot_and_late_dip_count():
    t = np.linspace(0, 1e-6, 1001)
    x = np.ones_like(t)
    x[(t > 0.1e-6) & (t < 0.2e-6)] = 1.3    # overshoot past the band
    x[(t > 0.6e-6) & (t < 0.65e-6)] = 0.85  # a late dip past it, the later one counts
    settled, _ = m.recovery(t, x, 0.0, 1.0, 0.1)
    assert settled == pytest.approx(0.65e-6, abs=2e-9)


def test_recovery_not_within_the_record_is_none():
    t = np.linspace(0, 1e-6, 1001)
    x = np.clip(t / 2e-6, 0, None)
    settled, frac = m.recovery(t, x, 0.0, 1.0, 0.1, [0.5e-6])
    assert settled is None
    assert frac == pytest.approx([0.25])


def test_recovery_garbled_inputs_fail():
    t = np.linspace(0, 1e-6, 101)
    x = np.ones_like(t)
    with pytest.raises(MeasureError):
        m.recovery(t, x[:-1], 0.0, 1.0)
    with pytest.raises(MeasureError):
        m.recovery(t, np.where(t > 5e-7, np.nan, x), 0.0, 1.0)
    with pytest.raises(MeasureError):
        m.recovery(t, x, 0.0, 0.0)
    with pytest.raises(MeasureError):
        m.recovery(t, x, 2e-6, 1.0)
    with pytest.raises(MeasureError):
        m.recovery(t, x, 0.5e-6, 1.0, after=[0.6e-6])


def test_window_margin_known_answer_both_sides():
    t = np.linspace(0, 1e-6, 1001)
    low = 0.85 - 0.45 * np.sin(math.pi * t / 1e-6)       # dips to 0.40
    margin, v_min, v_max = m.window_margin(t, low, 0.0, 1e-6, 0.35, 1.35)
    assert (margin, v_min, v_max) == pytest.approx((0.05, 0.40, 0.85), abs=1e-6)
    high = 0.85 + 0.6 * np.sin(math.pi * t / 1e-6)        # leaves at 1.45
    margin, _, v_max = m.window_margin(t, high, 0.0, 1e-6, 0.35, 1.35)
    assert margin == pytest.approx(-0.10, abs=1e-6) and v_max == pytest.approx(1.45, abs=1e-6)
    # only the window counts
    margin, _, _ = m.window_margin(t, high, 0.0, 0.1e-6, 0.35, 1.35)
    assert margin == pytest.approx(1.35 - 0.85 - 0.6 * math.sin(0.1 * math.pi), abs=1e-6)


def test_window_margin_short_or_garbled_fails():
    t = np.linspace(0, 1e-6, 101)
    v = np.full_like(t, 0.85)
    with pytest.raises(MeasureError):
        m.window_margin(t, v, 0.0, 2e-6, 0.35, 1.35)
    with pytest.raises(MeasureError):
        m.window_margin(t, v[:-1], 0.0, 1e-6, 0.35, 1.35)
    with pytest.raises(MeasureError):
        m.window_margin(t, np.where(t > 5e-7, np.nan, v), 0.0, 1e-6, 0.35, 1.35)
    with pytest.raises(MeasureError):
        m.window_margin(t, v, 0.0, 1e-6, 1.35, 0.35)


def test_running_mean_takes_out_a_point_to_point_alternation():
    t = np.linspace(0, 1e-6, 2001)
    x = 400e-6 + 10e-6 * (-1.0) ** np.arange(len(t)) + 100.0 * t   # rising 100 uA/us
    grid, mean = m.running_mean(t, x, 2e-9)
    assert grid[0] == pytest.approx(1e-9) and np.all(np.diff(grid) == pytest.approx(1e-9))
    assert np.max(np.abs(mean - (400e-6 + 100.0 * grid))) < 0.2e-6


def test_running_mean_short_or_garbled_fails():
    t = np.linspace(0, 1e-8, 11)
    with pytest.raises(MeasureError):
        m.running_mean(t, np.ones_like(t), 6e-9)
    with pytest.raises(MeasureError):
        m.running_mean(t, np.ones(10), 2e-9)
    with pytest.raises(MeasureError):
        m.running_mean(t[::-1], np.ones_like(t), 2e-9)
