# Attempts: the vco bench's load behind the CML buffer

Bench `vco` drove the whole extracted ILFD (core, tank, coil) from the CML buffer, about 65% of
each deck's devices. Its deck now ends the buffer on the ILFD's injection pair as the ILFD sizes
and biases it (coupling capacitors, gate resistors to vdd, the 144 um pair on its own 1.6 mA tail
mirrored from ib_ilfd), drains on vdd. The check, at tt, one transient of the bench's deck per
point, the same runs with the whole extracted ILFD (source: transistors, the ILFD extracted):

| Band, vctrl | Whole extracted ILFD | Injection pair | Change |
|---|---|---|---|
| 0, 0.35 V | 4.105968 GHz | 4.105763 GHz | -0.0050% |
| 8, 0.35 V | 4.416942 GHz | 4.416692 GHz | -0.0057% |
| 8, 0.85 V | 4.486327 GHz | 4.485992 GHz | -0.0075% |
| 8, 1.35 V | 4.552341 GHz | 4.551940 GHz | -0.0088% |
| 15, 1.35 V | 4.917270 GHz | 4.916718 GHz | -0.0112% |

The ILFD's schematic in its place gave -0.0060 to -0.0194% on the same points. Over the 22 band
ends that bench `vco` then ran at tt, the change against the whole-ILFD run lies between -0.0050
and -0.0112% (limit 0.05%). At ss_hot and ff_cold, the same check on band 0, band 15 and the
edge bands of each corner's overlap set (16 band ends) gives -0.0054 to -0.0113% and -0.0046 to
-0.0086%. A run takes 3 to 4 s in place of 8 to 10 s. `.option klu` gave the
same frequencies as SPARSE to the seventh digit on the whole-ILFD deck.

Runs: `signoff sim signoff/hagli.toml vco --corner tt` on commit 0731c39 (whole ILFD, SPARSE,
311 s wall, 572 s CPU) against scratch runs of the bench's deck at tt with each load (KLU), then
the reworked bench at tt (46 s wall, 85 s CPU, 26 transients in place of 52); at ss_hot and
ff_cold the reworked bench on 2ee78c7 against scratch runs of the deck of 0731c39.
