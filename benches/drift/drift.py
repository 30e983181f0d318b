import os
import sys

sys.path[:0] = [os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), d)
                for d in ("lib", "vco")]
import measure  # noqa: E402
import sequence  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

FREF = sequence.FREF
N = sequence.N
WINDOW = (0.35, 0.85, 1.35)
TEMPS = (-40, 125)


def freq_at(band, vctrl, temp):
    """The VCO's frequency in this band at vctrl and temperature temp (the corner's process and
    supply), with its CML load: the vco bench's deck with the temperature set after the header."""
    tag = f"drift_b{band:02d}_v{int(round(vctrl * 100)):03d}_t{temp:+d}"
    d = spice.run(tag, spice.before_end(vco._deck(band, vctrl), f".temp {temp}"))
    path = os.path.join(d, tag + ".txt")
    os.replace(os.path.join(d, "vco.txt"), path)
    t, (vp, vn, _i) = measure.read_wrdata(path, 3)
    return measure.frequency(t, vp - vn, 0.0, vco.T_SETTLE, vco.MIN_CYCLES)


def vctrl_for(band, temp, target):
    """vctrl for target in this band at temp: the middle of the window, then the end on the
    target's side; linear past that end. Returns (vctrl, runs)."""
    f_mid = freq_at(band, WINDOW[1], temp)
    end = WINDOW[0] if target < f_mid else WINDOW[-1]
    f_end = freq_at(band, end, temp)
    if not (f_end - f_mid) * (end - WINDOW[1]) > 0:
        raise measure.MeasureError(f"band {band} at {temp} C: f does not rise with vctrl: "
                                   f"{f_mid:g} Hz at {WINDOW[1]} V, {f_end:g} Hz at {end} V")
    return WINDOW[1] + (target - f_mid) * (end - WINDOW[1]) / (f_end - f_mid), 2


def margin(v):
    return min(v - WINDOW[0], WINDOW[-1] - v)


def direction(t_lock, t_after):
    band, counts, fail = sequence.search_band(lambda b: freq_at(b, sequence.HOLD_V, t_lock))
    if fail:
        raise measure.MeasureError(f"band search at {t_lock} C failed: counts {counts}")
    v_after, n = vctrl_for(band, t_after, N * FREF)
    return band, v_after, len(counts) + n


def run():
    pool = spice.pool(2)
    futs = {("cold_to_hot" if t_lock < t_after else "hot_to_cold"):
            pool.submit(direction, t_lock, t_after) for t_lock, t_after in (TEMPS, TEMPS[::-1])}
    figs = {}
    margins = []
    for key, fu in futs.items():
        band, v_after, runs = fu.result()
        figs[f"{key}_band"] = band
        figs[f"{key}_vctrl_after_v"] = v_after
        figs[f"{key}_runs"] = runs
        margins.append(margin(v_after))
    pool.shutdown()
    figs["vctrl_margin_v"] = min(margins)
    return figs


if __name__ == "__main__":
    spice.main(run, devices=True)
