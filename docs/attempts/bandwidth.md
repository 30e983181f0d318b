# Attempts: the loop's bandwidth (rows bandwidth, phase_margin)

The rows ask for a loop bandwidth of 2 to 4 MHz and a phase margin of at least 55 deg at 4.40, 4.50
and 4.60 GHz, from the model fitted to the block benches (bench model). These notes record what the
vctrl node and the VCO's gain in the loop turned out to be, and how the filter was sized and retuned
for them.

## The vctrl node carries 0.64 pF, not the 0.2 pF assumed

Symptom: the vctrl node measured 0.636 pF at 18 MHz (VCO running in band 9 at 0.7 V, pump idle, tt),
which would have put the pole at 14 MHz. Cause: the varactor slices' channels sit on vctrl while
their gates are held at AC ground by the coupling capacitors into the tank. Fix: C2 0.39 pF, 1.02 pF
in all, pole 17.8 MHz. A first reading by a Fourier sum over one period gave 0.06 pF: the varactors'
current at f0 and 2 f0 dominated the window's ends; running means over ten VCO periods and a
least-squares sine fit read 0.634 to 0.635 pF over several windows. Run: `signoff sim
signoff/hagli.toml lpf --corner tt`.

## The vctrl node carries three times the capacitance assumed

Symptom: the filter's C2 was sized as 0.55 pF plus 0.2 pF for the vctrl node; the node's own
capacitance measures 0.63 pF at tt and 0.55 pF at ss_hot, so C2 is 1.19 and 1.18 pF in all and the
pole falls from 18 to about 12 MHz. Cause: the VCO's eight varactor slices (their sources, drains
and n-well on vctrl) and the pump's switch drains, never measured before. Fix: the budget reads C2
with the node counted; the margin stays above 55 deg (58.7 deg at tt, 56.5 deg at ss_hot, the worst
at 4.60 GHz), but the filter's own C2 is the lever (see the report). Run: `signoff sim
signoff/hagli.toml model` at tt and ss_hot, `benches/model_vctrl.sp` mode 0 (AC at 20 MHz, the VCO
at its DC point).

## The node's capacitance could not be read with the tank running

Symptom: 10 to 20 mV at 10 to 25 MHz on vctrl with the VCO oscillating gave 1.5, 0.56 and -0.25 pF
from the same deck. Cause: the tank's own current into vctrl at the modulation frequency (1 to 4 uA
with no modulation at all) was as large as the signal's. Fix: the AC figure at the VCO's DC point.
Run: scratch transients of `benches/model_vctrl.sp` at tt.

## Kvco with vctrl on a source read 12% high

Symptom: the whole transistor loop's VCO gain is 112 to 117 MHz/V at tt where the VCO's bench, vctrl
on a source, gives 134. Cause: the varactors' channel charge puts 82 to 95 mV peak to peak at twice
the VCO frequency on vctrl when it is driven through the filter, as in the loop; the source shorts
it. Through the filter, the pump idle and its hold buffer on the node, the same VCO gives 113.9,
119.8 and 128.1 MHz/V at 4.40, 4.50 and 4.60 GHz. Fix in the model: bench `model` measures the bands
and Kvco through the filter (`benches/model/model_kvco.sp`), and the bandwidth at 4.40 GHz falls to
2.07 MHz, near the row's 2 MHz. Run: `signoff sim signoff/hagli.toml model --corner tt` on 157d545.

## Bandwidth 1.95 MHz at ff_cold

Symptom: with the VCO's gain as the loop sees it, the budget gives 1.95 MHz at 4.50 GHz at ff_cold
(row: at least 2), 2.04 and 2.28 MHz at 4.40 and 4.60 GHz, and 2.08 MHz at 4.40 GHz at tt. Cause:
Kvco through the filter is 101.8 MHz/V at the 4.50 GHz point at ff_cold (109.8 with vctrl on a
source), the varactors' memory takes 6% of it above 2.4 MHz, and the filter was sized on the
source-fed gain. Not mended here: Icp R or the 2f0 on vctrl at the VCO are the levers. Run: `signoff
sim signoff/hagli.toml model --corner ff_cold` on 8ce6ac9 with `vco.memory` from the VCO's branch.

## The loop sees a lower Kvco than bench vco, and a faster VCO

Symptom: in the whole transistor loop at tt the VCO's gain was 112 to 117 MHz/V against the bench's
134, with about 80 mV peak to peak of 2f0 on vctrl. Cause: the varactors' channel charge has a 2f0
part in proportion to their C-V slope, which the bench's ideal source shorts and the loop filter
does not; the ripple, locked to the swing, shifts the varactors' mean capacitance. With vctrl on
blocks/lpf.spice (both capacitors precharged, two runs 50 mV apart, `vco.kvco_loop`) against the
source at the same points: tt band 8 at 0.966 V 123.2 against 136.0 MHz/V (0.906), the VCO 11.9 MHz
(0.26%) faster, 80 mV of ripple; ss_hot band 13 at 0.837 V 154.9 against 164.9 (0.939), +10.7 MHz,
72 mV; ff_cold band 3 at 0.753 V 112.4 against 128.3 (0.876), +17.4 MHz, 97 mV. Across the window at
tt, band 8: 0.883, 0.878 and 0.898 at 0.45, 0.70 and 1.25 V, the VCO 20, 16 and 8 MHz faster. An
ideal 20 pF on the filter's node takes the ripple to 3.3 mV and the gain to 135.5 MHz/V at tt, so
the ripple is the cause of this part. The varactor bias network's memory (94% at once, the rest
through about 70 ns) leaves about 96% of the gain at the 2.9 MHz crossover, which would put the loop
near 118 MHz/V (arithmetic, not simulated). Not mended at the VCO: any capacitance that shorts 2f0
at the varactors adds to the filter's C2 at the loop's frequencies (1.02 pF, its pole at 17 MHz); 2
pF behind 200 ohm halves the ripple (27 mV, 130.7 MHz/V at tt) but would move that pole to about 6
MHz, some 17 degrees of phase at the crossover (arithmetic). Fix: the model takes the gain and the
frequency as the loop sees them, from `vco.kvco_loop` at the corner's lock point. Runs: scratch runs
of the vco bench's deck and kvco_loop at tt, ss_hot and ff_cold on commit b52cb14, against bench
vco's Kvco runs there.

## Bandwidth 1.95 MHz at ff_cold with the filter sized on the source-fed Kvco

Symptom: bench `model` gave 1.946 MHz at 4.50 GHz at ff_cold (row: at least 2), 2.079 at tt and
2.498 at ss_hot, phase margin 62.9, 64.6 and 58.4 deg. Cause: R 9.0 kohm was set for 2.9 MHz from
155 MHz/V measured with vctrl on a source at 4.60 GHz; through the filter the loop sees 0.91 to 0.93
of that gain (119.8, 148.9 and 101.8 MHz/V at 4.50 GHz at tt, ss_hot and ff_cold), and the
varactors' memory takes about 6% more above 2 MHz. The budget also leaves out the ILFD's lag (4.8
ns, a loop pole near 33 MHz) that the real-number model has: with it the old filter held 55.0 deg at
ff_cold. Fix: R 11.25 kohm, C1 36.8 pF in five plates (zero 0.38 MHz), C2 0.30 pF (0.90 pF with the
node, pole 15 MHz), searched with the budget on the fitted parameters of bench `model` at the three
corners and kept at 58 deg with the lag as a pole. Bench `model` then gives 2.50 to 2.78 MHz at tt,
3.03 to 3.31 at ss_hot and 2.30 to 2.40 at ff_cold, phase margin at least 66.8, 64.2 and 66.0 deg
(58.5 deg at ss_hot with the lag, arithmetic on those figures). The smaller C2 lets 4 to 10 mV more
2f0 onto vctrl and raises the spur by 1.4 dB, to -58.4 dBc at worst (ss_hot, -40 C). Runs: `signoff
sim signoff/hagli.toml model --corner tt` (and ss_hot, ff_cold), `pump --corner tt,ss_hot,ff_cold
--samples 0 --at temp=-40,125` and `lpf --corner tt` on c1da6f6.
