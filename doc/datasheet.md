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

On EN the sequencer switches the bias on and holds the CSA in reset, then runs the offset correction on
non-overlapping phases of the clock. In AZ the discriminator's preamplifier stores its own offset on the
output capacitors Cs, and the reference REF follows csa_out through a 1 MOhm filter. When AZ falls REF is
held. CHK then lowers REF by twice the threshold step, where a good correction must read the
discriminator high. If it reads low (for example after a hit during AZ), the correction is repeated. THR lifts REF by the
threshold step and READY rises.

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
Generated by `scripts/datasheet.py` from `signoff run on both configurations in .ci/run (clean clone of b0bb8a1, 2026-12-21)` (`spec/values.csv` of both configurations, and the saved output of `tot`). Typical is tt; min and max run over the corners that each row names.

| parameter | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| threshold, mean of 40 samples | 1331 | 1476 | 1771 | e | >= 1200 and <= 1800 | core extracted, rest schematic |
| threshold dispersion after correction | 37.87 | 37.87 | 46.06 | e rms | <= 80 | core extracted, rest schematic |
| threshold dispersion before correction | 564.9 | 664.1 | 795.9 | e rms | printed | core extracted, rest schematic |
| noise frozen by a correction | 45.33 | 47.36 | 54.95 | e rms | <= 63 | estimate, core extracted |
| ENC, 100 fF and 5 nA | 165.7 | 173.1 | 194.7 | e rms | <= 200 | estimate |
| ToA jitter at 2 fC | 101.8 | 112.9 | 131.3 | ps rms | <= 150 | estimate, core extracted |
| ToT nonlinearity, 1, 4 and 8 fC | 0.4203 | 2.946 | 4.668 | % | <= 5 | core extracted, rest schematic |
| ToT nonlinearity, 1 to 8 fC on the model | 1.023 | 1.241 | 1.603 | % | <= 5 | model |
| model against transistors, ToT at 4 fC | 0.6887 | 2.069 | 2.755 | % | <= 5 | model |
| 8 fC peak short of eight times 1 fC | 1.165 | 1.364 | 1.868 | % | <= 5 | core extracted, rest schematic |
| csa_out 200 ns after an 8 fC pulse | -0.1713 | -0.1236 | -0.03438 | mV | >= -3 and <= 3 | core extracted, rest schematic |
| wake-up, EN to READY | 3.186 | 3.186 | 3.187 | us | <= 5 | core extracted, rest schematic |
| wake-up with one repeated correction | 4.912 | 4.912 | 4.912 | us | <= 5 | core extracted, rest schematic |
| active power | 90.99 | 90.99 | 90.99 | uW | <= 100 | core extracted, rest schematic |
| power-down current, VDDA | 6.193 | 6.415 | 8.257 | nA | <= 200 | core extracted, rest schematic |
| CSA phase margin, 0 and 100 fF | 72.01 | 75.15 | 82.77 | deg | >= 60 | schematic |
| held reference droop | -0.4 | 0.2 | 0.24 | mV/ms | >= -1 and <= 1 | core extracted, rest schematic |
| threshold shift at the end of a hold | 2.826 |  | 2.826 | e | >= -20 and <= 20 | core extracted, rest schematic |
| threshold shift across a refresh | -1.811 | -0.02249 | 3.2 | e | >= -40 and <= 40 | core extracted, rest schematic |
| drawn core alone, trip spread | 0.312 | 0.312 | 0.312 | mV rms | <= 0.6 | core extracted, rest schematic |
| ToT at 1 fC | 82.81 | 88.04 | 108.5 | ns | | core extracted, rest schematic |
| ToT at 4 fC | 143.6 | 145.9 | 169.2 | ns | | core extracted, rest schematic |
| ToT at 8 fC | 233 | 233 | 253.8 | ns | | core extracted, rest schematic |
<!-- characteristics end -->

The sequencer runs in `pixel` as its routed kit cells on a pulse clock, so p_active counts VDDA, the IREF
column source and the macro's VDDD (`signoff sim signoff/gempix.toml pixel`, one corner a call, schematic
and the drawn core extracted). The logic draws 8.96, 7.57, 11.15 and 7.83 uW from VDDD in READY at tt,
ss_cold, ff_hot and ss_hot, and 3.98, 3.31, 4.56 and 3.36 uW in OFF. In READY it is over the 5 uW budget
(design failures, B19).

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
40 MHz clock (30 to 35 ns at 1.1 times the threshold), so a hit's time stamp there walks by one or two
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
- `model_hit_threshold`: open: the model's threshold for real hits runs 5 to 13% under the transistors' (50% point of `make model-curve`, three seeds, against `nearthr`'s bisection in the CI run of b0bb8a1): 1788 / 2236 / 1675 / 2023 e against 2016 / 2355 / 1830 / 2323 e at tt / ss_cold / ff_hot / ss_hot (doc/model.md)
- `gempix:spec:hw_trip_quiet`: unmet at ss_cold: the hit watch's static trip under mismatch (`hwtrip`, 40 samples) reads 4.37 and 6.7 mV in two samples against at least 7.0 mV, the level that NR1 - NR3's noise in AZ passes once in 1e4 corrections at ff_hot (azlate quiet_mv; 4.54 mV at ss_cold itself, which sample 12 misses too); the trips read 7.2-26.0 mV at tt (mean 17.5, 4.5 mV rms), 4.4-23.5 at ss_cold, 9.6-28.4 at ff_hot, 9.1-28.1 at ss_hot, the 4:3 pair's own mismatch (doc/failures.md D32)
- `gempix:spec:hw_trip_catch`: unmet at every corner: the same trips against at most 3.3 mV, the lift of the 0.1 fC hit 0.1 us before AZ falls, which moves the threshold by +49 e at ss_cold (+57 to +73 e at the other corners, `azlate`); the limit lies under hw_trip_quiet's, so no trip meets both (D32)
- `gempix:spec:azlate_cases`: unmet: 13 of the 15 hits of 0.1 to 0.5 fC 0.1 to 0.5 us before AZ falls pass the watch and the check and move the threshold by more than 40 e, worst +288 e at tt (0.5 fC at 0.1 us), +248 ss_cold, +336 ff_hot, +289 ss_hot; at twice the charge (qscale 2) the nominal watch first caught 0.8 fC at tt (0.6 fC left +351 e) and 1 fC at ss_hot (0.8 fC left +471 e) (D32)
- `logic_power`: over budget: the kit-cell sequencer in `pixel` draws 8.96 uW from VDDD in READY at tt against the second review's F10 budget of 5 uW (3.98 uW in OFF); 7.57 / 11.15 / 7.83 uW in READY at ss_cold / ff_hot / ss_hot. Hold repair with B17's 0.5 ns margin put two delay cells on every ripple stage, which toggle through READY (design failures, B19; 5.32 uW before the ripple was timed, 4.45 uW before B17); signoff sim of `pixel`, one corner a call
<!-- open end -->
