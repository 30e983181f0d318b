# Attempts: the jitter (rows jitter, jitter_stretch)

The rows ask for at most 1.5 ps of integrated jitter from 10 kHz to 40 MHz (stretch 1.2 ps), from
bench model's estimate with the blocks' noise.

## The pump's bias noise sets the jitter

Symptom: the pump gives 0.48 ps of the 0.51 ps at tt and 0.69 of 0.71 ps at ss_hot; its noise with
both switches on is 37 to 42 pA/sqrt(Hz) at 1 MHz, about seven times the sources' own thermal noise,
with its flicker corner above 100 kHz. Cause: the 20 uA reference copied 20 times into the sinks
and, through the replica, into the sources. Not a failure of a row (1.5 ps; stretch 1.2 ps); a
filtered bias would be the lever. Run: `signoff sim signoff/hagli.toml model` at tt and ss_hot (the
runs of "The vctrl node carries three times the capacitance assumed" in *Attempts: the loop's
bandwidth*), `benches/model_vctrl.sp` mode 1.

## The shortened impulse-sensitivity run read three times the ISF

Symptom: 16 kicks from 6 ns gave an ISF of 22.7 s/C rms at tt where 32 kicks from 10 ns give 7.4 s/C
on the same deck and point (16 of the 32 kicks alone give 6.7 s/C), the same 32 kicks on the VCO
deck whose buffer ends on the ILFD's injection pair alone give 23.7 s/C, and the bench before this
cut gave 22.3 s/C at its own point. Cause: the VCO's frequency still drifts in the run (the
varactors' bias network, a pole of 70 to 90 ns), and the kicks' phases step with time, so the drift
reads as a dependence on phase. Not mended: the run keeps its 32 kicks from 10 ns and its figure is
in doubt by a factor of three. The VCO gives 0.02 to 0.06 ps of the 0.36 ps jitter at tt, the pump
0.34 ps. Run: the bench's `job_isf` at tt, band 8, 0.805 V, 16 kicks from 6 ns and 32 from 10 ns
(scratch), and `signoff sim signoff/hagli.toml model --corner tt` with the lighter deck.
