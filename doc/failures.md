# gempix: design failures

Each failure met while building the macro: what failed, its cause, the fix, and the attempt. Figures are
from ngspice runs of the schematic (a block's own deck in `benches/blocks/` or a project bench under
`signoff sim`), at the corner named. A row of the specification still missed lists its attempts at the end;
three recorded attempts that analysis shows cannot meet a row are what the specification's owner needs to
mark it out of reach.

## CSA (gempix_csa)

| # | failure | cause | fix | attempt |
|---|---|---|---|---|
| C1 | fold source gave 9.3 uA, not 15 uA | one W=15 L=4 pfet falls in another model bin (Vth 85 mV higher than the W=1 unit) | 15 separate unit instances; same for the 3-unit sink | 1 |
| C2 | fold source in triode with VCP = VDDA - 0.95 V and a W=4 L=0.5 cascode | the cascode needed Vsg 1.04 V, leaving node A within 0.1 V of VDDA; W=4 L=0.15 with VCP = VDDA - 1.1 V fixed tt, not ss_cold; with the bias block unchanged ENC was 207-241 e | cascode W=4 L=0.25 with its gate on VBP (VCP unused in the CSA) | 1-4 |
| C3 | load sink near triode with VCN 0.80 V and a W=8 L=0.3 cascode | cascode Vgs too large for that VCN | the W=2 L=0.5 cascode that the bias block replicates for VCN | 1 |
| C4 | phase margin 59.2 deg at ss_cold with no detector | unity gain too high with only the load on OUT | Cc = 10 fF MIM on OUT: 69.6 deg (ENC also 4% lower) | 1 |
| C5 | ENC 247 e at ff_hot | test set-up: the stand-in bias copied its diodes through wide-band sources (47% of the noise was bias noise) | stand-in outputs through a resistor equal to the diode's 1/gm; the project's bias cell has no wide-band buffer | 1 |
| C6 | csa_out 343 mV off 2.2 us after wake-up with a diode-fed stand-in | VBK at 25 nA slews ~70 fF for ~1.6 us while the tail is off | the bias cell's wake-up boost | 1 |
| C7 | `.noise` aborted with "no data saved" | a `save` line before the noise command | noise first, then `save` | 1 |
| C8 | csa_out baseline spread over +-50 mV from VBL between samples at ss_cold, settling slowly through AZ (`thresh`, 40 samples) | the leakage mirror's devices (W=0.42 L=0.5, 0.21 um^2) at 10 nA in weak inversion: ~37% rms current mismatch, which the Krummenacher pair absorbed by unbalancing into its flat region | mirror W=1 L=2 (2 um^2 each), ~18 ns, still fast (R3); `tot` at tt then read the CSA alone linear to 1.3% | 1 |

## Discriminator (gempix_disc)

| # | failure | cause | fix | attempt |
|---|---|---|---|---|
| D1 | tail carried 3.7-4 uA, not 6 uA | one W=6 L=4 pfet does not carry six W=1 units' current (narrow-width effect); an L=0.5 pair with Vsg 1.04 V pushed the tail into triode | six separate unit tail devices; pair W=10 L=0.15 | 1 |
| D2 | REF 1.24 mV below INP when AZ ended | the 0.285 us filter cannot cover a 0.55 V start within WAIT and AZ | S closed in WAIT, plus the delayed fast bypass F: -0.09 mV | 1 |
| D3 | +0.8 mV REF step from the dummies | dummies at half L and equal W: their two overlaps on REF doubled the switch's one | dummies at half W and equal L | 1 |
| D4 | apparent droop of 12 mV/ms at tt | ngspice's gmin (1e-12 S) across every junction | gmin = 1e-15 S in every transient run (signoff configuration) | 1 |
| D5 | residual offset 0.5-0.8 mV | lag of the push-pull and replica nodes behind a fast ramp, not an offset | slower ramp in the benches | 1-2 |
| D6 | a plain inverter trips 90-180 mV away from X's balance | its trip point is not the push-pull's balance | a 1 uA replica stage decides where X trips | 2 |
| D7 | OFF current 1.19 uA at ss_cold | the delay node D floated in OFF and held a NOR gate mid-rail | OFF clamp on D | 1 |
| D8 | OFF current 186 nA at ff_hot | minimum-L logic leaks ~18 nA per off nfet at ff, 70 C | logic at L=0.5, switch drivers at L=0.25, output path at L=0.3: 1.9 nA | 1 |
| D9 | REF step at AZI fall grew from 0.26 to 1.22 mV | slower L=0.5 drivers split the input switch's charge unevenly | L=0.25 drivers: 0.79 mV | 2 |
| D10 | threshold 17.5 mV instead of 13.7 mV, spread 0.65 mV (68 e) at tt in the whole macro (`thresh`, 40 samples); the block's own deck had 0.17 mV | A and B floated in WAIT (from VSSA) and jumped ~0.4 V when AZ rose: through Cs the preamp outputs, through the pair's Cgd REF and G (+25 mV), and csa_out (-60 mV) were kicked, and REF was still 4.6 mV off csa_out when AZ fell. The block's deck drove INP from an ideal source, which hid the kick on csa_out | the Cs switches and the input switch (G on REF) are closed through WAIT as well (F high): nothing switches on A, B or G when AZ rises. `thresh` at tt: 1497 e mean, 22.6 e sigma over 40 samples | 1 |
| D11 | preamp gain about 3.2 | L=0.15 pair needed for headroom at 1.7 V; its output resistance limits the gain | cascodes on the pair's drains (gates on VSSA) and 200 kOhm loads: gain 7.5 | 2 |
| D12 | thr dispersion 89-95 e at ss_cold (23-25 e at tt, ff_hot) in the whole macro | REF lagged csa_out by ~1 mV (spread 0.6 mV) when AZ fell: csa_out wandered by 1-6 mV during AZ at ss_cold. Taken at first for the bias cell's slow settling after its wake-up boost (VBK 15 mV off 1 us after BIAS_EN): WAIT 48 -> 64 clocks in the sequencer (the bias needs 1.0-1.7 us to settle within 0.1 mV) and C8 left 99 e; the cause was D20 | see D20 | 1 |
| D13 | REF held from CHK's rise took in part of the 16 mV kick that G's switch to INP gives csa_out at AZI's fall | S shared no control with the storage switches | S driven by AZS: REF holds from AZ's fall | 1 |
| D14 | DOUT fell 149 ns after csa_out crossed the threshold for 1 fC, 45-52 ns for 4 and 8 fC: ToT nonlinear by 14.5% of the range at tt (limit 5%), with the CSA alone at 1.3% | high-impedance nodes of the push-pull and decision stages at ~1 uA with L=4 devices; the decision stage's long pull-up kicked VBP by ~12 mV at each output edge; the preamp's outputs kicked csa_out through the pair's Cgd | cascoded preamp pair, push-pull mirror W=0.42 L=0.5, pull-down W=1 L=0.25 in weak inversion (its replica in the decision stage too), a cascode on the decision device's drain (gate on VCN), a small decision pull-up: 16-17 ns after both a 150 mV and a 60 mV pulse (`benches/blocks/disc_speed.sp`, tt) | 2-4 |
| D15 | a clamp on the high-impedance node (NMOS follower from VDDA, gate on VBN) held it at 0.2 V and slowed the fall (38 -> 43 ns) | body effect and the strong pull-down | dropped | 1 |
| D16 | decision stage stuck at 1.27 V at ss_cold | its cascode W=0.42 could not pass 1 uA with a fixed 0.8 V VCN in the block's deck | W=1, and the block's decks make VCN track VBN as the bias cell does | 3 |
| D17 | a second, short DOUT pulse 8-11 ns after the first fell (`tot` 1 fC at tt, `pixel` and `azhit` at ff_hot): function read 2 | Y's rail-to-rail fall pushed charge through the decision stage's cascode (gate on VCN) and pull-up (gate on VBP) into the shared bias lines: VCN -4 mV, VBN -2.5 mV, VBP -1.5 mV, the CSA's sink and cascode with them, csa_out +3.8 mV on a tail falling at 0.1-0.4 mV/ns | the cascode's and the pull-up's gates on local copies of VCN and VBP through 500 kOhm and 20 fF; a hysteresis of ~1.4 mV at the input while fired (a 0.3x copy of MU pulls X down): one pulse at every corner, `tot` INL 0.87% at tt | 1-2 |
| D18 | DOUT rose 150-400 ns late for 4 and 8 fC | attempt 1 of D17 put the pull-up's gate on the push-pull's mirror node P, whose current vanishes when a large hit turns MU off | pull-up on the filtered VBP | 1 |
| D19 | threshold 2.3 mV above the held reference with 0.9 mV rms of spread at tt (was 0.4 and 0.1 mV) | the hysteresis sink was active in AZ: with X at its balance the decision stage sits at its trip point, the sink turned on and its current was stored into the balance; its gate on B (a stored node) also coupled its channel into B | the sink enabled only when fired and not in AZS (HY = Y and not AZS); its gate on a filtered copy of VBN: 24 e at tt | 2 |
| D20 | thr dispersion still 99 e at ss_cold after D12 | B, the push-pull's stored input, was reset to VBN (~0.92 V) through an NMOS alone: at ss, 1.7 V, -20 C it was barely on, the preamp's wake-up had pushed B to ~1.45 V through Cs, and B crept down in subthreshold through WAIT and AZ, pulling VBN, MU's current and X with it | transmission gates for both Cs switches (with PMOS dummies): B, VBN and X settled 1.5 us after BIAS_EN; ss_cold 34.5 e over 40 samples | 1 |
| D21 | the 1 fC hit still fired twice at ff_hot (`tot`): the falling edge came at 3.5 mV above the baseline (hysteresis ~9 mV) and DOUT's fall kicked csa_out by +10 mV | the filters of D17 only spread the kick in time: the charge still reached VBN, whose driver is slower (~130 ns) than the filter (10 ns); the single long hysteresis device (W=0.42 L=12) gave a ratio that moved with the corner | the decision stage's pull-up fed from a local PMOS diode (one VBN unit, +1 uA), its cascode's gate on BE; the hysteresis sink a stack of three VBN units (a third of the unit current at every corner): one pulse at every corner, `tot` INL 1.4% (tt), 0.7% (ss_cold), 3.0% (ff_hot) | 3 |
| D22 | near-threshold hits fired two or three times (second review, F1). `nearthr` at tt on the design before this repair: 4 of 11 hits fired twice, among them the hit 30 e above the 1623 e threshold and the hit at twice it; VBN moved 12.5 mV within 100 ns of a DOUT edge | switching loads on the shared VBN: the hysteresis sink stack (its channel charge moves when HY switches), the bypass timer's sink XFDS (drain swinging at each release), the pull-up bias XMBD (drain kicked by Y) and B's AZ level (B's charge when its switch closes) | two local NMOS diodes in gempix_disc_ctl, each fed by one VBP unit: VBZ for B's AZ level, VBNL (with ~200 fF of MIM) for the three sinks; +2 uA. `nearthr`: one pulse for each hit and no retrigger at tt, ss_cold, ff_hot and ss_hot; VBN within 0.15 mV of its level after every DOUT edge | 1 |
| D23 | a refresh cut a pulse in progress and started AZ on it, and a pulse across READY's rise gave a false ToA (second review, F8). `refresh` at tt on the design before this repair (hold set to 400 clocks): a 2 fC hit during THR gave a DOUT pulse at READY's rise; a 4 fC hit 40 ns before the hold's end lost its pulse 33 ns before DCHK fell; AZ rose 9 ns before DCHK fell; threshold after the refresh 94 e lower | the output gate was DCHK and READY, so READY's edges cut or started pulses; the sequencer let READY fall on a DCHK two clocks old and entered AZ one clock later (B11) | the gate GE is a latch that takes READY only while DCHK is low; the sequencer keeps THR up after READY falls until DCHK has been seen low with READY low, then GAP and AZ. `refresh`: no pulse at READY's rise, the pulse across the hold's end whole, AZ 0.46-0.48 us after DCHK's fall, threshold after the refresh within 27 e of before, at every corner | 1 |
| D24 | a hit 10 ns into AZ reached REF unfiltered: 1 fC left the threshold 231 e high and 2 fC 600 e, more than the same hits 0.1 us later (168 e, 498 e) (`azhit`, tt) | the bypass F opened only at AZI's rise, half a clock after AZ | F and G's tie to REF both take AZ as well: 114 e and 366 e, as REF's 0.28 us filter predicts for those hits (146 e, 346 e) | 1 |
| D25 | 1 and 2 fC hits 0.01 to 0.3 us into AZ passed the check and left the threshold high for the whole hold (second review, F9). `azhit` after D24, with the hysteresis already disarmed until THR: 1 fC +114, +168, +353 e; 2 fC +366, +497 e and one repeat (2 fC at 0.3 us), at tt; ss_cold +215 to +741 e, ff_hot +25 to +280 e, ss_hot +254 to +774 e; 1, 1, 2 and 1 of the 6 cases good | REF keeps (A/tau) exp(-T/tau) of a hit of area A on csa_out, T before AZ's end; the check at -s/2 fails only where that exceeds s/2 less the release's injection (REF 0.67 mV above csa_out at tt), ~5.7 mV or ~600 e. Every hit whose error lies between 40 e (0.38 mV) and that, a window ~0.8 us wide in hit time, passes. A check step near 40 e sits inside csa_out's noise (1.7 mV rms): each clean correction would fail a third of the time, and two repeats overrun 5 us | hit watch in gempix_disc_ctl: a comparator (4:3 PMOS pair, trip ~17-19 mV, 3 uA) between the reference filter's taps NR1 (100 kOhm from csa_out) and NR3 (100 kOhm from REF) sets a latch while AZ is high, and the latch holds DCHK low through CHK, so the correction is repeated. Its gates float in READY (on the chain they took 2-3% of a hit's peak). `azhit`: every case repeats the correction at tt, ss_cold, ff_hot and ss_hot, wake-up with the repeat 4.91 us; the repeated threshold lies 11-62 e below the clean one, because csa_out is still drifting down by ~0.45 mV after the first wake-up's AZ (clean cycle at tt). Still open: a hit of ~0.15 to ~0.4 fC, under the watch's trip, in AZ's last ~0.5 us shifts the threshold by 40 to ~150 e (estimate from the filter above, area growing as the square of the charge). Attempt 1 (the watch on NR1 and NR, its gates always on the chain) never tripped, its pair in moderate inversion with the tail in triode, and took 3.3% of the peak gain (+78 e at tt); a 3:2 pair on 2 uA (trip ~24-26 mV) missed two 1 fC cases at ss_hot (+271 e, +555 e) | 3 |
| D26 | after a repeated correction REF ends 0.51 mV below csa_out at ss_cold, 0.39 mV below at ss_hot and 0.20 mV above at ff_hot (`azhit`, ref_err_uv, final design; tt +0.03 mV; limit 0.2 mV) | in GAP the bypass dumps REF's charge from the hit (~135 mV on ~250 fF at ss_cold) into csa_out, which dips ~9 mV and is still rising ~3 mV when the repeated AZ starts; REF's 0.28 us filter lags that rise | attempt 3 on the row (after B9's two): 100 kOhm in series with the bypass, to spread the dump: -0.64 mV at ss_cold, worse, not kept. Open | 3 |

## Bias and sequencer (gempix_bias, gempix_seq)

| # | failure | cause | fix | attempt |
|---|---|---|---|---|
| B1 | bias settled in 1.6-3.9 us | branches of 0.1-0.5 uA slewing 0.2-0.8 pF from the rails | wake-up boost for ~0.65 us | 1 |
| B2 | 50-69 nA per Krummenacher tail unit, not 25 nA | one wide W=5 L=8 VBK diode (narrow-width effect) | unit instances side by side: 24.9 nA at every corner | 1 |
| B3 | NMOS unit under a cascode at VCN 0.80 V carried 0.79 uA | its drain at 0.16 V, the edge of triode | a copy of the cascode in the reference: 1.00 uA at every corner | 2 |
| B4 | eight unit diodes switched onto VBN split IREF nine ways | every mirror ran at 1/9 and the timer ran 2.5 us | removed; the series switch became a common-gate PMOS that keeps the column's charge off VBN | 2 |
| B5 | boost sinks switched at their drains pulled VBN down 8.6 mV | the sinks entered triode | one shared boost gate line, connected and grounded by switches that never conduct together | 3 |
| B6 | the timer latch drew 23 uA in OFF | it held the timer capacitor low against its precharge | a series device gated by BIAS_EN: 0.5-0.7 nA in OFF | 3 |
| B7 | every sequencer phase came out at 3/4 of its length | the adc_bridge's band between in_low and in_high let Icarus see 0-X-1 as two edges | in_low = in_high = VDDD/2 | 1 |
| B8 | bias outputs settle within 0.1 mV only 1.0-1.7 us after BIAS_EN (VBP 1.38-1.72 us, VBK 1.03-1.33 us; `benches/blocks/bias_wake.sp` with the real loads) | VBN's 1 uA diode drives ~0.65 pF (16 mirror gates, the loads, the 250 fF boost gate line) and the column line's charge; VBP's 0.59 uA diode ~0.5 pF; the boost ends on a timer that varies 2.3x over the corners (0.38-0.89 us), VBK overshoots 140 mV during it | attempt 1: an early end of the VCP/VBK boost from a high-trip inverter on the timer node: it tripped no earlier (an inverter cannot trip above VDDA - Vtp). Open; the sequencer waits 64 clocks instead (D12) | 1 |
| B9 | after a failed check the repeated correction left REF 1.6 mV off csa_out (`azhit`, tt) | REF, pulled ~200 mV up by the hit, was returned through the 1 MOhm only | a GAP of all-low controls before the repeat, so the bypass F brings REF back (8 clocks: REF's charge dumped into csa_out kicked it by 60 mV and it had not settled in AZ; 16 clocks: 0.25 mV) | 2 |
| B10 | no bench could reach a refresh: the hold is 4096 clocks (102 us) | a fixed localparam | N_HOLD a module parameter (4096 in the product); `rtl/build.sh` also builds a 400-clock copy for `refresh`, which defines its own gempix_seq_rtl on it | 1 |
| B11 | a refresh began while a pulse was in progress (F8; `refresh` at tt, see D23) | READY fell on a DCHK sampled two clocks earlier, and AZ rose one clock after | READY falls at the hold's end; THR stays up until the synchronised DCHK, taken at least one clock after READY fell, is low; then GAP (16 clocks, so the reference tracks csa_out's return after the pulse fast) and AZ | 1 |

## Benches and method

| # | failure | cause | fix |
|---|---|---|---|
| M1 | `pixel` took 4.5 min at tt | reltol 1e-4, a 0.2 ns step limit and a pulse clock: 56,000 time points, 55 per clock period even in OFF | default reltol, 1 ns step limit, and a sine clock while the sequencer is RTL (the clock drives only the bridge into it): 34 s, figures within 1% (hand runs of the same deck, tt) |
| M2 | `thresh` ran to its end time and `jitter` lost its checks | in ngspice's control language `<` and `>` redirect output to a file: `stop when v(dout) > 0.9` and `(err < 1e-4)` wrote files named 0.9 and 1e-4 | `gt` and `lt` |
| M3 | the READY-state `.noise` point fell back to a transient operating point and read 0.24 mV at csa_out | gmin of 1e-15 S made the DC solution of the whole macro fail | ngspice's default gmin for the `.noise` points (the transient keeps 1e-15 S) |
| M4 | held nodes 2.5-3.5 mV off their targets at the `.noise` point | a 1 GOhm hold against four junctions' gmin (1e-12 S each) | 10 MOhm holds (noiseless) |
| M5 | compression read 4.7% at tt | the feedback current's sign: ngspice gives a PMOS id positive from source to drain | i_fb = id(xk2) - id(xkm2): 0.45% |
| M6 | `thresh`'s threshold read ~0.5 mV high | the first discriminator lagged a 2 mV/us ramp by ~0.25 us | D14: 0.09 mV in the block's deck |
| M8 | thr_noise_e read 50 e at ff_hot, 63 e once corrected | `jitter`'s calibration pulse of 1500 e crossed the ff_hot threshold (1276 e); the DOUT edge's kick on csa_out added to its peak (gain 14.3 instead of 11.26 uV/e) | 1000 e, as in `thresh` |
| M7 | raw_e lost its meaning with the second discriminator | the push-pull inputs now sit ~0.2 V apart by design in AZ, which the formula took as offset | raw_e from the preamp's offset alone (the push-pull's is a seventh as large at the input) |

## Rows still missed, with their attempts

- **tot_lin_tr** (ToT nonlinearity at 1, 4 and 8 fC, limit 5%).
  - Attempt 1 (`tot`, tt, first cut): 6.34%. ToT 234, 394, 559 ns. csa_out alone is above the threshold for
    97, 277, 469 ns (5.4%); the discriminator's falling edge adds 164, 133, 104 ns, a delay that shrinks
    with charge and narrows the range. An ideal tanh model of the Krummenacher pair gives 1%, so the CSA's
    5.4% was not the pair's shape.
  - Attempt 2 (C8, matched leakage mirror; `tot`, tt): 14.5%. The CSA alone became linear (140, 306,
    516 ns: 1.3%); the discriminator's fall delays 149, 52, 45 ns dominated.
  - Attempt 3 (D14, faster discriminator): the 1 fC hit gave two DOUT pulses (D17), no figure.
  - Attempt 4 (D17, filtered bias copies and a 1.4 mV hysteresis; `tot`, tt): 0.87%. ToT 163, 315,
    526 ns; at ff_hot the 1 fC hit still fired twice (D21).
  - Attempt 5 (D21; `signoff sim ... tot`, all corners): 1.36% (tt), 0.68% (ss_cold), 3.0% (ff_hot): met.

- **thr_mean** (mean threshold 1200-1800 e at every corner).
  - Attempt 1 (VTHH 0.878 V for ~1500 e at tt; `signoff run` in CI): 1534 e (tt), 2127 e (ss_cold),
    1276 e (ff_hot). Before, with VTHH 0.86 V (an earlier whole run): 1361, 1869, 1107 e. The ratio of the ends (1.67) is
    wider than the row's window (1.5), so no VTHH meets it: the peak gain runs from 7.7 (ss_cold) to 11.3 uV/e
    (ff_hot) with Cf's MIM corner (+-11.5%) and the Krummenacher feedback's share of a near-threshold peak
    (22% at ss_cold, 5% at ff_hot); the threshold in mV from 14.4 to 12.5 mV. Next: a threshold capacitor
    that is not a MIM (so that the step tracks 1/Cf), or less ballistic deficit at cold.
- **frozen_noise** (the project's row on case 1 of the second review, at most 63 e). Not yet attempted:
  63.4 e at ff_hot (60.0 tt, 58.4 ss_cold); REF's sample of the CSA's low-frequency noise dominates. Next: a
  longer reference filter with a longer AZ, or less Krummenacher noise.
- **hold_ref** (the project's row on case 3 of the second review). Not yet attempted: -2.04 mV/ms at ff_hot
  (CI run), junction leakage on REF. Next: a p+ diffusion on REF to balance the n+ leakage, or a shorter hold.
- **azhit_ref** (the project's row on case 2 of the second review).
  - Attempt 1 (no GAP): -1.6 mV at tt (B9).
  - Attempt 2 (GAP of 16 clocks; CI run): 0.02 mV (tt), -1.63 mV (ss_cold), +0.49 mV (ff_hot).
