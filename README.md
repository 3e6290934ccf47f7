# gempix

gempix is a power-gated pixel front-end hard macro on SKY130 for a hybrid pixel readout chip bonded to 3D
silicon sensors. A charge-sensitive amplifier (CSA) with Krummenacher feedback and a leading-edge
discriminator, offset-corrected in discrete time at every wake-up, turn a sensor hit into one digital pulse:
its rising edge is the time of arrival (ToA), its width the time over threshold (ToT). Both are counted
outside the macro against the 40 MHz clock. The main figure is the threshold dispersion after correction,
no trim: at most 80 e rms at a 1500 e threshold.

Every analog block is hand-written SPICE on the kit's devices (nfet_01v8, pfet_01v8, cap_mim_m3_1,
res_high_po). The discriminator's matched core is drawn in Magic from one Tcl script with the kit's device
generators, passes DRC and LVS, and every bench simulates it extracted (capacitance only). The wake-up
sequencer is SystemVerilog on gated clocks and has its own self-checking bench around the real-number model
and a reset test (`logic`). It goes through the kit's stock OpenROAD flow (ORFS, sky130hd), and `pixel`
simulates its routed netlist as kit cells with the analog blocks, so that the active power counts both
supplies. The longer benches run the RTL inside ngspice through d_cosim (Icarus). A real-number
SystemVerilog model of the macro takes its parameters from
the blocks' runs at each corner (`model`, doc/model.md). The datasheet is doc/datasheet.md. Rows still
missed and the open review cases are listed in `signoff/pending`, which CI prints.

## Block diagram

```
 sensor (bench)     INJ --||-- Cinj 5 fF                      VTHL/VTHH --[TGs]--||-- Cth_up, Cth_dn
 Iq + 100 fF + IL     |                                                             |
 IN ------+------> [ gempix_csa ] -- csa_out --> [ gempix_disc_core (drawn) ] ----- REF (held on Ch)
                   folded cascode                 G (on REF in AZ, WAIT) -> PMOS preamp -> Cs, Cs (MIM)
                   Cf 15 fF, RST, OFF clamp       -> push-pull -> replica -> Y
                   Krummenacher pair + fast       [ gempix_disc_ctl ] switch drives, 1 MOhm filter, hit watch,
                   leakage mirror   ^ VBL           local bias copies, hysteresis, output gate ---> DOUT
 IREF -[series sw]-> [ gempix_bias ] VBP VCP VBN VCN VBK                                   | DCHK
                      ^ BIAS_EN                                                            v
 EN, CLK40, RST_N --> [ gempix_seq (SystemVerilog; kit cells or d_cosim) ] --> BIAS_EN RST AZ AZI CHK THR READY
```

| file | what it holds |
|---|---|
| `blocks/gempix_csa.spice`, `blocks/gempix_bias.spice` | CSA and bias cell (listed leaf cells, schematic) |
| `blocks/gempix_disc_core.spice`, `layout/gempix_disc_core.tcl` | the discriminator's matched core and its layout script (`make layout`) |
| `blocks/gempix_disc_ctl.spice`, `blocks/gempix_disc.spice` | the discriminator's control leaf and the parent that benches include |
| `blocks/gempix_pixel.spice`, `rtl/gempix_seq.sv` | top level with its wire estimates, the sequencer's RTL |
| `blocks/gempix_seq.spice`, `blocks/gempix_seq_cosim.spice` | the two definitions of gempix_seq: routed kit cells (generated, `make seq-netlist`) for `pixel`, the RTL in d_cosim for the rest |
| `flow/run.sh`, `flow/config.mk`, `flow/gempix_seq.sdc`, `scripts/flow_figures.py`, `scripts/seq_netlist.py` | the sequencer through ORFS (bench `flow`), its figures and its kit-cell netlist |
| `benches/*.sp`, `scripts/gempix_meas.py` | benches of both configurations and their measurement code (`tests/`) |
| `tests/logic/*.sv`, `scripts/logic_bench.py` | the sequencer's testbench around the model, its scoreboard and reset test, and the bench's runner |
| `model/gempix_fe.sv`, `model/gempix_pixel.sv`, `scripts/model_bench.py` | the real-number model (front end, and the macro around the sequencer's RTL) and the bench `model` that extracts its parameters |
| `doc/interfaces.md`, `doc/design_review.rst`, `doc/failures.md`, `doc/crossings.md`, `doc/model.md` | nets and sequence, the review table, design failures with their attempts, crossings, the model's parameters |

![discriminator core layout](doc/layout_gempix_disc_core.png)

![sequencer, routed by ORFS (make layout-png after make flow)](doc/layout_gempix_seq.png)

## Results

`signoff run` covers `signoff/gempix.toml` (the macro, kind models: four corners, 40 fixed-seed mismatch
samples a corner for the threshold rows) and `signoff/gempix_disc.toml` (the drawn core, kind analog: DRC,
LVS and the core's own dispersion at three corners). A sample's threshold is the charge at which a 1 ns
sensor hit fires after its one correction, found by bisection to 10 e in the same run (`thresh`); the slow
ramp's trip is printed beside it (thr_e), with the hit's excess (overdrive_e). `.noise` rows are estimates, because ngspice's devices are silent in
transient. The combined dispersion beside thr_disp adds the noise a correction freezes (thr_noise_e, a
`.noise` estimate) in quadrature; it is an estimate, not a row.
<!-- results begin -->
Figures from `signoff run on both configurations in .ci/run (clean clone of 5cd9b0d, 2026-12-22)`; statuses are the sign-off's. Generated by `scripts/results_table.py`
from each run's `spec/values.csv` and `spec/table.md`.

| row | tt | ss_cold | ff_hot | ss_hot | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|
| thr_disp | 47.87 | 58.68 | 54.86 | 48.34 | <= 80 | e | core extracted, rest schematic | met on the schematic |
| thr_disp with frozen noise | 69.35 | 75.89 | 75.71 | 75.41 | (80) | e | estimate | sqrt(thr_disp^2 + thr_noise_e^2), not a row |
| thr_disp_stretch | 47.87 | 58.68 | 54.86 | 48.34 | <= 40 | e | core extracted, rest schematic | missed on the schematic (stretch) |
| thr_mean | 1392 | 1536 | 1357 | 1599 | >= 1200 and <= 1800 | e | core extracted, rest schematic | met on the schematic |
| thr_raw | 588.6 | 683.1 | 514.9 | 679.6 | printed | e | core extracted, rest schematic | measured on the schematic (stretch) |
| enc | 173.6 | 167.6 | 177 | 195.2 | <= 200 | e | estimate, core extracted | met on the schematic |
| jitter | 126.7 | 118.9 | 130.4 | 147.3 | <= 150 | ps | estimate, core extracted | met on the schematic |
| jitter_stretch | 126.7 | 118.9 | 130.4 | 147.3 | <= 60 | ps | estimate, core extracted | missed on the schematic (stretch) |
| tot_inl | 1.636 | 0.9541 | 1.588 | 1.423 | <= 5 | % | schematic | met on the schematic |
| tot_lin_tr | 4.164 | 2.009 | 4.837 | 3.178 | <= 5 | % | core extracted, rest schematic | met on the schematic |
| swing | 0.9237 | 1.029 | 1.098 | 1.2 | <= 5 | % | core extracted, rest schematic | met on the schematic |
| model_tot4 | 3.589 | 1.817 | 3.889 | 2.995 | <= 5 | % | schematic | met on the schematic |
| function_tt | 1 |  |  |  | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| function | 1 | 1 | 1 | 1 | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| wakeup | 3.186 | 3.187 | 3.186 | 3.187 | <= 5 | us | core extracted, rest schematic | met on the schematic |
| p_active | 81.48 |  |  |  | <= 100 | uW | core extracted, rest schematic | met on the schematic |
| jitter x p_active | 1.032e+04 | 9690 | 1.063e+04 | 1.2e+04 | | ps uW | estimate | jitter at the corner times p_active at tt, not a row |
| thr_disp with frozen noise | 69.35 | 75.89 | 75.71 | 75.41 | (80) | e | estimate | sqrt(thr_disp^2 + thr_noise_e^2), not a row |
| ipd | 0.8014 | 0.7934 | 2.609 | 0.5453 | <= 200 | nA | core extracted, rest schematic | met on the schematic |
| csa_pm | 80.48 | 77.71 | 83.38 | 79.16 | >= 60 | deg | core extracted, rest schematic | met on the schematic |
| logic_failures | 0 |  |  |  | <= 0 |  | extracted | met |
| logic_unknown | 0 |  |  |  | <= 0 |  | extracted | met |
| flow_setup | 5.516 |  |  |  | >= 0 | ns | extracted | met |
| flow_hold | 0.5027 |  |  |  | >= 0 | ns | extracted | met |
| flow_drc | 0 |  |  |  | <= 0 |  | extracted | met |
| power_budget | 81.48 |  |  |  | <= 50 | uW | core extracted, rest schematic | missed on the schematic |
| chk_false_repeat | 1.462e-18 | 1.474e-22 | 7.592e-13 | 1.822e-19 | <= 0.0001 |  | estimate, core extracted | met on the schematic |
| azhit_function | 1 | 1 | 1 | 1 | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| azhit_wakeup | 4.912 | 4.912 | 4.912 | 4.912 | <= 5 | us | core extracted, rest schematic | met on the schematic |
| frozen_noise | 50.17 | 48.12 | 52.17 | 57.88 | <= 63 | e | estimate, core extracted | met on the schematic |
| hold_ref | 0.18 | 0.04 | 0.26 | -0.4 | >= -1 and <= 1 | mV/ms | core extracted, rest schematic | met on the schematic |
| azhit_ref | 67.14 | -1.255 | -12.7 | -4.533 | >= -200 and <= 200 | uV | core extracted, rest schematic | met on the schematic |
| hold_end |  |  | 2.991 |  | >= -20 and <= 20 | e | core extracted, rest schematic | met on the schematic |
| undershoot | -0.3796 | -0.07396 | -0.6134 | -0.1451 | >= -3 and <= 3 | mV | core extracted, rest schematic | met on the schematic |
| nearthr_single | 3 | 3 | 3 | 3 | >= 3 and <= 3 |  | core extracted, rest schematic | met on the schematic |
| nearthr_retrigger | 0 | 0 | 0 | 0 | >= 0 and <= 0 |  | core extracted, rest schematic | met on the schematic |
| refresh_ready_edge | 0 | 0 | 0 | 0 | >= 0 and <= 0 |  | core extracted, rest schematic | met on the schematic |
| refresh_across | 1 | 1 | 1 | 1 | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| refresh_cut | -0.0658 | -0.04767 | -0.08709 | -0.05384 | >= -2 and <= 2 | ns | core extracted, rest schematic | met on the schematic |
| refresh_start | 452.9 | 474 | 459.3 | 470.4 | >= 0 | ns | core extracted, rest schematic | met on the schematic |
| refresh_thr | 5.51 | 3.491 | 10.06 | 6.464 | >= -40 and <= 40 | e | core extracted, rest schematic | met on the schematic |
| azhit_cases | 6 | 6 | 6 | 6 | >= 6 and <= 6 |  | core extracted, rest schematic | met on the schematic |
| pdown_gates | 0 | 0 | 0 | 0 | <= 0 |  | core extracted, rest schematic | met on the schematic |
| azpre_cases | 6 | 6 | 6 | 6 | >= 6 and <= 6 |  | core extracted, rest schematic | met on the schematic |
| model_hit_thr | 0.6534 | -0.6863 | 2.156 | 3.528 | >= -5 and <= 5 | % | schematic | met on the schematic |
| azlate_cases | 12 |  |  |  | <= 0 |  | core extracted, rest schematic | missed on the schematic |
| hw_trip_quiet | 10.44 | 7.589 | 12.76 |  | >= 7 | mV | core extracted, rest schematic | met on the schematic |
| hw_trip_catch | 27 | 24.62 | 29.33 |  | <= 3.3 | mV | core extracted, rest schematic | missed on the schematic |
| core_thr_disp | 0.2859 | 0.2262 | 0.4071 |  | <= 0.6 | mV | core extracted, rest schematic | met |
<!-- results end -->

The mismatch rows run only at the corners they name: the threshold rows at all four, the core's own row
at tt, ss_cold and ff_hot. The datasheet (doc/datasheet.md) gives the characteristics as min, typ and max
with the curves. Crossings outside the locked corners are in `doc/crossings.md`.

## Power

`pixel` reads each block's VDDA current in READY from 1 mOhm monitors in gempix_pixel and gempix_disc (the
preamplifier's tail from its two loads), averaged over 1.5 us before its hit, and adds the logic's VDDD
power for `p_budget_uw` (project row power_budget, at most 50 uW at tt). The logic's figure reads low, and
`p_budget_uw` with it: the kit's cell netlists that `pixel` simulates carry no junction or wire capacitance.
The estimate from the kit's Liberty, 8.9 uW in READY and 7.1 uW in OFF at tt before the delay cells of hold
repair (the interfaces note, Clock power by the kit's Liberty), is the better guide to the logic's power.
The specification's lines leave nothing for the discriminator's control leaf. We carry its READY current,
~1.8 uA after its hit watch was gated to WAIT, AZ and GAP, on the second stage's line, since it is the
stage's bias copy, drivers and output gate; that line is itself open (design failures D44, D49 to D51), as are the preamplifier's (D42 to
D45) and the CSA's (C14 to C18). The CSA's and the preamplifier's cuts each held their rows alone, but
together they spread the threshold for hits to 85 and 88 e at ss_cold and ff_hot (D52), so neither is in
the landed design.

<!-- power begin -->
READY at tt, from `pixel` in `signoff run on both configurations in .ci/run (clean clone of 5cd9b0d, 2026-12-22)`. Generated by `scripts/results_table.py`.

| block | line | measured | unit |
|---|---|---|---|
| CSA | 15 | 18 | uA |
| preamplifier (tail) | 6 | 14.8 | uA |
| second stage (push-pull, decision replica) | 2 | 3.8 | uA |
| control leaf (bias copy, hit watch, drivers) | none | 1.77 | uA |
| bias cell | 2 with IREF | 0.942 | uA |
| IREF |  | 0.991 | uA |
| clocked logic | 5 | 8.96 | uW |
| whole macro (p_budget_uw) | 50 | 81.5 | uW |
<!-- power end -->

## Benches

Each bench is a plain ngspice deck that signoff runs with the kit's models, the corner and the listed
cells. `flow`, `logic` and `model` are commands instead. The transient benches of the whole macro include
`benches/gempix_env.spice` (supplies, IREF and the DACs through their column lines, the logic inputs, and a
100 fF sensor with 5 nA of leakage) and wake the macro from a settled OFF state. Their sequencer is the RTL
in d_cosim on a sine clock, except in `pixel`. `enc`, `jitter`, `stab`, `frozen` and `azlate` wire the
blocks as gempix_pixel does and drive the controls from sources through kit buffers with the sequencer's
phase lengths, so that a `.noise` or `.ac` point can set each control to its state. A bench with a post step
writes its waveforms and settings, and `scripts/gempix_meas.py` prints its figures. The decks under
`benches/blocks/` test one block each, and no configuration lists them, so no row reads them.

| bench | what it runs | what it prints | rows |
|---|---|---|---|
| `pixel` | a wake-up, then a 2 fC hit 1.7 us after READY, with the sequencer as routed kit cells on a pulse clock | pulses, t_wake_us, toa_ns, tot_ns, edge_ps, p_active_uw (VDDA, the IREF source and VDDD), p_logic_ready_uw, p_logic_off_uw, drift_uv | function_tt, function, wakeup, p_active |
| `pixel_rtl` | the same with the sequencer's RTL (`make`) | as `pixel`, with p_active_uw from VDDA and the IREF source only | none |
| `thresh` | one mismatch sample: after READY a 1000 e pulse, 8 hits that bisect their charge from 800 to 3200 e, then a slow VBL ramp | thr_hit_e, thr_e, overdrive_e, raw_e, thr_mv, raw_mv, gain_uv_per_e, pre_gain, chk_margin_mv | thr_disp, thr_disp_stretch, thr_mean, thr_raw |
| `tot` | hits of 1, 4 and 8 fC 1.5 us apart after READY | inl_pct, compression_pct, raw_peak_ratio, tot1_ns, tot4_ns, tot8_ns, undershoot_mv, undershoot_peak_mv | tot_lin_tr, swing, undershoot |
| `pdown` | a wake-up, then EN low from 12 us | ipd_na (VDDA and the IREF source, 4 to 5 us after EN falls), droop_mv_per_ms (REF, 2 to 7 us after READY) and A's and B's, every MOS gate's level in OFF | ipd, hold_ref, pdown_gates |
| `enc` | the CSA, bias cell and discriminator in READY: `.noise` at OUT | enc_e, gain_uv_per_e, vnoise_uv, the shares of the input device, the Krummenacher feedback and the leakage, held_err_uv | enc |
| `jitter` | one correction, a 2 fC hit, a 1000 e pulse and a slow ramp, then `.noise` points in READY and AZ | jitter_ps, thr_noise_e, jitter_csa_ps and the noises and slopes beside them, chk_margin_mv, chk_margin_ready_mv, chk_sigma, chk_false_rate | jitter, jitter_stretch, frozen_noise, chk_false_repeat |
| `stab` | the Cf loop's gain through a Tian probe at FB in WAIT, in WAIT's window, in AZ and in READY | pm_deg for each state, pm_wait_deg, pm_window_deg, pm_az_deg, pm_ready_deg, ugf_*_mhz | csa_pm (0 and 100 fF on IN) |
| `azhit` | cycle 0: an 8 fC hit 250 ns before AZ falls, then a 2 fC hit 2 us after READY. Cycles 1 to 7: the clean threshold, then 1 or 2 fC hits 0.01, 0.1 or 0.3 us after AZ rises | `pixel`'s figures, corrections, ref_err_uv, thr_clean_e, corr_CASE, shift_CASE_e, cases_ok | azhit_function, azhit_wakeup, azhit_ref, azhit_cases |
| `azpre` | as azhit's cycles 1 to 7, with 1 or 4 fC hits 5, 20 or 60 ns before AZ rises | thr_clean_e, corr_CASE, watch_CASE, shift_CASE_e, lead_CASE_ns, cases_ok, worst_shift_e | azpre_cases |
| `holdend` | thresh's ramp right after READY and again ~10 us before the 4096-clock hold ends | hold_shift_e, thr_start_e, thr_end_e, hold_us | hold_end (ff_hot) |
| `frozen` | one correction with the CSA's noise injected at IN, and the same without it | vn_ref_uv, vn_in_tone_na, frozen_e, thr_e, thr0_e, gain_uv_per_e | none (`make frozen`) |
| `nearthr` | thresh's bisection, then hits at 1 to 2 times the firing bound and of 1 to 8 fC | hits_one_pulse, retriggers, runts, thr_bisect_e, toa_TAG_ns, DOUT's kicks on csa_out and VBN, and ToA against charge in nearthr_toa.csv | nearthr_single, nearthr_retrigger |
| `refresh` | a 400-clock hold: a 2 fC hit in THR that spans READY's rise, a 4 fC hit 40 ns before the hold ends, and a threshold ramp before and after the refresh | pulses_at_ready, pulses_across, cut_ns, az_after_ns, thr_before_e, thr_after_e, thr_shift_e | refresh_ready_edge, refresh_across, refresh_cut, refresh_start, refresh_thr |
| `azlate` | 18 cycles of 4.2 us that never repeat a correction, with hits of 0.1 to 0.5 fC (times qscale) 0.5, 0.3 or 0.1 us before AZ falls, then a `.noise` point in AZ | thr_clean_e, drift_e, settle_mv, lift_noise_uv, quiet_mv, shift_CASE_e, lift_CASE_mv, caught_CASE, must_lift_mv, missed, worst_missed_e | azlate_cases (tt) |
| `hwtrip` | the discriminator and bias cell with AZ held high, and a stand-in for csa_out that rises as a parabola after 0.8 us | trip_mv, settle_mv, early_hits, inp_rise_mv | hw_trip_quiet, hw_trip_catch |
| `seqpower` | the kit cells that READY and OFF clock, netlisted by hand, over 64 clocks | p_ready_uw, p_ready_clk_uw, p_off_uw, p_off_clk_uw | none |
| `dcore` | (`signoff/gempix_disc.toml`) the extracted core with the control leaf and bias cell: one correction, then a stand-in for csa_out +9 mV and 2 mV/us | thr_mv, ref_mv | core_thr_disp |
| `flow` | the sequencer through ORFS | setup_slack_ns, hold_slack_ns, violations, cells, area_um2 | flow_setup, flow_hold, flow_drc |
| `logic` | the sequencer's testbench around the model and its reset test, in Icarus | cases, checks, failures, unknown_outputs | logic_failures, logic_unknown |
| `model` | the model's parameters from block runs, its ToT curve, and the macro on transistors at 4 fC and for 1 ns hits | tot_inl_pct, tot4_err_pct, thr_hit_err_pct | tot_inl, model_tot4, model_hit_thr |
| `blocks/bias_wake` | gempix_bias with its loads, BIAS_EN high from 1 to 7 us | t_set_NET_ns, dev_NET_uv (1 to 3 us after BIAS_EN), unit_p_ua, unit_n_ua, unit_k_na, i_bias_ua, i_pd_na, the OFF levels | none |
| `blocks/csa_pdown` | gempix_csa with its bias cell, OFF to 20 us, then active | ipd_csa_na, iact_csa_ua, out_off_mv, in_off_mv | none |
| `blocks/csa_pulse` | gempix_csa with its bias cell: a wake-up, then hits of 1500 e and 1, 2, 4 and 8 fC | baseline_v, settle_mv, gain_uv_per_e, peakN_mv, totN_ns (above the baseline + 12.8 mV), rise_ns, slope_mv_per_ns, inl_pct, compression_pct | none |
| `blocks/disc_tran` | gempix_disc with a bias stand-in: one correction, a 150 mV step, a slow ramp | thr_mv, resid_mv, raw_mv, chk_ok, pulses, delay_ns, tot_ns, REF's steps, the stages' currents, ipd_na | none |
| `blocks/disc_speed` | the same with 150 and 60 mV steps that return as csa_out does, and ramps of 2 and 0.1 mV/us | thr_static_mv, ramp_err_mv, the ToA and fall delays, kick_*_fc, i_disc_ua, ipd_na | none |
| `blocks/disc_hold` | the same, held for 100 us after READY | droop_ref_mv_per_ms, droop_a_mv_per_ms, droop_b_mv_per_ms, droop_in_mv_per_ms, dchk_end | none |
| `blocks/disc_noise` | the preamplifier in AZ: `.noise`, and its gain from a 2 mV step | gain_pre, tau_ns, vn_in_uv, vn_out_uv, en_10mhz_nv | none |
| `blocks/seq_wake` | gempix_seq through d_cosim: a wake-up, EN low, and a wake-up with one repeat | t_wake_us, t_wake_repeat_us, chk_count_run2, the phases' lengths | none |

- A hit is 1 ns of current out of IN with 100 ps edges. Thresholds are converted to electrons by the peak
  of a 1000 e pulse, which stays under the threshold, so that no DOUT edge kicks csa_out near its peak. In
  `thresh` and `nearthr` a DOUT rise counts for a hit only within 300 ns of it and at 90% of VDDA. A VBL
  ramp's trip reads late by the comparator's lag at its rate, so a ramp's fast part ends well under the
  trip, and benches that compare two thresholds of one run read both from equal ramps, whose lags cancel.
- ENC is the output noise at OUT from 1 kHz to 10 GHz over the peak gain. ngspice's current sources are
  noiseless, so the leakage's shot noise comes from a resistor of 2kT/(q IL) AC-coupled to IN. jitter_ps is
  the noise of the preamplifier's output (OR - OG) in READY over that output's slope where a 2 fC hit trips
  the push-pull stage. thr_noise_e adds REF's noise in AZ to the preamplifier's output noise in AZ, referred
  to its input by its gain from the check step. `frozen` checks it by brute force: the CSA's input-referred
  noise, drawn from the run's seed as 20 tones a decade from 1 kHz to 20 MHz, runs until 50 ns after AZ
  falls. Only the CSA's noise is injected, so the spread of frozen_e compares with REF's own (vn_ref_uv).
- REF, A and B float in READY, and an operating point that rests on gmin reads any noise (design review,
  R5). For their READY points `enc`, `jitter` and `stab` hold each of them at its value from a transient
  through a noiseless 10 MOhm, which outweighs the junctions' gmin and, with ~250 fF, AC-grounds the node
  only below ~0.1 MHz. The bench fails if a held node sits more than 0.1 mV off. `stab` also holds the
  window timer's node high in WAIT, or its DC point would find the bypass open. The `.noise` and `.ac`
  points run at ngspice's default gmin, and the transients at the configuration's 1e-15 S.
- `stab` breaks the loop between OUT and FB (tied together at the top level) with a 0 V source in series and
  a current source into FB. One AC run injects voltage and one current, which give the bilateral loop gain
  T = (Tv Ti - 1)/(Tv + Ti + 2), and the phase margin is read at the last unity crossing of |T|. OUT carries
  the discriminator: REF's ~250 fF through the bypass in WAIT, the reference filter in the window and in AZ,
  and G's gate and the filter with REF held in READY.
- In `tot`, compression_pct = 1 - (P8 + R8) / (8 (P1 + R1)), where P is csa_out's peak above its baseline
  and R the charge that the Krummenacher feedback returned into IN before the peak, over the drawn Cf
  (15 fF). inl_pct is ToT's largest distance from the line through its 1 and 8 fC points, in % of
  ToT(8) - ToT(1).
- `hwtrip` keeps INP flat through the first 0.8 us of AZ, a correction's length, and then lets the filter's
  lift NR1 - NR3 grow at ~15 mV/us with little common-mode travel. trip_mv, the lift when HIT sets, reads
  ~0.4 mV above a static trip.
- The discriminator's block decks (disc_*) date from before its split into the drawn core and the control
  leaf. They read nodes that now lie inside the core, and `bias_wake` loads VBP and VBN with that
  discriminator's devices.

## Model

The real-number model (`model/gempix_fe.sv`, SystemVerilog for Icarus) follows the circuit's equations: the
CSA as a charge integrator with two lags, the Krummenacher pair's weak-inversion split and its leakage
mirror as a diode node, a reference filtered in AZ and held, the check and threshold steps, the residual
offset and frozen noise, a comparator with hysteresis, one pole and two delays, the hit watch and the output
gate.
`model/gempix_pixel.sv` wraps it with the sequencer's own RTL. The command bench `model` takes every
parameter from block simulations at the corner (the CSA with its bias, its `.noise`, and the discriminator
with the drawn core extracted), runs the model over 15 charges from 1 to 8 fC for `tot_inl_pct`, and
compares its ToT at 4 fC and its threshold for 1 ns hits with a run of the whole macro on transistors
(`tot4_err_pct`, `thr_hit_err_pct`). `doc/model.md`
lists the parameters and their extraction. `make model-curve` writes the model's full ToT curve and
threshold scans into `build/model/`.

## Set-up

```
make            # the sequencer's RTL and the core's layout, then `pixel_rtl` at typical: ToA and ToT (~30 s)
make pixel      # the same bench with the sequencer as its routed kit cells, as CI runs it (~15-30 min)
make logic      # the sequencer's testbench around the model and its reset tests (bench `logic`, ~25 s)
make layout     # the drawn core's GDS under build/layout (~2 s)
make test       # what CI runs (.ci/run): measurement-code tests, build, `signoff run` on both configurations (40-80 min)
make flow       # the sequencer through ORFS under build/flow (~5 min): slack, violations, cells
make seq-netlist  # the same run, then blocks/gempix_seq.spice written afresh (after an RTL change)
make frozen     # brute-force frozen noise over 20 seeds a corner (outside CI)
make crossings  # each block's shortest bench at the crossings of tests/cases/crossings.toml (outside CI)
make results    # after a whole run: the results table above, from its figures
make model-curve  # the model's ToT curve and threshold scans at MODEL_CORNER (default tt), outside CI
make datasheet  # after a whole run: ENC against Cdet, the model's curve, then doc/datasheet.md's plots and tables
```

Times are wall-clock times of one run on an 8-core machine with other runs beside it, from a clean `build/`
(`make`, `make logic` and `make layout` measured in a fresh clone). `make test` prints the wall time of every
bench of its run at the end, from the run folders (`scripts/bench_times.py`). The landing run of 952eab9
took 40 min for `signoff run` on a machine of its own; the CI run of 0628917, with three other runs on the
machine, took 82 min (355 min of CPU; its runs' wall times sum to 613 min, `pixel` 167 and `thresh` 120 of them).
The CI run of 5cd9b0d, alone on the machine, took 45 min (321 min of CPU).

The project needs the sign-off command `signoff` (installed on the machine, with ngspice 45 built with
d_cosim/Icarus, Icarus Verilog, Magic, netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under
`FLOW_HOME`, and the SKY130 kit under `PDK_ROOT`). `make datasheet` alone needs matplotlib, which it installs
from PyPI into `build/venv`. Each
`signoff run` ends with one verdict line, and only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that every failing item is listed, with its reason and best figure, in `signoff/pending`.
