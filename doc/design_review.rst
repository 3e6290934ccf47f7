Design review
=============

Every round of review of the gempix plan, and how each finding is handled. The first round read the plan
before any circuit existed (R1 to R8). The second round read the plan with the first cut in hand (S1 to
S4), then ran the first cut and read its netlists (F1 to F11). The third round read and ran the corrected
and drawn macro (G1 to G11) and then the plan of the next work (P1 to P5). Severity is the finding's own. A figure names
its run: CI is ``signoff run`` on both configurations in ``.ci/run`` on a clean clone (see the README's
results table for every corner). Figures are tt / ss_cold / ff_hot unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - OFF with 5 nA leakage pulls IN below VSSA; at bias-on csa_out sits at its rail and AZ stores it
     - serious
     - RST shorts Cf and a clamp holds OUT at VSSA in OFF; RST is held into WAIT
     - ``pixel`` from a settled OFF state at every corner (row function); ``drift_uv``
   * - R2
     - noise frozen on the reference at each correction
     - serious
     - REF samples csa_out through a 0.28 us filter; G is tied to REF in AZ (S1); budgeted
     - ``jitter`` prints ``thr_noise_e`` (row frozen_noise); ``make frozen`` injects the CSA's noise
   * - R3
     - a slow leakage filter cannot settle within WAIT
     - serious
     - fast leakage mirror with device capacitance only
     - ``pixel`` ``drift_uv``; ``tot`` at 1 fC
   * - R4
     - IREF keeps flowing in power-down
     - serious
     - series switch opens IREF in OFF; the bench's column source is a kit pfet and is counted
     - ``pdown`` (row ipd) at every corner
   * - R5
     - jitter .noise taken at a floating operating point
     - serious
     - REF, A and B held at their transient values by noiseless 10 MOhm; the bench fails if one is 0.1 mV off
     - ``jitter`` (row jitter)
   * - R6
     - threshold converted with the wrong gain
     - serious
     - peak gain of a 1000 e sensor pulse in the same sample
     - ``thresh`` (rows thr_disp, thr_mean)
   * - R7
     - compression figure biased by the feedback's own return
     - minor
     - the charge returned before each peak is added back
     - ``tot`` (row swing); unit tests of the formula
   * - R8
     - thr_e blind to baseline drift after correction
     - serious
     - ramp 2 us after READY, referred to csa_out just before it; an early or missing DOUT edge voids the sample
     - ``thresh``; unit tests
   * - S1
     - with G on csa_out in AZ, Cs stores one unfiltered sample of the CSA's noise
     - serious
     - G tied to REF while AZI is high and through WAIT
     - ``jitter`` ``thr_noise_e``
   * - S2
     - a hit during AZ leaves the pixel deaf with READY high
     - serious
     - check step at minus half the threshold (Cth_dn); a failed check repeats the correction after a GAP
     - ``azhit`` (rows azhit_function, azhit_wakeup, azhit_ref)
   * - S3
     - READY stays high after the held threshold has drifted
     - serious
     - refresh every 4096 clocks; REF's switches balance n+ against p+ junctions
     - ``pdown`` (row hold_ref); ``holdend`` (row hold_end, ff_hot)
   * - S4
     - the jitter figure leaves out the preamplifier's bandwidth
     - minor
     - .noise at the preamplifier's output over its slope where the push-pull trips
     - ``jitter``
   * - F1
     - near-threshold hits fire two or three times: DOUT's rise lifts the shared VBN through the hysteresis
       stack's gates
     - serious
     - two local NMOS diodes in the control leaf, each fed by one VBP unit: VBZ for B's AZ level and VBNL for the hysteresis, timer and pull-up sinks; nothing in the discriminator loads VBN
     - ``nearthr`` (rows nearthr_single, nearthr_retrigger) at every corner
   * - F2
     - csa_out undershoots after every pulse; the next hit sees a raised threshold
     - serious for rate
     - the leakage mirror starved during a pulse and had to be recharged after it; a smaller mirror (0.75 um2) and a 50 nA Krummenacher tail recharge it twice as fast
     - ``tot`` (row undershoot)
   * - F3
     - ENC 204 e at ss_hot
     - serious (row)
     - Cc 20 fF, input device L 0.25, the smaller mirror; ENC within 200 e at every corner, 195 e at ss_hot
     - ``enc`` at every corner (row enc)
   * - F4
     - the frozen-noise .noise estimate reads low against a brute-force transient
     - serious
     - the mirror's white noise dominated REF's (65%), not 1/f; the 50 nA tail halves that power. ``make frozen`` injects the CSA's .noise spectrum as seeded tones, 20 samples a corner, and agrees with the estimate within its interval
     - ``jitter`` (row frozen_noise); ``make frozen``
   * - F5
     - mean threshold 2127 e at ss_cold
     - serious (row)
     - out of reach with a MIM-ratio step: attempts 1 to 3 (VTHH, ballistic deficit, the step's injection) in the failures note; the preamplifier's headroom at ss_cold (D27, VBL 0.45 V) then took ~290 e off ss_cold, and VTHH 0.866 V centres the window
     - ``thresh`` (row thr_mean); attempts in the failures note
   * - F6
     - own rows frozen_noise, hold_ref, azhit_ref open; hold-end check not built
     - open
     - frozen_noise met after F4; hold_ref met with a transmission-gate S and a p+ junction device on REF (D29); the hold-end check ``holdend`` built; azhit_ref open after three attempts (pending)
     - ``jitter``, ``pdown``, ``azhit``, ``holdend``
   * - F7
     - netlist comments disagree with the netlist; block history kept in the netlists
     - minor
     - comments rewritten as short labels true to the netlist; history moved to the failures note
     - read, not tested
   * - F8
     - a refresh cuts a pulse in progress and starts AZ on it; a false ToA at READY's rise
     - serious
     - the output gate is a latch that takes READY only while DCHK is low; the sequencer enters the refresh's AZ only after DCHK has been seen low with READY low; B's AZ level from the local copy VBZ; N_HOLD a parameter (a 400-clock build for the bench)
     - ``refresh`` (rows refresh_*) at every corner
   * - F9
     - the check passes a 1-2 fC hit early in AZ; the threshold stays 295-661 e high for a whole hold
     - serious
     - hysteresis armed only in THR and READY; the bypass opens at AZ's rise; a hit watch on the reference filter's taps holds DCHK low after a hit in AZ, so the correction repeats. Late in AZ hits up to 0.6 fC (tt) and 0.8 fC (ss_hot) pass it and leave up to +351 and +471 e (``azlate``); no static trip both ignores csa_out's noise and catches a 40 e hit (``hwtrip``, failure D32; pending)
     - ``azhit`` (row azhit_cases) at every corner
   * - F10
     - the sequencer's clock power is about ten times its 5 uW budget
     - serious (row)
     - three gated clocks (plain gates, enables changed only while the clock is held off), the EN synchroniser alone clocked in OFF, the hold a ripple counter: by the kit's Liberty 5.2 uW of clock network and 8.9 uW of logic in all in READY, against ~46 uW of clock pins before; on the kit's transistors the cells that READY clocks draw ~5.1 uW with their clock inputs (``seqpower``, tt). The routed sequencer as kit cells in the whole macro (``pixel``, signoff sim, every corner) draws 5.32 uW in READY at tt with B17's hold cells; at the ss corners the kit's model of those cells leaks (failure B18)
     - ``logic`` (phase table, hold length, refresh), ``pixel`` (p_active with VDDD); pending (logic_power)
   * - F11
     - the Cs storage nodes sit on the MIM's metal-3 plate, under which the core routes
     - minor
     - REF, A and B on the MIM top plates; only the quiet preamplifier devices under the MIMs
     - layout script; LVS checks the plate order
   * - G1
     - the threshold rows measured a slow ramp's trip, not hits: a 1 ns hit needed ~540 e more (2016 / 2355 / 1830 / 2323 e at tt / ss_cold / ff_hot / ss_hot), outside 1200-1800 e at every corner
     - serious (rows)
     - ``thresh`` bisects 1 ns sensor hits in every sample (thr_hit_e, 10 e); part of the threshold step goes into the push-pull input B, whose input-referred share grows where the preamplifier's gain falls (ff_hot) and so tracks Cf's MIM corner; Krummenacher tail 37.5 nA; VTHH 0.787 V (failures D36, C13). CI run of 0628917, 40 samples: 1415 / 1540 / 1391 / 1604 e, 49 / 66 / 57 / 50 e rms
     - ``thresh`` (rows thr_mean, thr_disp at four corners); ``nearthr``; ``model`` (row model_hit_thr)
   * - G2
     - a hit just before AZ rises reaches REF whole through the bypass; 1 fC 5 ns before AZ left the threshold 319 e high
     - serious
     - a window W ~0.6-1.3 us into WAIT opens the bypass and arms the hit watch, so the rest of WAIT is filtered and watched like AZ (failure D34). Open: a hit in the ~100 ns before W, a hit in GAP before a repeated AZ, and the window under mismatch (pending)
     - ``azpre`` (row azpre_cases, 1 and 4 fC 5, 20, 60 ns before AZ) at every corner
   * - G3
     - power 1.8 times its budget, and nothing lists it
     - serious
     - ``pixel`` prints each block's current in READY (1 mOhm monitors) and p_budget_uw (project row power_budget, 50 uW at tt). The control leaf at 1.8 uA, its hit watch powered only in WAIT, AZ and GAP (D46-D48). The CSA at 14.4 uA (C14-C17) and the preamplifier's tail at 12.4 uA (D42-D45) each held their rows alone, but together they raised thr_disp past 80 e (D52), so both stay at their landed currents; the second stage stays at 3.8 uA (D44, D49-D51). Pending: power_budget, power_csa, power_preamplifier, power_second_stage
     - ``pixel`` (rows p_active, power_budget); the README's split
   * - G4
     - OFF leaves VBNL, VBZ (and B) and HA off the rails
     - serious
     - clamps on BEB for VBZ, VBNL and HA, on BIAS_EN for the boost node BP (failures D33, B20)
     - ``pdown`` reads every MOS gate net of the four cells from the run's netlist (row pdown_gates) at every corner
   * - G5
     - the refresh waits without bound for DCHK low
     - serious
     - the sequencer issue (a bound in clocks, then GAP)
     - the sequencer issue's ``logic`` case
   * - G6
     - a repeat counted as good whatever it stored
     - serious
     - a case is good only with its threshold within 40 e of the clean one, repeated or not
     - ``azhit`` and ``azpre`` (rows azhit_cases, azpre_cases); unit tests
   * - G7
     - csa_out loaded by an ideal 25 fF in ``enc`` and ``stab``; 56.3 deg in WAIT at ff_hot with REF's 250 fF on csa_out
     - serious (stability)
     - both benches load csa_out with gempix_disc in the state of each figure (READY for ENC; WAIT, the window, AZ and READY for stability); 25 kOhm in series with the bypass (failures D35, D41); csa_pm 77.1 deg or more, ENC 194.3 e at ss_hot (CI run of 0628917)
     - ``stab`` (row csa_pm, every state), ``enc`` (row enc) at every corner
   * - G8
     - the lock's own gaps: core_thr_disp at tt only, the threshold rows without ss_hot
     - minor
     - fixed in the lock
     - ``dcore`` at three corners; ``thresh`` at four
   * - G9
     - ``make`` took half an hour
     - minor
     - ``make`` runs ``pixel_rtl`` (the RTL through d_cosim, ~30 s); CI keeps the kit cells in ``pixel``
     - ``make``
   * - G10
     - ToT is coarse at 40 MHz (~22 ns/fC)
     - minor
     - the slower return of G1 gives ~28 ns/fC; the datasheet states a count's charge
     - ``tot``; datasheet
   * - G11
     - the discriminator is slow near its threshold: DOUT rose 42 ns after a hit just above it
     - minor
     - not a row; ``nearthr`` prints the ToA delay from the threshold to 8 fC at every corner and the datasheet plots it; the model's comparator carries one pole for it
     - ``nearthr`` (toa_thr11_ns, toa_2fc_ns); datasheet
   * - P1
     - a centred threshold shrinks the check, which stepped by half the threshold step
     - serious (row)
     - Cth_dn four units, the check at twice the threshold step (failure D37)
     - ``jitter`` (row chk_false_repeat, at most 1e-4 a correction, nominal); ``thresh`` prints each sample's margin
   * - P2
     - the budget has no line for the control leaf
     - open
     - the control leaf's READY current (1.8 uA) is carried on the second stage's line (README, Power)
     - ``pixel`` (i_ctl_ua)
   * - P3
     - cutting the discriminator's current undoes the centring
     - open
     - the cuts that moved the threshold (the CSA's 50 nA tail, the preamplifier's gain) raised its spread as well and are not landed (D52); VTHH stays 0.787 V
     - ``thresh`` (four corners, 40 samples), ``nearthr``, ``dcore``, ``tot``
   * - P4
     - longer benches pass signoff's time-out
     - minor
     - G2's cases in their own bench (``azpre``, ~5 min a corner); CI prints each bench's wall time
     - ``make test`` (``scripts/bench_times.py``)
   * - P5
     - no timed run reaches a refresh on the routed logic
     - open
     - the sequencer issue
     - the sequencer issue's timed gate-level run
