"""The architecture's start-up sequence (architecture: Logic, steps 2 and 3) as the benches apply
it until the SystemVerilog sequencer exists: the same count windows, targets and searches, on
counts quantised as the logic counts [R4].

The ILFD trim aims ILFD_PULL_COUNTS above ten times the reference. The trim runs with injection
off [R3], but injection pulls the ILFD's own frequency down: at tt, code 4 runs free at 1499.6 MHz
with injection off and at 1478.7 to 1485.6 MHz with the CML buffer driving it off-lock (1.0 to
1.4% lower), and its locked range is centred 1.35% below its trim-state frequency (bench ilfd at
tt: 4.373-4.502 GHz at code 4). A trim on 10 x fref itself would put 4.5 GHz at the range's top
edge; 3 counts (1.2%) above centres it. The logic will carry this offset as a register's reset
value (docs/failures.md, "ilfd: locked range off-centre").
"""
import measure

FREF = 150e6
N = 30                  # VCO / feedback
ILFD_RATIO = 10         # ILFD output / reference at lock (1.5 GHz / 150 MHz)
WINDOW = 256            # reference cycles in a count window: 64 clk_logic cycles of 4
HOLD_V = 0.85           # vctrl while hold = 1: the window's middle
ILFD_PULL_COUNTS = 3
ILFD_TRIM_TARGET = WINDOW + ILFD_PULL_COUNTS
BAND_TARGET = WINDOW


def _count(freq_fn, ratio, fref):
    """The window's count of an oscillator, or None where it does not oscillate."""
    try:
        f = freq_fn()
    except measure.NoOscillation:
        return None
    return None if f is None else measure.window_count(f, ratio * fref, WINDOW)


def trim_ilfd(free_freq, fref=FREF):
    """Step 2: a 3-bit search on the ILFD code with injection off, then the neighbour.
    free_freq(code) gives the trim-state frequency in Hz (None or NoOscillation: dead).
    Returns (code, counts, fail)."""
    return measure.sar_nearest(lambda c: _count(lambda: free_freq(c), ILFD_RATIO, fref),
                               3, ILFD_TRIM_TARGET)


def search_band(vco_freq, fref=FREF):
    """Step 3: a 4-bit search on the VCO band with vctrl held at HOLD_V, then the neighbour,
    counting the VCO through the chain (the ILFD code follows the band meanwhile, so the count
    reads the VCO). vco_freq(band) gives Hz at HOLD_V. Returns (band, counts, fail)."""
    return measure.sar_nearest(lambda b: _count(lambda: vco_freq(b), N, fref), 4, BAND_TARGET)
