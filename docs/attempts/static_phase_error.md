# Attempts: static phase error with mismatch (row static_phase_error)

The row asks for at most 60 ps at every corner, at -40 and 125 C, over 20 mismatch samples, from
the detector and pump bench (`benches/pump.py`: the error is the worst of vctrl 0.35, 0.85 and
1.35 V). Source: transistors (schematic netlists).

| # | What was tried | Figure | Run |
|---|---|---|---|
| 1 | quarter-size replica with l = 0.5 sources, a 20 uA unity buffer holding the dummy node | seeds 3 and 7 at tt moved the error by +38.6 and -31.7 ps at 0.35 V; 2.9% up/down mismatch from the replica; the dummy node sagged 25 to 45 mV | scratch pump bench at tt with the mismatch switch on |
| 2 | half-size replica, sources at l = 1, buffer tails at 50 uA | about +-15 ps of mismatch spread left at tt | the same scratch runs |
| 3 | up steering switches widened from 12 to 20 um for the up source's headroom at ss, 1.71 V, -40 C, vctrl 1.35 V | nominal 43.3 to 33.7 ps there; up/down mismatch -1.9 to -0.79% | `signoff sim signoff/hagli.toml pump --corner ss_hot` |

Best figure: the clean-clone CI run of the first issue (commit 310cd91): tt at most 32.7 ps over
its 40 samples and ff_cold at most 25.1 ps (the same run), ss_hot at -40 C up to
60.5 ps (sample 19; samples 1, 7 and 17 give 56.1, 54.1 and 53.7 ps), all other corner and
temperature pairs under the limit.

Analysis: the worst case is the ss process at 1.71 V and -40 C with vctrl at the window's top,
1.35 V: the up source has about 0.2 V left, so its current falls with vctrl and mismatch in the
up source's devices moves the charge per period. Next: a PMOS source with more width (less
overdrive) and a cascode sized for the 0.35 V at the top, or the window's top lowered where the
VCO's bands allow it (the bands overlap by 1.8 steps, so there is room). The row stays on
`signoff/pending` with this figure.
