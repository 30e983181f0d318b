import measure

FREF = 150e6
FREF_LOW = 146.7e6      # the reference's range
FREF_HIGH = 153.3e6
N = 30                  # VCO / feedback
ILFD_RATIO = 10         # ILFD output / reference at lock (1.5 GHz / 150 MHz)
WINDOW = 256            # reference cycles in a count window: 64 clk_logic cycles of 4
HOLD_V = 0.85           # vctrl while hold = 1: the window's middle
FIRST_LOCK_WINDOW = 4 * (8 + 32)   # reference cycles from hold's fall to the first lock
                                   # window's end: seq's SETTLE and LOCK_WINDOW in clk_logic cycles
ILFD_TRIM_TARGET = WINDOW
BAND_TARGET = WINDOW


def _count(freq_fn, ratio, fref):
    """The window's count of an oscillator, or None where it does not oscillate."""
    try:
        f = freq_fn()
    except measure.NoOscillation:
        return None
    return None if f is None else measure.window_count(f, ratio * fref, WINDOW)


def trim_ilfd(free_freq, fref=FREF):
    """A 3-bit search on the ILFD code with injection off, then the neighbour.
    free_freq(code) gives the trim-state frequency in Hz (None or NoOscillation: dead).
    Returns (code, counts, fail)."""
    return measure.sar_nearest(lambda c: _count(lambda: free_freq(c), ILFD_RATIO, fref),
                               3, ILFD_TRIM_TARGET)


def search_band(vco_freq, fref=FREF):
    """A 4-bit search on the VCO band with vctrl held at HOLD_V, then the neighbour,
    counting the VCO through the chain (the ILFD code follows the band meanwhile, so the count
    reads the VCO). vco_freq(band) gives Hz at HOLD_V. Returns (band, counts, fail)."""
    return measure.sar_nearest(lambda b: _count(lambda: vco_freq(b), N, fref), 4, BAND_TARGET)
