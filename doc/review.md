# gempix: review table

Each finding of the reviews of the plan, the run or test that shows how it is handled, the figure that run
gave, and its status. The first review's findings are R1 to R8 (the design review of the plan); the second
review's cases are S1 to S4 (cases from a second review of the plan). Figures are schematic, from
`signoff run signoff/gempix.toml` in CI (`.ci/run` on a clean clone, 2026-12-20: the run of the README's
results table) unless another run is named. `.noise` figures are estimates, since ngspice's devices are
silent in transient. Figures are tt / ss_cold / ff_hot.

| id | finding | run or test that shows it | figure | status |
|---|---|---|---|---|
| R1 | CSA overloaded at wake-up (OFF with 5 nA leakage pulls IN below VSSA) | `pixel` from a settled OFF state with 5 nA, every corner: OFF holds Cf shorted by RST and OUT clamped to VSSA | `pixel`: one pulse at every corner; drift_uv 3.3 / 22.3 / -0.8 uV (csa_out at the hit minus at the end of AZ) | handled |
| R2 | noise frozen on the reference at each correction | `jitter` prints `thr_noise_e` (REF's noise in the AZ state plus the preamp's stored noise referred to its input, over the peak gain); project row `frozen_noise` (at most 63 e beside the 49 e mismatch budget) | thr_noise_e 60.0 / 58.4 / 63.4 e | met at tt and ss_cold, missed at ff_hot by 0.4 e (pending) |
| R3 | slow leakage filter cannot settle within WAIT | fast leakage mirror (device capacitance only, ~7 ns); `pixel` `drift_uv`; `tot` at 1 fC | drift_uv as R1; `tot` at 1 fC: ToT 159 / 153 / 165 ns, one pulse; INL 0.92 / 1.11 / 2.42% | handled |
| R4 | IREF keeps flowing in power-down | series switch opens IREF in OFF (the pin is never clamped); `pdown` counts the column's kit pfet source with VDDA | ipd_na 0.61 / 0.58 / 2.36 nA (limit 200) | handled |
| R5 | jitter `.noise` at a floating operating point | `jitter`: floating nodes of the READY point (REF, A, B) held at their transient values by noiseless 10 MOhm; fails if one is 0.1 mV off; the AZ point fails if REF is 1 mV off csa_out | held nodes within 36 / 35 / 41 uV of their transient values; REF 6.0 / 6.6 / 6.3 uV off csa_out in AZ; jitter 104.5 / 100.7 / 109.3 ps | handled |
| R6 | threshold converted with the wrong gain | `thresh`: peak gain of a sensor pulse of known charge (1000 e, not Cinj) in the same sample | peak gain 9.52 / 7.69 / 11.25 uV/e (mean of 40 samples); 40 of 40 samples gave a value at each corner | handled |
| R7 | compression figure biased by the feedback's own return | `tot`: the charge returned before each peak (integral of the Krummenacher current into IN) added back; `tests/test_gempix_meas.py` checks the formula | compression 1.03 / -4.45 / 0.24% (raw peak ratio 0.978 / 1.017 / 0.972) | handled |
| R8 | thr_e blind to baseline drift after correction | `thresh`: ramp 2 us after READY, referred to csa_out just before it; a DOUT rise before the ramp or none during it leaves no value (tests in `tests/test_gempix_meas.py`) | thr_disp 19.0 / 36.8 / 25.7 e; no sample voided | handled |
| S1 | the AZI filter does not keep CSA noise out of the stored threshold: with the signal input on csa_out in AZ, Cs stores one unfiltered sample | held for the plan. The preamp's signal input G is tied to REF while AZI is high (and through WAIT), so Cs stores only the preamp's offset; `jitter` computes `thr_noise_e` from REF's noise and the stored difference | thr_noise_e as R2; thr_disp as R8 | fixed; row frozen_noise open at ff_hot (listed) |
| S2 | a hit during AZ leaves the pixel deaf with READY high | held for the plan. Second threshold capacitor Cth_dn: after the release the check step lowers REF by half the threshold; the sequencer samples DCHK after 20 clocks and repeats the correction if it is low. Bench `azhit` (8 fC hit 250 ns before AZ falls), project rows `azhit_function`, `azhit_wakeup` | `azhit`: 2 corrections and one pulse at every corner; wake-up 4.91 us; REF after the repeat 0.02 / -1.63 / +0.49 mV off csa_out (row azhit_ref missed at ss_cold and ff_hot: pending) | fixed: the pixel is no longer deaf; row azhit_ref open at ss_cold and ff_hot (listed) |
| S3 | READY stays high after the held threshold has drifted | held for the plan. The sequencer refreshes the correction every 4096 clocks (102 us), once no pulse is in progress, with READY low meanwhile; `pdown` prints the droop of REF and of the storage nodes A, B; project row `hold_ref` (at most 1 mV/ms). The direct check, thr_e at the end of a hold at ff_hot with the Cs nodes floating, is not built yet | droop_mv_per_ms (REF) -0.04 / -0.02 / -2.04; A and B +-0.1 / +-0.06 / +-5 mV/ms | fixed in the logic; hold_ref missed at ff_hot (pending); the direct check not built (pending) |
| S4 | the jitter figure leaves out the preamp's bandwidth | held for the plan. `jitter` takes the combined `.noise` at the preamp output (OR - OG) with its READY load and divides by that output's slope where the push-pull trips; the plan's first estimate (csa_out only) is printed beside it | jitter 104.5 / 100.7 / 109.3 ps against 53.0 / 45.3 / 59.6 ps from csa_out alone | fixed |
