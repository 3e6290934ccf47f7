# gempix pixel front-end: datasheet

gempix is a power-gated pixel front-end hard macro on SKY130 for a hybrid pixel readout chip bonded to 3D
silicon sensors. A charge-sensitive amplifier (CSA) with Krummenacher feedback collects the electrons of a
hit, and a leading-edge discriminator, whose offset is corrected in discrete time at every wake-up, turns the
CSA's pulse into one digital pulse on DOUT. The rising edge is the time of arrival (ToA) and the width is the
time over threshold (ToT). Both are counted outside the macro against the 40 MHz clock. The feedback
discharges at a constant current, so ToT is linear in charge.

Every figure below names its run and says whether it comes from the schematic, the drawn core extracted
(capacitance only), a `.noise` estimate or the real-number model. ngspice's devices are silent in transient,
so every noise figure is a `.noise` estimate.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| IN | in | analog | sensor input; a hit takes charge out of IN and csa_out rises |
| INJ | in | analog | test charge through the on-pixel 5 fF injection capacitor |
| DOUT | out | VDDA | hit pulse: rising edge ToA, width ToT; low in OFF and outside READY |
| READY | out | VDDD | high while the threshold is set and hits are taken |
| EN | in | VDDD | high wakes the macro; low returns it to OFF at once |
| CLK | in | VDDD | 40 MHz clock |
| RST_N | in | VDDD | low holds the macro in OFF |
| IREF | in | analog | bias reference, 1 uA sourced into the pin from the column |
| VBL | in | analog | CSA baseline, from a column DAC |
| VTHL, VTHH | in | analog | threshold step levels, from column DACs |
| VDDA, VSSA | supply | | analog supply |
| VDDD, VSSD | supply | | sequencer supply, same voltage as VDDA |

## Operation

The sequencer has no power-on reset: hold EN or RST_N low while the supplies come up, or it can start in a
state that never reaches READY. On EN the sequencer switches the bias on and holds the CSA in reset, then
runs the offset correction on non-overlapping phases of the clock. In AZ the discriminator's preamplifier
stores its own offset on the output capacitors Cs, and the reference REF follows csa_out through a 1 MOhm
filter. When AZ falls REF is held. CHK then lowers REF by twice the threshold step, where a good correction
must read the discriminator high. If it reads low (for example after a hit during AZ), the correction is
repeated. THR lifts REF by the threshold step and READY rises.

READY stays high for 4096 clocks (102.4 us), the hold over which the droop of REF stays small. The macro
then refreshes the correction: READY falls, a pulse in progress is kept whole, and the sequence runs again
from AZ. A refresh takes at least 80 clocks (2.0 us), so the dead time is 1.9% of the time. The output gate
opens and closes only while the discriminator is low, so a pulse never starts or ends at READY's edges.

```
            | OFF |    WAIT 64    |   AZ 32   |r| CHK 20 |THR 8|   READY 4096 clocks    | refresh
EN       ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
BIAS_EN  _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
RST      ‾‾‾‾‾‾‾‾‾‾\_______________________________________________________________________________
AZ       ______________________/‾‾‾‾‾‾‾‾‾‾‾\_____________________________________________/‾‾‾‾
CHK      ____________________________________/‾‾‾‾‾‾‾‾\_________________________________________
THR      ______________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____
READY    ____________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________
DOUT     _________________________________________________________________/‾‾\__________________
```

| phase | clocks | what happens |
|---|---|---|
| OFF | | every gate at a rail, IREF open, CSA reset and its output clamped, DOUT and READY low |
| WAIT | 64 (RST the first 16) | bias settles, REF is brought onto csa_out through the bypass |
| AZ | 32 | Cs stores the preamplifier's offset, REF follows csa_out through 1 MOhm |
| release | 1 | AZ falls, AZI half a clock later |
| CHK | 20 | REF lowered by twice the step; the discriminator must read high, or GAP (16) and AZ again |
| THR | 8 | REF lifted by the threshold step |
| READY | 4096 | hits are taken; then a refresh from GAP and AZ |

Wake-up from EN to READY is 127 clocks (3.19 us), and 196 clocks (4.91 us) with one repeated correction.

![wake-up at tt, then a 2 fC hit](ds_wakeup.png)

The plot is the `pixel` bench at tt (sequencer RTL through d_cosim, drawn core extracted, the rest
schematic) from the run named under the table below.

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDDA = VDDD | 1.7 | 1.8 | 1.9 | V |
| temperature | -20 | 27 | 70 | C |
| CLK | | 40 | | MHz |
| IREF, sourced into the pin | | 1.0 | | uA |
| VBL | | 0.45 | | V |
| VTHL | | 0.70 | | V |
| VTHH | | 0.787 | | V |
| detector capacitance | | 100 | | fF |
| sensor leakage out of IN | 0 | | 5 | nA |

One setting of the DACs serves every corner. VTHH - VTHL sets the threshold through two MIM ratios: a step
of REF (5.9 mV at tt) and a step of the push-pull's stored input B, which weighs most at ff_hot, where the
preamplifier's gain is lowest and the CSA's gain highest. A 1 ns hit must also overcome the discriminator's
delay, so it fires 2.5 to 3.6 mV above the static trip. VTHH centres the threshold for 1 ns hits between tt and
ff_hot and ss_hot (1393 to 1623 e, nominal).

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, high resistance and capacitance), ff_hot (1.9 V,
70 C, low) and ss_hot (1.7 V, 70 C, high). The threshold rows run 40 fixed-seed mismatch samples at tt,
ss_cold, ff_hot and ss_hot, each sample's threshold the charge at which a 1 ns sensor hit fires (a bisection
to 10 e). The drawn core is simulated extracted in every bench that includes it, and the CSA, the
bias cell and the control logic are schematic.

<!-- characteristics begin -->
Generated by `scripts/datasheet.py` from `signoff run on both configurations in .ci/run (clean clone of 5cd9b0d, 2026-12-22)` (`spec/values.csv` of both configurations, and the saved output of `tot`). Typical is tt; min and max run over the corners that each row names.

| parameter | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| threshold for 1 ns hits, mean of 40 samples | 1357 | 1392 | 1599 | e | >= 1200 and <= 1800 | core extracted, rest schematic |
| threshold dispersion after correction | 47.87 | 47.87 | 58.68 | e rms | <= 80 | core extracted, rest schematic |
| threshold dispersion before correction | 514.9 | 588.6 | 683.1 | e rms | printed | core extracted, rest schematic |
| noise frozen by a correction | 48.12 | 50.17 | 57.88 | e rms | <= 63 | estimate, core extracted |
| false repeats of the check, per correction | 1.474e-22 | 1.462e-18 | 7.592e-13 |  | <= 0.0001 | estimate, core extracted |
| ENC, 100 fF and 5 nA | 167.6 | 173.6 | 195.2 | e rms | <= 200 | estimate, core extracted |
| ToA jitter at 2 fC | 118.9 | 126.7 | 147.3 | ps rms | <= 150 | estimate, core extracted |
| ToT nonlinearity, 1, 4 and 8 fC | 2.009 | 4.164 | 4.837 | % | <= 5 | core extracted, rest schematic |
| ToT nonlinearity, 1 to 8 fC on the model | 0.9541 | 1.636 | 1.636 | % | <= 5 | model |
| model against transistors, ToT at 4 fC | 1.817 | 3.589 | 3.889 | % | <= 5 | model |
| model against transistors, threshold for 1 ns hits | -0.6863 | 0.6534 | 3.528 | % | >= -5 and <= 5 | model |
| 8 fC peak short of eight times 1 fC | 0.9237 | 0.9237 | 1.2 | % | <= 5 | core extracted, rest schematic |
| csa_out 200 ns after an 8 fC pulse | -0.6134 | -0.3796 | -0.07396 | mV | >= -3 and <= 3 | core extracted, rest schematic |
| wake-up, EN to READY | 3.186 | 3.186 | 3.187 | us | <= 5 | core extracted, rest schematic |
| wake-up with one repeated correction | 4.912 | 4.912 | 4.912 | us | <= 5 | core extracted, rest schematic |
| active power | 81.48 | 81.48 | 81.48 | uW | <= 100 | core extracted, rest schematic |
| power-down current, VDDA | 0.5453 | 0.8014 | 2.609 | nA | <= 200 | core extracted, rest schematic |
| CSA phase margin, 0 and 100 fF | 77.71 | 80.48 | 90.05 | deg | >= 60 | core extracted, rest schematic |
| held reference droop | -0.4 | 0.18 | 0.26 | mV/ms | >= -1 and <= 1 | core extracted, rest schematic |
| threshold shift at the end of a hold | 2.991 |  | 2.991 | e | >= -20 and <= 20 | core extracted, rest schematic |
| threshold shift across a refresh | 3.491 | 5.51 | 10.06 | e | >= -40 and <= 40 | core extracted, rest schematic |
| drawn core alone, trip spread | 0.2262 | 0.2859 | 0.4071 | mV rms | <= 0.6 | core extracted, rest schematic |
| ToA delay at 1.1 times the threshold | 33.18 | 34 | 39.61 | ns | | core extracted, rest schematic |
| ToA delay at 2 fC | 15.07 | 15.84 | 18.66 | ns | | core extracted, rest schematic |
| ToT at 1 fC | 116.3 | 122.6 | 152.4 | ns | | core extracted, rest schematic |
| ToT at 4 fC | 190.8 | 197 | 227.7 | ns | | core extracted, rest schematic |
| ToT at 8 fC | 312.2 | 315 | 342.1 | ns | | core extracted, rest schematic |
<!-- characteristics end -->

The sequencer runs in `pixel` as its routed kit cells on a pulse clock, so p_active counts VDDA, the IREF
column source and the macro's VDDD (`signoff sim signoff/gempix.toml pixel`, one corner a call, schematic
and the drawn core extracted). The logic draws 8.96, 7.57, 11.15 and 7.83 uW from VDDD in READY at tt,
ss_cold, ff_hot and ss_hot, and 3.98, 3.31, 4.56 and 3.36 uW in OFF. These figures read low, because the
kit's cell netlists carry no junction or wire capacitance (the interfaces note, Clock power by the kit's
Liberty). The better guide is the kit's Liberty: 8.9 uW in READY and 7.1 uW in OFF at tt, to which the
delay cells of hold repair add in READY, so budget a matrix's power-down power from 7.1 uW a pixel, not
3.98. The logic is over its 5 uW budget in READY (design failures, B19).

The drawn core alone (`dcore`, 40 samples a corner, `signoff sim signoff/gempix_disc.toml dcore`) spreads its
trip level by 0.312, 0.295 and 0.483 mV rms at tt, ss_cold and ff_hot (tt from the CI run of b0bb8a1, the others
from `signoff sim` on the same design). The sign-off's row runs at tt.

The noise frozen by a correction adds to the mismatch dispersion in quadrature. With both, the threshold
spread is an estimate of sqrt(thr_disp^2 + thr_noise_e^2), listed beside thr_disp in the README's results.

## Curves

![threshold for 1 ns hits after correction, 40 samples at each corner](ds_threshold.png)

![ToA against the charge of a 1 ns hit, nominal, each corner](ds_toa.png)

The ToA curve is `nearthr` at each corner (nominal circuit): the delay from the hit's start to DOUT's
rise, from just above the threshold to 8 fC. Near the threshold the discriminator needs more than one
40 MHz clock (33 to 40 ns at 1.1 times the threshold), so a hit's time stamp there walks by one or two
counts against a large hit's; above about 0.5 fC the delay is within one clock of its 8 fC value.

![ToT against charge, the model at tt over the transistors at each corner](ds_tot.png)

The model's curve is `make model-curve` at tt. Its parameters come from the blocks' runs at that corner,
and its comparator delays are taken from a 4 fC pulse, so the model reads a few ns long at 8 fC and short at
1 fC (doc/model.md). One count of the 40 MHz clock is about 0.9 fC of ToT at tt.

![ENC against detector capacitance, 5 nA leakage](ds_enc.png)

ENC grows by about 0.4 e/fF. At ss_hot the 200 e limit is reached at about 100 fF.

## Layout

The discriminator's matched core is drawn (41.1 x 55.4 um, 2274 um^2): the preamplifier pair as a
common-centroid quad with dummies, Cs as interleaved unit MIMs with a dummy ring, and the reference's
capacitors from one unit. The sequencer is routed by the stock OpenROAD flow on sky130hd.

![discriminator core](layout_gempix_disc_core.png)

## Open items

Rows and parts still open, with their best figures, are listed in `signoff/pending` and below.

<!-- open begin -->
- `gempix:spec:hw_trip_catch`: unmet at every corner: the hit watch's static trip under mismatch (`hwtrip`, 40 samples a corner) reads 10.0-24.5 mV at tt and 7.2-22.2 at ss_cold, 26.9 the highest at ff_hot (CI run of 952eab9), against at most 3.3 mV, the lift of the 0.1 fC hit 0.1 us before AZ falls, which moves the threshold by +49 e at ss_cold (+57 to +73 e at the other corners, `azlate`); the limit lies under hw_trip_quiet's 7.0 mV (now met), so no trip meets both (D32)
- `gempix:spec:azlate_cases`: unmet: 12 of the 15 hits of 0.1 to 0.5 fC 0.1 to 0.5 us before AZ falls pass the watch and the check and move the threshold by more than 40 e, worst +345 e at tt (0.5 fC at 0.1 us; `signoff sim`, tt, on 0628917; 0.1 fC at 0.3 and 0.5 us and 0.2 fC at 0.5 us stay within 40 e); before failures D36-D41, +248 e at ss_cold, +336 ff_hot and +289 ss_hot; at twice the charge (qscale 2) the nominal watch first caught 0.8 fC at tt (0.6 fC left +351 e) and 1 fC at ss_hot (0.8 fC left +471 e) (D32)
- `logic_power`: over budget: the kit-cell sequencer in `pixel` draws 8.96 uW from VDDD in READY at tt against the second review's F10 budget of 5 uW (3.98 uW in OFF); 7.57 / 11.15 / 7.83 uW in READY at ss_cold / ff_hot / ss_hot. These read low: the kit's cell netlists carry no junction or wire capacitance, and the kit's Liberty gives 8.9 uW in READY and 7.1 uW in OFF at tt before the delay cells of hold repair (interfaces note, Clock power by the kit's Liberty). Hold repair with B17's 0.5 ns margin put two delay cells on every ripple stage, which toggle through READY (design failures, B19; 5.32 uW before the ripple was timed, 4.45 uW before B17); signoff sim of `pixel`, one corner a call
- `g2_gap`: open: in GAP, before a repeated AZ, the bypass still ties REF to csa_out (the window W of failure D34 opens only ~0.6-1.3 us into WAIT, after GAP's 0.4 us), so a hit just before a repeated AZ reaches REF whole, as G2 found for the first AZ; `azpre` runs its hits before the first AZ only, and no bench yet hits GAP
- `g2_before_window`: open: a hit in the ~100 ns before W opens reaches REF through the bypass and is then filtered for 1.1-1.8 us; about 110 e left at ss_cold for 1 fC (hand estimate from REF's filter, not simulated)
- `g2_window_mismatch`: open: the window under mismatch is not run; at ff_hot REF's lag in the window lifts the watch's input by ~7 mV (nominal `azpre`) against the watch's weakest static trip of 9.6 mV over 40 samples (`hwtrip`), so a few pixels may repeat every correction there (estimate)
- `chk_margin_mismatch`: open: the row chk_false_repeat judges the nominal circuit; over 40 mismatch samples `thresh` reads the check's margin against the READY trip (a lower bound, which counts B's share of the step) down to 5.49 mV at ff_hot, 2.9 times csa_out's 1.9 mV rms there, so the worst pixel would repeat about one correction in 500 if that bound held (signoff sim, thresh, 40 samples, before CI)
- `gempix:spec:power_budget`: over: 81.5 uW in READY at tt against 50 (`pixel`, CI run of 5cd9b0d): CSA 17.97 uA, preamplifier 14.81, second stage 3.80, control leaf 1.77, bias cell 0.94, IREF 0.99 from VDDA (72.5 uW) and the logic's 8.96 uW (row logic_power); the CSA's, the preamplifier's and the second stage's lines below are open
- `power_csa`: over its line: the CSA draws 17.97 uA in READY at tt against 15 uA (`pixel`, CI run of 5cd9b0d). Attempts C14-C16 cut it to 14.4 uA (12 fold units, 2 load units, Cc 15 fF, the leakage mirror at ~0.6, then C17's 50 nA tail for azhit at ss_hot) with ENC 165-188 e, jitter 116-144 ps and every row it ran met; merged with the preamplifier's and the control leaf's cuts it spread the threshold for hits to 85 / 88 e at ss_cold / ff_hot (D52, C18), so it is not landed. Closing it needs the excess of a 1 ns hit held as even as with the 37.5 nA tail, with the mirror's noise cut
- `power_preamplifier`: over its line: the preamplifier's tail draws 14.81 uA in READY at tt against 6 uA (`pixel`, CI run of 5cd9b0d). Three recorded attempts and the merge (design failures D42, D43, D45, D52): at 6 uA the preamplifier's gain falls to 2.84 at ss_hot with today's 52 kOhm loads (frozen noise 62.1 e against 63), and with 85-104 kOhm loads to restore it jitter reads 177-198 ps there; at 9.4 uA, 152-164 ps with 62-71 kOhm. Jitter follows the outputs' pole (R_L times ~36 / 58 fF on OR / OG); a cut to five of six tail units (12.4 uA) held every row alone but, merged with the CSA's cut, spread the threshold past 80 e (D52), so it is not landed. Closing it needs ~40% of the outputs' capacitance removed (the Cs array and B's load redrawn)
- `power_second_stage`: over its line: the push-pull stage and decision replica draw 3.80 uA in READY at tt against 2 uA, and the control leaf's 1.77 uA, which has no line, is carried on this one (`pixel`, CI run of 5cd9b0d). Three recorded attempts (D44, D49, D50, D51): at 1.9-2.6 uA tot_lin_tr reads 5.4-9.8% at ff_hot, because the stage releases DOUT 40-55 ns after csa_out's return at half current; a weaker decision pull-up alone (3.1 uA) met tot but raised the hit threshold by ~190 e (1873 e at ss_hot). Closing it needs a smaller swing on X while fired and less capacitance on X and P
- `block_decks_stale`: open: the hand-run block decks benches/blocks/disc_speed.sp, disc_tran.sp, disc_noise.sp and disc_hold.sp predate the discriminator's split into core and control leaf (they probe xdut.a, xdut.or and @m.xdut.xmt1, now inside xdut.xcore, and set VTHH 0.85-0.86 V), and bias_wake.sp loads the bias cell with the earlier discriminator; no CI row runs them, and they were not run on the present design. The macro benches (dcore, jitter, nearthr, stab, enc) cover what they measured
<!-- open end -->
