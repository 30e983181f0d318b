# Model parameters

The real-number models (`model/*.sv`) and the Python budget (`model/budget.py`) read one
parameter file a corner. Bench `model` writes it as `params.txt` in its run folder from its own
runs of the blocks at that corner. Names that no run measures keep their value from
`model/params_default.txt`. The loop bench writes its own file for the step comparison from what
it measures at its corner (`compare.loop_params`).

## Fitted at the corner

| Parameters | Run in bench `model` |
|---|---|
| `vco_f_b0_mhz` to `vco_f_b15_mhz` | Bands 0, 1, 2, 4 and 8 at the hold voltage, vctrl through the filter and the pump's hold buffer; the other bands from the bank's bit sum in 1/f², checked at the three operating points (every band is run where the check misses by more than 0.1%) |
| `vco_kvco_mhz_per_v`, `vco_curv_mhz_per_v2` | Kvco at 4.40, 4.50 and 4.60 GHz, two runs 50 mV either side, vctrl through the filter with its ripple at twice the VCO frequency (the gain as the loop sees it) |
| `vco_fast_frac`, `vco_memory_ns` | The varactors' bias memory, `vco.memory` at the 4.50 GHz point |
| `cml_buf_delay_ps`, `ilfd_delay_ps` | The ILFD's locked run at three times its trim-state frequency |
| `ilfd_ftrim_c0_mhz` to `ilfd_ftrim_c7_mhz` | Every code's trim-state frequency |
| `ilfd_ffree_c0_mhz` to `ilfd_ffree_c7_mhz` | The trim-state frequencies times the pull measured at the trimmed code (the output off lock 5% out each side) |
| `ilfd_lock_low_pct`, `ilfd_lock_high_pct` | The locked input range at the trimmed code, as bench ilfd finds it (edges within 0.05%) |
| `ilfd_lag_ns` | 1/ω_L from that range, ω_L = 2π times the locking half-range at the output |
| `ilfd_buf_delay_ps`, `div2_delay_ps`, `div5_delay_ps`, `div4_delay_ps`, `drv_delay_ps` | The chain from a 1.5 GHz sine through ilfd_buf, div2, div5, the feedback div4 and drv |
| `pfd_reset_ps`, `pfd_delay_ps` | The detector's pulses with aligned clocks |
| `cp_icp_ua`, `cp_mismatch_pct`, `cp_leak_ua` | The pump's DC sweeps up, down and idle at the 4.50 GHz point's vctrl |
| `cp_hold_v`, `cp_hold_kohm` | The hold sweep: its zero and its slope there |
| `cp_vlo_v`, `cp_vhi_v` | The window comparators' trips in the idle sweep |
| `lpf_r_kohm`, `lpf_c1_pf`, `lpf_c2_pf` | The filter's AC run, and the vctrl node's own capacitance added to C2 |
| `vdd_v` | The corner's supply |

## Nominal

| Parameter | Value | Why it stays nominal |
|---|---|---|
| `bias_tstart_us` | 0.5 | The sequencer counts 2 µs before its first step, so no row depends on a start-up below that |
| `bias_ref_ua`, `bias_ilfd_ua` | 20, 100 | The models only test them against zero and `ilfd_ib_min_ua` |
| `ilfd_ib_min_ua` | 50 | A threshold of the model alone, between zero and `bias_ilfd_ua` |
| `vco_tstart_ns` | 20 | Start-up after enable, within the band search's first window of 1.7 µs |
| `ilfd_tstart_ns` | 30 | Start-up after the tail current, within the trim's first window |
| `align_delay_ns`, `align_tcq_ps` | 2.75, 50 | Bench `model` does not list `align` among its cells. The closure's phase error is the loop bench's (bench `align` and its runs), and it moves the lock time by nanoseconds |
| `power_up_us`, `band_start`, `band_park_us`, `closed_*` | | The cases' stimulus, not a block's parameter |
| `ref_mhz` | | The reference, from `sequence.FREF` (`benches/lib/sequence.py`): `model/sim.py` writes it into each run's file and refuses a parameter file that carries it; `--set ref_mhz=...` runs another reference |
