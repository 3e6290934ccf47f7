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
| C9 | ENC 204 e at ss_hot (limit 200; `enc`, ss_hot) | by device (`.noise`, ss_hot): input device 30%, leakage mirror 31%, pair and tail 13%, bias lines 9%, leakage 6%. In this kit's models an nfet in weak inversion has 1.5 to 2.2 times 2qI of white noise and a pfet 0.4 to 0.5 times (single devices, tt, W 0.42-5, L 0.15-8), so the NMOS mirror carries most of the branch's noise although its current is the pair's | Cc 10 -> 20 fF (narrower series-noise band), input L 0.3 -> 0.25, the mirror of C10: ENC 173 / 165 / 177 / 195 e at tt / ss_cold / ff_hot / ss_hot (`enc`); phase margin 72-83 deg (`stab`) | 1 |
| C10 | csa_out 13.3 mV below its baseline 200 ns after the 8 fC pulse ends, deepest 27.6 mV (`tot`, tt, first-cut CSA, with the new undershoot_mv figure) | the leakage mirror starves during every pulse: K1 is off and KM sinks through KM1's own falling current, 80 mV after 500 ns (CSA alone, tt). At the pulse's end K1 must first recharge KM (W=1 L=2 devices) before the mirror sinks again, and K2's current flows into IN meanwhile. An ideal mirror (a current-controlled source in place of KM1, KM2) left no undershoot | mirror W=0.5 L=1.5 (0.75 um^2, ~6.5 fF on KM) and a 50 nA tail, so K1 recharges a smaller KM twice as fast: undershoot_mv 0.13 / 0.50 / 0.04 / 0.70 mV, deepest 13.8 / 7.1 / 21.5 / 9.4 mV and gone within ~100 ns (`tot`, tt / ss_cold / ff_hot / ss_hot). ToT is now ~22 ns/fC, INL 0.74 / 1.69 / 2.50 / 0.80% | 1 |
| C11 | frozen noise 63.2 e at ff_hot, 69.4 e at ss_hot (`jitter` thr_noise_e, project row at most 63 e) | REF's `.noise` in the AZ state (tt): 88% from the Krummenacher branch, the mirror's white noise 65% and the pair's 20%, 1/f 5%. Below the branch's corner csa_out carries its noise current over its net gm, so the power goes as 1/tail current | tail 25 -> 50 nA (two VBK units): 49.7 / 49.3 / 52.1 / 59.1 e (`jitter`, tt / ss_cold / ff_hot / ss_hot); the brute-force spread is under "Rows still missed" | 1 |
| C12 | with a 0.5 um^2 mirror (W=0.5 L=1) and the 50 nA tail, frozen noise read 62.5 e at ss_hot (`jitter`, limit 63 e) | the mirror's 1/f noise grows as its area falls: 32% of REF's noise at ss_hot. The undershoot of C10 grows with the area (KM's charge), so the two pull the area apart | 0.75 um^2 (W=0.5 L=1.5), between the two: REF 432 uV at ss_hot against 459 uV (0.5 um^2) and 419 uV (1 um^2); deepest undershoot at 8 fC 16 mV at tt against 8 and 22 mV (CSA with its bias alone, `.noise` of REF in the AZ state from the jitter netlist); `jitter` then read 59.1 e at ss_hot | 2 |
| C13 | a hit near the threshold stays above the trip for only ~25 ns, too short for the discriminator at that overdrive, so the hit threshold lay 3.6-4.2 mV above the slow ramp's trip (D36) | the return: the 50 nA tail returns a near-threshold pulse with Cf/gm ~36 ns at tt | tail a VBK unit and a 2-stack (37.5 nA): nominal hit thresholds 80-100 e lower at tt, ff_hot and ss_hot (`nearthr`, 0.784 V). ENC 170.9 / 164.3 / 174.4 / 192.4 e (`enc`), frozen noise 50.0 / 47.8 / 51.9 / 57.6 e (`jitter`), ToT ~28 ns/fC. Two L = 10 units (40 nA) gave the same thresholds within a bisection step. csa_out settles more slowly after GAP's dump (D26): `azhit` ref_err 190 uV at ss_hot (128 uV before, limit 200) | 1 |
| C14 | with the CSA cut to 14.4 uA (fold source 15 -> 12 units, load 3 -> 2 units, all else as C13), ToA jitter 157.4 ps at ss_hot (limit 150), ENC 194.8 e, frozen noise 58.1 e (hand runs of the `jitter` and `enc` decks with that netlist, ss_hot) | the jitter is the preamplifier output's noise over its slope, and 59% of that noise at ss_hot comes from the Krummenacher branch (its two NMOS mirror devices 43%), which does not fall with the input device's gm, while the slope does (48.5 -> 44.5 mV/ns). ENC stayed put because the rise's band narrows with gm as well. The fold source and the load give only 2.3% and 2.1% of the noise (`.noise` split, ss_hot). A W=40 L=0.15 input device read 171.5 ps (gain 7.62 against 7.90 uV/e, slope 39.6 mV/ns), and Cc 20 -> 13.5 fF 150.5 ps | the leakage mirror at a ratio below one (C15, C16) | 1 |
| C15 | with the mirror at a ratio of 0.5 (two W=0.5 L=1.5 diode units, one output unit) the noise closed, jitter 140.2 ps, ENC 176.4 e, frozen noise 53.9 e at ss_hot, but ToT's nonlinearity read 6.21% at ff_hot (`signoff sim ... tot`, ff_hot, that netlist uncommitted) | K2 balances a smaller mirror current, so the branch's noise per unit of feedback gm falls (in this kit's models the mirror nfets make 1.5 to 2 times 2qI, the pfet pair 0.5), but ToT's shape changed with it. Shorter mirror units (W=0.42 L=1.0 with Cc 15 fF, L=0.8 with 20 fF) straightened ff_hot (3.6% and 2.2%) and bent ss_hot the other way (5.66% and 5.67%, concave). There csa_out alone already stays 14 mV above its baseline for 114, 221 and 336 ns at 1, 4 and 8 fC (4.8% off the line), so the discriminator is not the cause. A W=0.5 L=0.5 pair gave 2.1% at ff_hot and 7.0% at ss_hot, W=0.5 units at L=1.0, 1.25 and 1.5 gave 4.65, 5.8 and 6.21% (Cc 20 fF) at ff_hot against 5.69, 4.82 and 2.93% at ss_hot (hand runs of the `tot` deck) | a ratio between 0.5 and 2/3 (C16) | 1 |
| C16 | with the mirror at 2/3 (three diode units, two output units, W=0.42) ToT read 5.55 to 5.69% at ff_hot for unit lengths 0.6, 0.8 and 1.0, and 0.5 to 2.7% at ss_hot (hand runs of the `tot` deck) | at this ratio ff_hot's bend no longer follows the mirror's speed, and every other knob tried (mirror length, pair size, Cc) moved ff_hot and ss_hot in opposite directions | two W=0.42 L=0.8 diode units and a wider W=0.6 L=0.8 output unit, a ratio of ~0.6, with Cc 15 fF: ToT 4.46% (ff_hot) and 4.42% (ss_hot); ENC 162.9 / 159.8 / 164.8 / 183.7 e, jitter 120.2 / 114.3 / 123.2 / 141.5 ps, frozen noise 50.1 / 48.8 / 51.6 / 57.6 e (`signoff sim`, tt / ss_cold / ff_hot / ss_hot, 49c3be7) | 1 |
| C17 | with C16's CSA (tail 37.5 nA), `azhit` at ss_hot read ref_err_uv -380.7 uV (limit 200 uV either way) and every repeated correction 43.6 to 45.7 e off the clean threshold (cases_ok 0 of 6, limit 40 e); tt and ss_cold met, -12.3 and -188.9 uV, worst 10.7 and 23.7 e (`signoff sim ... azhit`, 49c3be7) | the ratio lowers the Krummenacher's net gm (K2 and 0.6 of K1, against K2 and K1), so csa_out settles more slowly after a hit and after REF's dump in GAP, the sensitivity that C13 showed at ss_hot. Two tail units alone bent ToT to 6.23% at ff_hot (hand run of the `tot` deck) | two tail units (50 nA) and the mirror's units at L = 0.6, which straighten ff_hot again: `azhit` at ss_hot -97.1 uV, cases 6 of 6 (worst 19.9 e); ToT 0.05 / 1.38 / 3.94 / 4.69%, ENC 165.4 / 163.5 / 166.5 / 187.7 e, jitter 120.6 / 116.4 / 122.9 / 143.5 ps, frozen noise 50.1 / 49.7 / 51.0 / 58.3 e, phase margin 70.3 deg or more (`signoff sim`, tt / ss_cold / ff_hot / ss_hot, 082ec67). csa_out's offset from VBL spreads 15.8 mV rms at ss_cold against 13.7 mV before (CSA and bias alone, 40 seeds) | 2 |
| C18 | C17's CSA (14.4 uA) merged with the control leaf's and the preamplifier's cuts spread the threshold for hits past 80 e at ss_cold and ff_hot (failure D52) | its 50 nA return and small mirror units make the hit's excess over the trip larger and less even, and its gain is ~9% lower | not landed: the CSA stays at its 18 uA sizes (line power_csa pending with C14-C17 and D52) | 1 |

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
| D27 | thr_dispersion 82 e at ss_cold over 4 samples (`thresh`, after the CSA of C9-C12 and the control of D22-D25; 34.5 e with the first-cut discriminator): the trip lay 2.4 to 3.6 mV above REF, higher in the samples with the higher baseline (~48 mV/V) | with VBL at 0.55 V the baseline (0.55-0.58 V at ss_cold, spread by the Krummenacher branch's mismatch) sat the preamplifier's common source within ~0.3 V of VDDA at 1.7 V and -20 C: its tail left saturation, and the residual after correction followed the baseline. Neither B's AZ level (VBZ on VBN, or with 200 fF) nor the mirror size (C10 undone) moved it | VBL 0.45 V for every bench (a DAC level): 11 e over the same 4 samples at ss_cold, mean 1850 e instead of 2135 e | 1 |
| D28 | `jitter` 189 ps at tt and 222 ps at ss_hot with the drawn core (limit 150; 101 ps on the schematic) | the Cs bottom plates (metal 3, now on the preamplifier's outputs for F11) and their wiring put ~15 fF more on OR and OG; the slope where the push-pull trips fell from 124 to 59 mV/ns at tt while the noise there stayed ~11 mV | attempt 1, loads 200 -> 100 kOhm: 143 / 170 ps (tt / ss_hot), dispersion at ff_hot 65 e (4 samples); attempt 2, the tail ~12 uA from six L=2 sources with the 100 kOhm loads (gain back to ~10): 134 ps (tt), 134 ps (ss_cold), 141 ps (ff_hot), 157 ps (ss_hot), +11 uW; ss_hot open; attempt 3, from the READY point's noise breakdown (`jitter`, ss_hot): 94% of the 10.2 mV at OR - OG comes from the CSA, 78% of it below 10 MHz, where the preamplifier (output pole 35 MHz) passes it whole, so the preamplifier's gain cancels and its output pole sets the figure; at ss_hot the outputs also sat within 0.11 V of the cascodes' sources (OG 0.89 V, DG 1.01 V in READY). Estimated on copies of the extracted ss_hot deck with the loads edited: 147.5 ps at 71 kOhm, 131.7 ps at 52 kOhm, 124.6 ps at 45 kOhm. Eight tail sources (~16 uA, +4.7 uA at ss_hot) with 60 kOhm loads, drawn: 115.3 ps (tt), 105.1 ps (ss_cold), 127.0 ps (ff_hot), 135.5 ps (ss_hot), but the nominal threshold at ss_cold rose 56 e (`thresh`, 1783 against 1727 e, cause not isolated), so the tail stays at six. Built: loads 100 -> 52 kOhm at the 12 uA tail (`jitter`): 113.0 ps (tt), 101.8 ps (ss_cold), 122.7 ps (ff_hot), 131.7 ps (ss_hot), thr_noise_e 47.4 / 45.3 / 49.3 / 55.0 e (131.3 ps and 55.0 e at ss_hot with the sink below), preamplifier gain 5.3 / 6.8 / 3.9 / 5.6 (8.8 before at ss_hot). With them alone `tot` read 6.27% at ff_hot (4.04% at tt): the hysteresis sink, a third of the unit, grew at the input as the gain fell. A quarter of the unit (four stacked units) keeps it about where it was: `tot` 2.95% (tt), 4.67% (ff_hot). `thresh` over 4 samples, the same draws as before the change: tt sigma 35.5 e, mean 1477 e; ss_cold sigma 54.7 e (46.8 before), mean 1791 e (1756); ff_hot sigma 47.3 e (28.7), mean 1328 e (1269). `signoff run signoff/gempix_disc.toml`: DRC, LVS and the planted fault pass, core_thr_disp 0.312 mV at tt (40 samples, 0.169 mV before). `pixel` at tt: one pulse, wake-up 3.19 us, p_active 82.0 uW | 3 |
| D29 | REF drooped 2.0 mV/ms at ff_hot (`pdown`, first cut; project row hold_ref at most 1 mV/ms) | four n+ diffusions on REF (S, the G-REF switch and their dummies) leak to the substrate at 70 C | attempt 1, S a transmission gate (p+ on REF): -1.04 mV/ms; attempt 2, both REF switches transmission gates: -0.06 mV/ms; kept for the layout: S a transmission gate and a p+ junction device (gate off) as large as the G-REF switch's n+: -0.36 mV/ms with the drawn core, and the threshold 3.8 e lower after 91 us of hold (`holdend`, ff_hot) | 3 |
| D30 | no pulse for the 2 fC hit at the crossing ff, 1.9 V, 70 C, high-resistance poly (`make crossings`, `pixel`), and 2 of 4 core samples never tripped (`dcore`) | the ~12 uA tail of D28 through the 100 kOhm loads at the resistors' high corner puts OG and OR at 1.00 V, under the cascodes' sources at 1.05 V: the cascodes leave saturation and the gain collapses | D28's third attempt, 52 kOhm loads at the same tail: at this crossing `pixel` (RTL sequencer) gives one pulse and `dcore` trips in 4 of 4 samples, spread 0.394 mV | 1 |
| D31 | `dcore` at tt, sample 31 (CI run): no trip, the figure missing; the core had fired (Y high) but DCHK stayed low | the hit watch's latch set at 3.06 us, with AZ long low, as Y fell after THR: with the deck's time steps of up to 5 ns across Y's sub-ns fall, the trapezoidal step rang the inner node of DCHK's NOR to 2.3 V and kicked HIT over the latch's trip. At steps of 0.1 ns the node peaks at 1.81 V, HIT at 0.4 mV, and the sample trips at 12.64 mV (12.74 at 1 ns, 12.82 with Gear at 5 ns). A hand rerun of this sample reproduced it only with signoff's start-up file (ngbehavior=hsa draws other mismatch) | `dcore` holds its steps to 1 ns | 1 |
| D32 | hits of 0.1 to 0.6 fC 0.1 to 0.5 us before AZ falls passed both the hit watch and the check and left the threshold 23 to 351 e high (`azlate`, tt, nominal: about 21, 35 and 58 e per 0.1 fC at 0.5, 0.3 and 0.1 us; ss_hot and ss_cold alike). The nominal watch first caught 0.8 fC, whose peak of NR1 - NR3 (30.3 mV) lies far above its static trip (17.8 mV, `hwtrip`). Under mismatch the static trip reads 4.4 mV in one of 40 samples at ss_cold, under the 4.5 mV that the noise reaches there | a hit lifts NR1 - NR3 by a pulse of ~40 mV per fC, and the watch needs 5 to 12 mV more than its static trip to set within it. The static trip spreads 4.5 mV rms at every corner (40 samples: 7.2-26.0 mV at tt, 4.4-23.5 at ss_cold, 9.6-28.4 at ff_hot, 9.1-28.1 at ss_hot), as the 4:3 pair's units (W=4 L=0.5) give by the kit's Pelgrom slope (~4 mV). A hit that moves the threshold by 40 e lifts NR1 - NR3 by only ~2.4 to 2.7 mV (~0.07 fC, 0.1 us before AZ falls), while the lift's noise in AZ (0.91 to 1.12 mV rms, `.noise` estimate) passes 4.5 to 5.6 mV once in 1e4 corrections. No trip ignores that noise and catches that hit | open: rows hw_trip_catch and azlate_cases unmet; hw_trip_quiet met at every corner on the later design (CI run of 952eab9: lowest trip 7.2 mV, at ss_cold). Lowering the 4:3 ratio alone puts more samples under the quiet level. A watch whose offset is stored in WAIT, with its trip near 7 mV and a faster response, would catch from ~0.25 fC and still leave up to ~150 e (estimate from the figures here) | 0 |
| D33 | 5 us into OFF three gate nets of the control leaf sat off the rails (`pdown`, ff_hot: VBZ and B 0.34 V, VBNL 0.38 V, HA 0.22 V) against "power-down drives every gate to a rail" (third review, G4) | the local diodes VBZ and VBNL and the watch's mirror diode HA lost their current with VBP at VDDA and only decayed through their own channels; B follows VBZ through its closed switch | NMOS clamps on BEB (W=0.42 L=0.5, as the other clamps) on VBZ, VBNL and HA. `pdown` now reads every MOS gate net of the four cells from the run's netlist (71 nets with D34's window; the drawn core's dummies with drain, gate and source on one net left out, VBL left to the column DAC): none off the rails at tt, ss_cold, ff_hot and ss_hot; ipd 0.73 / 0.72 / 2.54 / 0.47 nA (8.26 nA at ff_hot before) | 1 |
| D34 | a 1 fC hit 5 ns before AZ rose passed the hit watch and the check and left the threshold 319 e high (`azpre`, tt, nominal); 1 fC at 20 and 60 ns and 4 fC at 5, 20 and 60 ns repeated the correction, the 1 fC ones through the check alone, their REF left 4.7 to 5.9 mV high (third review, G2) | in WAIT the bypass tied REF to csa_out, so REF rode the pulse and kept it once AZ opened the bypass, while the watch trips only on csa_out above REF. REF's ~250 fF on csa_out also slowed the pulse's rise, so only its rest showed as lift after AZ rose | attempt 1, a 3:4 pair on the watch's tail for the other sign (11% of the tail, no more current): it did not trip on REF 30 mV above csa_out within ~200 ns, and the 20 and 60 ns cases were caught by the check alone; attempt 2, the same with 100 kOhm in the bypass: the faster pulse left REF 2.7 and 3.7 mV high, between 40 e and the check, +302 and +404 e. Kept (attempt 3): a second bypass timer sets W 0.61 (ff_hot), 0.90 (tt), 1.16 (ss_hot) and 1.27 us (ss_cold) after BIAS_EN, once csa_out has settled from RST; W opens the bypass and arms the watch, so the rest of WAIT is filtered and watched like AZ. E, its node, needed a third series device on BE in the latch, which at tt held E at 0.29 V against its OFF clamp. `azpre`: 6 of 6 at tt, ss_cold, ff_hot and ss_hot, each caught by the watch, the repeated thresholds +3.2, +9.0, +7.5 and +16.1 e off the clean one. Open: a hit in the ~100 ns before W is still handed to REF and then filtered for 1.1 (ss_cold) to 1.8 us (ff_hot), which leaves ~0.9 mV (~110 e) for 1 fC at ss_cold (estimate); GAP ends before W, so its bypass stays closed until AZ | 3 |
| D35 | phase margin 52.4 deg in WAIT at ff_hot with 100 fF (61.4 deg at tt) once `stab` loaded OUT with gempix_disc instead of 25 fF (third review, G7) | with the bypass closed REF's ~250 fF hung on csa_out through the ~1.5 kOhm switch, a second pole at the output | res_high_po in series with the bypass: 100 kOhm gave 120.8 deg but moved azhit_ref to -164 uV at ss_cold (REF further behind csa_out's rise after GAP's dump, D26); 25 kOhm 68.5 deg. Kept 50 kOhm: `stab` lowest over WAIT, its window, AZ and READY at 0 and 100 fF 80.4 / 76.3 / 83.2 / 79.0 deg (tt / ss_cold / ff_hot / ss_hot), WAIT itself 84.8 deg at ff_hot with 100 fF; azhit_ref -64 / -103 / -93 / -115 uV; `enc` with the discriminator in READY on OUT 174.9 / 168.2 / 179.1 / 196.7 e | 3 |
| D36 | the threshold for 1 ns hits outside 1200-1800 e at every corner once the locked rows took it (design review G1): 2016 / 2355 / 1830 / 2323 e at tt / ss_cold / ff_hot / ss_hot at VTHH 0.861 V (`nearthr`, nominal) | a hit near the threshold needs 3.6-4.2 mV above the slow ramp's trip (G11), and Cf's MIM corner spreads the gain 1.37 times from ss to ff_hot, so no VTHH leaves 100 e on both sides with margin; lowering VTHH also moves the point where `jitter` takes the slope down the CSA's edge | attempt 1, VTHH alone: 0.80 V gave 1415 / 1645 / 1316 / 1634 e (~0.802 V for the window, 25-30 e inside the 100 e band), but `jitter` 148.1 ps at ff_hot and 155.0 ps at ss_hot (limit 150). Attempt 2, a current armed at THR into the push-pull's high-impedance node X (a tenth of the unit, as a sink on the mirror's diode P; a VBP stack straight into X kicked VBP through its channel and lifted csa_out by 60 mV at each edge): ratio of the ends 1.17 at 0.78 V (1404 / 1568 / 1382 / 1623 e), but `jitter` takes its slope where REF is crossed, below the real trip, and read 166 and 170 ps; `tot` 6.24% at ff_hot. Attempt 3, the same part of the threshold as a step into B through a MIM unit from PU (XCB), which `jitter` sees, with the mirror MP1/MP2 at L = 0.15 (a hit fired ~0.7 mV earlier): 1404 / 1546 / 1459 / 1612 e at 0.784 V, `jitter` 143 ps at ss_hot, but `dcore` 0.708 mV at tt (the replica's offset over a lower push-pull gain); at L = 0.25, 0.384 mV (tt) and 0.600 mV (ff_hot). Kept: XCB, the mirror at L = 0.5, the Krummenacher tail at 37.5 nA (C13), the hysteresis sink a fifth of the unit (D39), VTHH 0.787 V, with D37 and D40: 1415 / 1557 / 1393 / 1623 e (`nearthr`, nominal), 2.5 to 3.6 mV above the slow ramp's trip, `jitter` 120.9 / 115.7 / 125.1 / 143.1 ps, `dcore` 0.295 / 0.265 / 0.495 mV (tt / ss_cold / ff_hot) | 3 |
| D37 | the check's margin above the trip (P1): 3.7 / 3.7 / 2.7 / 3.9 mV at VTHH 0.861 V and 0.7 / 0.9 / -0.2 / 0.8 mV at 0.80 V, against ~1.7 mV rms of csa_out in AZ (project row: a false repeat at most once in 1e4 corrections, ~6.5 mV) | Cth_dn was one unit, so the check stepped by half the threshold step, which centring shrinks | Cth_dn four units taken from Ch (C_REF unchanged, Ch 19), the check twice the threshold step: csa_out - REF at the end of CHK less the slow ramp's trip with B's step left out (the CHK state) 10.2 / 10.5 / 8.9 / 10.5 mV at 0.787 V, 8.5 / 9.1 / 6.6 / 8.9 mV against the trip in READY (`thresh --at dv_fast=4m`, nominal, read by hand). Five units gave 13.3 / 13.7 / 12.0 / 13.7 mV, but `model` then found no check trip at tt: its CHK ramp ends 14 mV under the baseline | 2 |
| D38 | `nearthr` at ff_hot and VTHH 0.80 V: the probe 30 e above the firing bound read no pulse (pulses_near 0) | the bisection's last firing hit (1311 e) gave a runt: Y rose to 0.78 V and DOUT to 0.94 V, just under half the supply, then fell as csa_out returned. The pulse counter needs a pass above vdd/2 plus 5% before it sees a fall, so it joined the runt with the probe's pulse 1 us later and counted none for the probe. The decision is not regenerative until HY switches, which needs DCB to pass the NAND's threshold | not a history effect of the circuit: every hit of that run fired once the charge was a few e above the bound. Open as a bench matter (the runt counted as a pulse); a runt window of a few e at the threshold remains | 1 |
| D39 | `tot` 5.32% at ff_hot (limit 5%) after D36 and C13 | the lower static threshold: the falling edge comes nearer the baseline, where a small hit's tail is slow; the hysteresis in input terms is largest at ff_hot (lowest preamplifier gain) | hysteresis sink a fifth of the unit (five stacked VBNL units): 3.93 / 1.89 / 4.59 / 2.89% (`tot`); `nearthr` one pulse each and no retrigger at every corner | 1 |
| D40 | p_active 91.25 uW at tt after D36 (`pixel`; 90.99 uW in CI before, analog part 82.3 against ~82.0 uW) | B's step at THR lifts MU's gate by ~15 mV for the whole of READY, so the push-pull mirror's diode branch carries ~0.2 uA more | the decision pull-up's local diode fed by a 2-stack of VBNL units (0.5 uA) and twice as long as the pull-up, which still carries ~1 uA: -0.5 uA: p_active 90.04 uW (`pixel`, tt). Thresholds, pulses and kicks as before (`nearthr`, within a bisection step), `tot` 4.57% at ff_hot, `dcore` 0.295 / 0.495 mV (tt / ff_hot) | 1 |
| D41 | after a repeated correction REF ended 312 uV below csa_out at ss_hot and 211 uV at ss_cold (`azhit`, row azhit_ref, limit 200 uV; -19 / -2 uV at tt / ff_hot), once the 37.5 nA Krummenacher tail (C13) and the 50 kOhm bypass resistor (D35) met in one design; each alone had read 190 and -115 uV at ss_hot | GAP's dump leaves csa_out rising at the repeated AZ's start, the lower tail slows that rise, and the bypass resistor leaves REF further behind it | XRB 25 kOhm: azhit_ref +0.8 / -88 / -49 / -83 uV (tt / ss_cold / ff_hot / ss_hot, `signoff sim`, nominal); `stab` at least 75.8 deg over the states at every corner run | 1 |
| D42 | the preamplifier's tail at its line of 6 uA (third review, G3: 14.83 uA at tt in READY): six W=1 L=4 sources (7.03 uA at ss_hot) at the 52 kOhm loads read jitter 136.5 ps at ss_hot but a gain of 2.84 (5.36 before) and frozen noise 62.1 e; loads of 85 and 104 kOhm for the gain read jitter 176.8 / 151.2 ps and 198.0 / 167.6 ps (ss_hot / ff_hot) at a gain of 4.60 / 3.29 and 5.57 / 3.96 (hand runs of the `jitter` deck, extracted core, devices edited in a copy) | the outputs' pole: CSA noise below 10 MHz passes the preamplifier whole (D28), so jitter follows R_L C_out, here about as its square root, and not the gain. Budget in READY at tt from the admittance at 55 MHz (extracted core): OR 36 fF (Cs bottom plates and OR's wiring 14, OG and B 3, cascode drain and load end 2, the push-pull side through Cs 16) and OG 58 fF (17, 2, 2 and 37, of which XCB 12 and the rest MU's gate and B's 15.6 fF of wiring). With 12 fF off OR and 25 fF off OG (negative capacitors in the same deck) the 104 kOhm case still read 166.5 ps at ss_hot | not kept. 6 uA at today's gain needs ~40% of the outputs' capacitance gone (estimate from the runs above), which means B's load (XCB, MU, B's wiring) and the Cs array drawn afresh | 1 |
| D43 | tail ~9.4 uA (six W=1 L=3 sources, 9.40 uA at ss_hot) with 62 and 71 kOhm loads: jitter 152.1 / 132.0 ps and 164.3 / 141.2 ps (ss_hot / ff_hot) at a gain of 4.39 / 3.13 and 5.04 / 3.58 (hand runs as in D42) | as D42: the loads that keep the gain near 3.8 at ff_hot, which `dcore` needs (0.48 mV there, limit 0.6), slow the outputs' pole beyond the jitter row at ss_hot | not kept | 2 |
| D44 | the push-pull and replica at their line of 2 uA (G3: 3.80 uA at tt in READY, MU 1.38, MD's branch 1.28, replica 1.14): MU W=0.42 L=4.7 (the longest that fits its place) and the pull-up L=3.3 draw 2.55 uA at ss_hot and leave jitter as it was (144.8 against 144.7 ps), but `tot` read 6.41% at ff_hot (4.64% before, limit 5%) | the hysteresis sink in gempix_disc_ctl stays at 0.2 uA while MD's current falls by a third, so the hysteresis at the input and a small hit's fall delay grow. With that sink cut to ~0.8 of itself (XMH6 L = 9, in a copy) `tot` still read 5.54%, so the slower stage counts as well. A 2:1 mirror (MP2 L = 1, MU W=0.42 L=4, pull-up L=5.5, 1.66 uA) left X at 0.45 V through READY (1.43 V before), at the replica's trip | not kept: the second stage stays at ~3.8 uA. Its line needs the hysteresis sink scaled with the stage's current and less capacitance on X | 3 |
| D45 | the best cut that keeps every guard row: the tail at five sources instead of six, loads and second stage as they were | one source less leaves the outputs' pole where it was and lowers the gain by 13 to 15% (4.43 / 5.70 / 3.28 / 4.58 at tt / ss_cold / ff_hot / ss_hot, against 5.15, 3.78 and 5.36 at tt, ff_hot and ss_hot before), which the guards on `dcore` and `tot` at ff_hot still allow | kept on its own, then not landed with the CSA's cut (D52); tail ~12.4 uA at tt (five sixths of 14.83 uA, the ratio measured at ss_hot, 11.86 against 14.21 uA): `jitter` 121.9 / 115.8 / 124.4 / 143.1 ps, frozen noise 50.6 / 48.1 / 52.7 / 58.3 e, check margin 13.4 / 12.6 / 12.8 / 13.3 mV (chk_false_rate 8.8e-12 at ff_hot); `tot` 4.69% at ff_hot; `dcore` (40 samples) 0.374 mV (tt), 0.270 mV (ss_cold), 0.523 mV (ff_hot), against 0.295, 0.265 and 0.495 mV in D40; thr_hit_e 1489 e at tt, nominal, VTHH 0.787 V (1415 e before, `nearthr`). DRC and LVS pass (`signoff run signoff/gempix_disc.toml --only drc,lvs`). Runs: `signoff sim` on commit fd5606b | 1 |
| D46 | the control leaf drew 6.51 uA in READY at tt with no line in the power budget (third review, G3; 7.13 uA before D40): VBZ and VBNL, one VBP unit each (1.21 uA each), the hit watch's tail on three VBP units (3.53 uA) and VBPD (0.56 uA) (`pixel_rtl` with ammeters in a scratch copy, tt) | VBZ and VBNL were the same copy at the same level, and the watch ran in every state although its latch is armed only in W and AZ; gating a tail whose gates sit on VBP would switch a channel under the shared line | one copy, VBZ, with VBNL's 200 fF, for B's AZ level and every sink: B stores it at AZ's fall, when no load of the line switches. The watch's tail mirrors VBW, a PMOS diode of its own fed by one VBZ unit through a cascode switch, on while F, AZ or AZI is high (WAIT, AZ, GAP from ~60 ns) and off from AZI's fall. READY 1.77 / 1.74 / 1.79 / 1.72 uA at tt / ss_cold / ff_hot / ss_hot, p_active 72.5 uW at tt (81.1 before, `pixel_rtl`). The larger line takes another share of B's switch charge, and B stores ~1.4 mV lower: thr_hit_e 1385.9 e at tt, nominal (1404.7 e before, `thresh`), check margin 8.82 mV (8.66 before). `hwtrip`, 40 samples: 10.4-27.0 mV at tt, 7.6-24.6 mV at ss_cold (sigma 4.3 mV), 12.8-29.3 mV at ff_hot; `azlate` at tt 12 of 15 missed, worst +325 e (+345 e on the design before, same run); `azhit`, `azpre`, `refresh` met at tt (azhit_ref +67 uV, +0.8 before); `pdown` at ff_hot 2.6 nA, 73 gates on the rails | 1 |
| D47 | the first gated watch (VBW and the HA and HB clamps all switched with the enable) kicked csa_out 12 mV down ~5 ns after AZI's fall, beside the input switch's own kick, and the taps NR1 and NR3 by -55 to -70 mV (`pixel_rtl` scratch copy, tt); an enable of CHK, THR and READY all low also turned the watch on in the 12.5 ns gap between CHK and THR | HA's 0.5 V fall to its clamp reached NR1 through the four A-side units' Cgd, and the tail, collapsed within a nanosecond, pulled HT and both taps through Cgs. The gap is where F was made to stay low | HA and HB clamped in OFF only, since the mirror still takes 4/7 of the decaying tail and holds HB low, and VBW clamped in OFF only, so the diode lets VBW rise on its own and the tail's current falls as ~1/t; the enable takes F, AZ and AZI. csa_out then moves at most 2.8 mV for ~60 ns after AZI's fall and is back within 0.02 mV at CHK's end; REF within 0.03 mV and VBP within 0.1 mV of the design before at every instant. The slower 1/t decay of a two-unit diode halved that kick, but see D48 | 2 |
| D48 | with a feed of two stacked VBZ units (0.6 uA) into a diode of two stacked units, VBW settled ~0.75 us after BIAS_EN at ss_cold (`pixel_rtl` scratch copy), and its ~165 fF would need ~0.39 us for its 1.4 V swing in GAP, where F leaves ~0.34 us before a repeated AZ arms the latch (estimate) | the feed's current against VBW's capacitance | one VBZ unit into one diode unit, ~1.2 uA into ~130 fF, ~0.16 us; the watch draws ~4.6 uA while on (tt) | 1 |
| D49 | the push-pull and replica at their line of 2 uA, second try (third review, G3), with the hysteresis scaled with the stage: MU W=0.42 L=6.7 (half the VBZ unit), the pull-up equal to its diode VBPD (half a unit), the sink a stack of ten VBZ units (a tenth, a fifth of MD's current as before). i_second_ua 1.93 at tt (`pixel_rtl`), but `tot` read 8.33% at ff_hot (ToT 141.1 / 203.3 / 321.3 ns at 1 / 4 / 8 fC). Runs: `signoff sim`, commit 0e92fb4 | the release, not the hysteresis. DOUT falls 55 / 44 / 39 ns after csa_out returns through its baseline, against 19 / 22 / 21 ns with the push-pull at its old current (D51's run, same deck). While fired X sits near VSSA, and on release it must climb to Y's trip on what MP2 gives beyond MD and the sink; at half the current A has to fall further below its balance before that climb ends, and the 1 fC hit's slow return near the baseline gets there last | not kept | 1 |
| D50 | the stage's current shared unevenly, to keep X's branch fast: MU at half the unit with MP2 1.5 times MP1 (MD ~0.75 of the unit), the pull-up 0.4 of the unit (L 5.5 on the 4.4 diode), the sink seven units: `tot` 7.78% at ff_hot (129.2 / 193.4 / 312.2 ns; commit 433b621). MP2 twice MP1, so MD at its old unit, with the old five-unit sink (a copy of that commit): 9.82% (134.1 / 192.6 / 311.1 ns), DOUT falling 52 / 38 / 34 ns after csa_out's baseline crossing. MU W=0.42 L=4.7 (~0.7 of the unit) with the 1:1 mirror, the sink seven units and the 0.4 pull-up (a copy of commit 340a703): 5.43% (111.8 / 183.9 / 304.4 ns), release 30 / 30 / 27 ns | MU's own current sets the release as well as MD's. A hit turns MU off (B follows OG down), P rises towards VDDA, and MP2 can lift X only once MU has pulled P back, which at half the unit takes longer even with MD at its old current | not kept. The release needs MU and MD each near the unit, or a smaller swing on X while fired (X held just under Y's trip) and less capacitance on X and P | 3 |
| D51 | the decision replica's pull-up alone at 0.4 of the unit (W=0.42 L=5.5 on the L=4.4 diode VBPD, MU, mirror and sink as before; commit 340a703): i_second_ua 3.10 at tt (`pixel_rtl`), `tot` 4.09 / 1.97 / 4.69 / 3.03% (tt / ss_cold / ff_hot / ss_hot), `nearthr` one pulse and no retrigger at tt, ss_cold, ff_hot and ss_hot. But the charge at which a 1 ns hit fires rose: thr_bisect_e 1658 / 1780 / 1705 / 1873 e (`nearthr`, nominal), 1658 against 1461 e at tt and 1873 against 1686 e at ss_hot on the design before (same bench and corners), over thr_mean's 1800 e, and toa_1fc_ns 36.5 against 21.5 ns there | Y must pass the NAND's trip while a small hit is still above the threshold, and at 0.4 of the unit the pull-up charges Y about 2.5 times slower, so a near-threshold hit needs ~190 e more. The slower rise is the same for every hit, so `tot` does not see it | not kept: the second stage stays at ~3.8 uA. Its line needs X's swing and capacitance reduced first (D50) | 1 |
| D52 | the CSA's cut (C14-C17), the preamplifier's five-unit tail (D45) and the control leaf's cut (D46) merged: thr_hit_e spread 77 / 85 / 88 / 77 e at tt / ss_cold / ff_hot / ss_hot (limit 80) with the means centred by VTHH 0.775 V (`thresh`, 40 samples, CI run of 25c0665, stopped there); before, 49 / 66 / 57 / 50 e | the slow ramp's trip spreads 0.48 mV at tt against 0.37 mV before (the preamplifier's gain 13-15% lower, D45) and the CSA's gain is ~9% lower (9.2 against 10.1 uV/e), so the same spread is more electrons; the hit's excess over the trip spreads 49 e against 34 e, as the faster 50 nA return and the mirror's small units (C16, C17) make the excess larger and less even | the CSA and the preamplifier's tail stay at their landed sizes, VTHH 0.787 V; the control leaf's cut lands alone. Lines power_csa and power_preamplifier stay pending | 1 |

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
| B10 | no bench could reach a refresh: the hold is 4096 clocks (102 us) | a fixed localparam | N_HOLD a module parameter (4096 in the product); `make rtl` also builds a 400-clock copy for `refresh`, which defines its own gempix_seq_rtl on it | 1 |
| B11 | a refresh began while a pulse was in progress (F8; `refresh` at tt, see D23) | READY fell on a DCHK sampled two clocks earlier, and AZ rose one clock after | READY falls at the hold's end; THR stays up until the synchronised DCHK, taken at least one clock after READY fell, is low; then GAP (16 clocks, so the reference tracks csa_out's return after the pulse fast) and AZ | 1 |
| B12 | the sequencer's clock drew ~46 uW in every state against the 5 uW logic budget (second review, F10; kit Liberty, tt) | 28 flops on the free-running 40 MHz clock, 12 of them a synchronous hold counter | attempt 1 (estimated, not built): the kit's dlclkp on three domains, ~7 uW of clock in READY, because a dlclkp's clock pin costs 26 fJ a cycle while disabled. Built: plain and2b/and3b/nor2b gates whose enables change only while their gate holds the clock off, the EN synchroniser alone clocked in OFF, the hold a ripple counter on a gated copy of CLK: 5.2 uW of clock network and 3.7 uW of counter nodes in READY by the Liberty (doc/interfaces.md); unmet, p_active_logic | 2 |
| B13 | the first ripple hold counter took its end from the carry out of all twelve stages: ~13 clock-to-output delays, near the 12.5 ns low half-clock at the slow corner (estimate from the design, not simulated) | the carry ripples through every stage at the wrap | the end-of-hold flop samples the upper stages when stage 2 falls: four delays | 1 |
| B14 | the down-counted hold loaded N_HOLD - 1 = 4095, so all twelve stages were set flops (dfstp: 24 fJ a Q edge against 18 for dfrtp) | the load value | counted up from 2^12 - N_HOLD, zero for the product's hold | 1 |
| B15 | the flow's first run built the clock tree from five clkbuf_16 and three dummy loads, and buffered the ports with clkdlybuf4s15_1 delay cells | the stock flow's defaults: the tree builder's buffer list and dummy loads, buffer_ports' smallest footprint | CTS_ARGS with clkbuf_2 and clkbuf_4 only and -dont_use_dummy_load (5 clkbuf_4 for 33 sinks); buf_2 at every port, as in the cosimulation wrapper (`flow/config.mk`) | 2 |
| B16 | with a generated clock on each ripple stage of the hold counter (divide by two of the stage before, stage 0 of CLK's falling edge), the flow's worst hold slack read -18.7 ns and setup 0.75 ns, with 12 more dlygate4sd3 in the netlist (`flow` run by hand, slow and fast corners) | OpenSTA's reports on the routed netlist showed three causes. It traced the stages' clock delay from CLK through ready's flop and the phase clock's tree, since ready is the hold gate's enable. It takes a generated clock's ripple delay at the fast corner from the slow corner's paths, without reconvergence removal, which read up to 6 ns of false hold on the upper stages' own loops. It checked the removal of ready at stage edges that cannot occur, since the stages are held in reset while ready is low. The reports also showed two paths the flow could not time: hold_done cleared hold_q through its reset pin, and OpenSTA times no path through a clear pin, and the enables from run_q and hold_q had no gating check, because the timer breaks the loop through each gate | attempt 2: hold_done enters the phase clock's gate (an o211a passing CLK when run_q is high and hold_done is high or hold_q low). hold_q is cleared on clk_main's next falling edge and then clears hold_done. The SDC cuts ready from the hold gate's output, gives each ripple clock pin a generated clock from CLK (setup, recovery and the paths to and from CLK) and a local clock (the hold checks inside the counter), writes the gates' five enables as data checks, and declares false the removal of ready and hold_q's path to hold_done's reset. `flow` (signoff sim, slow and fast corners): setup 5.52 ns, hold 0.512 ns, 0 violations, 304 cells with 16 more dlygate4sd3 (hold repair in the stages' loops and hold_done's input). OpenSTA on that routed netlist: hold_done to the gate 6.56 ns of setup at slow, the stages' loops 0.53 ns of hold at fast, hold_done's input 0.65 ns, ready's recovery at the stages 9.66 ns. The new netlist alone at ss_cold (the scratch deck of B17, 3.7 us) raised AZ at 1.961 us and READY 127 clocks after EN. The hold's end (102 us) is not simulated at the transistor level; the routed netlist in Icarus (the kit's cell models, unit delays, a scratch testbench) held READY for 4096 clocks and then refreshed, clock for clock with the RTL. `pixel_cells` at ss_cold on the new netlist: t_wake 3.1869 us, one pulse (ToA 17.88 ns, ToT 103.53 ns), the logic 13.55 uW in READY and 11.90 uW in OFF. The first microsecond of that deck (OFF) gave the logic 11.92 uW with this netlist and 9.52 uW with the one before, though the cells clocked in OFF are the same and the new main gate alone draws under 1 nW there; the cause is not found | 2 |
| B17 | `pixel` with the kit-cell sequencer at ss_cold (tt, ff_hot and ss_hot ran clean): AZ never rose and READY came 94 clocks after EN, not 127 | the routed sequencer alone at ss_cold (a scratch deck, 3.7 us): the state register's bit 1 took the WAIT-to-AZ code one clock early, 2 ns after the edge at WAIT's 63rd clock, and the next edge went on from that wrong code to CHK, so AZ and the release were skipped. A hold race on the phase clock's tree (state_1 sits on the other leaf buffer from the counter), which the flow did not see: it times ss at 100 C and ff at -40 C, and held 0.1 ns of hold margin | HOLD_SLACK_MARGIN 0.5 ns in flow/config.mk, the netlist written afresh: hold slack 0.503 ns, setup 5.32 ns, 0 violations, 42 dlygate4sd3_1 added (286 cells). The sequencer alone at ss_cold then raised AZ at 1.961 us and READY 127 clocks after EN, and the kit-cell deck at all four corners (signoff sim, one corner a call) woke in 3.186 us with one pulse for the 2 fC hit; the deck became `pixel` | 1 |
| B18 | with B17's hold cells the logic drew 39.5 uW in READY and 38.3 uW in OFF at ss_hot, 10.6 and 9.5 uW at ss_cold, against 5.3 and 4.0 uW at tt (`pixel`, signoff sim, each corner) | the kit's ss model of pfet_01v8_hvt at W=0.42 L=0.5, a bin that among the netlist's cells only dlygate4sd3_1 uses, fails BSIM4's parameter check (Dsub and Pclm negative, a check that signoff's start-up file turns off) and conducts 0.26 uA with its gate off at 27 C, against 2.5e-17 A at tt (the device alone, by hand): ~0.5 uA a cell at ss_hot over 42 cells. At tt the same cells toggle with the hold counter and add 0.87 uW in READY (5.32 against 4.45 uW) | dlygate4sd3_1 kept out of the flow (DONT_USE_CELLS in flow/config.mk): hold repair took 41 clkdlybuf4s50_1 (1.4 pA off at ss, 70 C, by hand), hold slack 0.504 ns, setup 5.32 ns. `pixel` (signoff sim): the logic 5.66 and 5.87 uW in READY, 3.28 and 3.33 uW in OFF at ss_cold and ss_hot, wake-up 3.186 us and one pulse at both | 1 |
| B19 | once the ripple stages were timed (B16, attempt 2), the logic drew 8.96 uW in READY at tt, against 5.32 uW before (`pixel`, signoff sim; 11.15 at ff_hot, 7.83 at ss_hot); OFF stayed at 3.98 uW | hold repair with B17's 0.5 ns margin put two clkdlybuf4s50_1 on every ripple stage, one in its own toggle loop (the inverter into D) and one on its Q into the next stage's clock, 24 of the netlist's 70; they toggle with the counter through the whole of READY, ~2 x 40 MHz of delay-cell toggles in all. The clocked cells without them (`seqpower`, tt) draw 4.96 uW in READY with their CLK inputs | open (logic_power): the margin is for the skew across clk_main's tree, and a stage's own loop has no tree. Attempt 2, not in main (branch b19-try): a third flow corner, ss at -40 C and 1.60 V, in place of the global margin (HOLD_SLACK_MARGIN 0.1 again). The flow then reads setup 5.32 ns, hold 0.114 ns, 0 violations, 174 cells with one delay cell. The sequencer alone at ss_cold (a scratch deck, signoff sim) raised AZ at 1.961 us and READY 127 clocks after EN, as with B17's margin. `pixel` on it (signoff sim, one corner a call): one pulse and a 3.186 us wake-up at tt, ss_cold and ff_hot, the logic 4.46 / 3.65 / 5.73 uW in READY and p_active 86.5 uW at tt; at ss_hot AZ never fell before READY (not yet traced), so it is not merged | 2 |
| B20 | the boost diode node BP sat at 1.41 V 5 us into OFF at ff_hot (`pdown`, third review, G4) | in OFF BP reaches VDDA only through the NMOS switch XS2, a threshold short | a PMOS clamp to VDDA on BIAS_EN (W=0.42 L=0.5): BP at VDDA in OFF at every corner | 1 |

## Core layout (gempix_disc_core)

The core is drawn by `layout/gempix_disc_core.tcl` (`make layout`). Drawing it changed the netlist only by
splitting: the pair into four W=5 units, Cs into four 3.44 um units a side, and Ch, Cth_up and Cth_dn into
22, 2 and 1 units of 2.19 um (11.26 fF). Cth_dn is now exactly half of Cth_up (11.26 fF, was 12.43 fF), so
the check step is half the threshold step instead of 0.55 of it. Figures are from `signoff run` or
`signoff sim` on `signoff/gempix_disc.toml`, bench `dcore`, at the corner and sample count named. The
drawing is `doc/layout_gempix_disc_core.png` (`make layout-png`, from the GDS of `make layout`).

| # | failure | cause | fix | attempt |
|---|---|---|---|---|
| K1 | the generated devices came out without contacts or metal 1 | the script had set Magic's units to microns; the kit's drawing procedures read box sizes in internal units and skip a contact they think too small | Magic left in internal units, every coordinate given in microns | 1 |
| K2 | first Magic DRC of the switch rows: 85 errors, gate stubs beside their pads | with gate contacts on one side only the generator centres the cell on channel and contact together (0.155 um off the channel for an nfet, 0.18 um for a pfet); W=1 written as an integer halved to 0 in Tcl | the placement adds the offset; halves taken as W/2.0 | 1-2 |
| K3 | capm.11 (MIM to unrelated metal 3 under 1.34 um) in both arrays and at the OG join | 1.0 um gaps between unit plates, which leave 1.2 um from a MIM to the next plate | 1.2 um gaps (Cs pitch 6.5 x 5.04 um, Ch pitch 5.25 x 3.79 um); the joins and the A and B vias 1.34 um clear of every MIM | 1 |
| K4 | LVS: TS shorted to VDDA, the tail's gates on two nets, two REF dummies with an open strip, the loads' OG and OR ends open | routing slips: the TS riser drawn up to the VDDA track, the VBP lines short of their joining column, the dummies bridged on one strip only, the last via from the loads' risers left out | each drawn to its net; LVS matches | 1-3 |
| K5 | extracted core at tt (8 samples): REF held 2.5 to 3.7 mV above the baseline in 7 of 8 samples, thr_mv sigma 0.89 mV (schematic 0.14 mV) | REF's track ran 7 um beside Y (0.76 fF) and along X (0.26 fF) in the middle channel on its way to the hold capacitors | REF leaves the switch rows at the pair and reaches the capacitors in metal 2 under the VSSA dummy row, then in metal 4 up the right side; the A and B tracks moved a level away from X and G: sigma 0.187 mV at tt (40 samples, `signoff run --only spec`), 0.223 mV at ss_cold and 0.273 mV at ff_hot (40 samples each, `signoff sim`); with K8, 0.169, 0.189 and 0.266 mV | 2 |
| K6 | a hand run of a signoff deck gave REF 0.5 mV where signoff's run gave 2.8 mV (extracted core, same seed) | signoff starts ngspice with its own start-up file (`set ngbehavior=hsa` among others), and the two settings read the extracted netlist differently; without the core's parasitic capacitors both agree within 0.3 mV | hand runs take signoff's start-up file (SPICE_USERINIT_DIR set to the run's `spice` folder) | 1 |
| K7 | `dcore` at default tolerances moved by up to 0.35 mV on REF between time steps of 1 and 5 ns, as much as the spread it measures | ngspice's chgtol (10 fC) is far above the ~1 fC that the switches inject | `.option chgtol=1e-16` in the bench; it agrees with reltol=1e-5 within 0.07 mV | 1 |
| K8 | `tot` at ff_hot with the extracted core (one nominal run): INL 4.56% (limit 5%, 3.0% on the schematic in D21) | X's track left the storage switch on its inner strip and crossed the three A lines of the switch and its dummy, 1.30 fF from A to X; removing that capacitor alone from the netlist gave 3.1% | each storage switch swapped with its dummy, so that X leaves on the outer strip and A stays on the inner side (B mirrored): A to X 0.73 fF, INL 3.10% | 1 |

Magic's extraction adds about 0.6 fF between the plates of every 2.19 um unit (0.11 fF per um of MIM edge)
on top of the kit's own model, and REF carries about 39 fF more to VSSA (its metal-4 lines over the VSSA
plate sheet and its riser), so Cth_up / C_REF falls by about 3%. The switch drives reach the held nodes
unevenly through the wiring (AZS 0.30 fF and AZSB 0.20 fF to REF and to A), and REF is held 1.1 mV above
the baseline on average (0.38 mV on the schematic). Together thr_mv averages 14.97 mV over 40 samples at tt
(about 14.65 mV on the schematic, 8 samples), and `thresh` (one nominal run each, extracted core) reads
1590 e at tt, 2144 e at ss_cold and 1344 e at ff_hot.

## Real-number model (model/, bench `model`)

| # | failure | cause | fix | attempt |
|---|---|---|---|---|
| V1 | the model's ToT at 4 fC 7.7% short of the macro's (132.3 against 143.3 ns) and its INL 5.2% (limit 5%), first bench at tt | the discriminator's delays came from a 150 mV pulse held 30 ns: 4.8 ns to fall. After a real 4 fC pulse the push-pull recovers from its overdrive far later: in the macro DOUT fell 28 ns after csa_out crossed the threshold, with csa_out 8.8 mV below its baseline | the discriminator's deck is fed the CSA block's own 4 fC pulse: fall delay 23.0 ns, rise 14.5 ns; 4.0% and 2.3% with the CSA model of V2's first attempt | 1 |
| V2 | the model's CSA decayed slowly near its baseline and gave no undershoot (4 fC: +6 mV 150 ns after the hit where the CSA block was at -3.5 mV); its 4 fC peak was 2.3% high | the return was a tanh of csa_out with an instant mirror; the pair's width (V_PAIR 31.7 mV from the 0.25 fC pulse's return) and the tail (35 nA from the 8 fC slope over the 1 fC gain) were read one figure each. The mirror lags after every pulse (C10), and the CSA returns 0.35 fC before its 4 fC peak | the mirror as a diode node charged by K1, and the gain, tail, pair and mirror fitted to the CSA block's 4 fC peak, 8 fC slope, 1 fC fall and 4 fC undershoot (within 0.4% at tt): tot4_err_pct 2.4%, tot_inl_pct 3.0% at tt, with V4 still open | 1 |
| V3 | the fit's error swung between 0.9% and 3% from its fifth round on (tt, undamped) | the mirror's time constant sets the undershoot, which the pair's width moves as well | the mirror's step damped (square root of the ratio): 0.4% at tt | 1 |
| V4 | tot_inl_pct 3.0% at tt and 2.7% at ss_cold where the model itself is linear to ~1% | the sweep ran with the model's csa_out noise on (1.7 mV rms, seeded), which moved each ToT by a few ns at the threshold's slope | the sweep runs with noise and offset spread off, as silent as the transistors' transient: tot_inl_pct 1.15% (tt) and 1.06% (ss_cold), tot4_err_pct 2.0% and 0.8% | 1 |
| V5 | the first planted fault for the model (csa_out's wire estimate in the top level at 3 pF instead of 3 fF) gave no figure, so no catch: the macro needed a repeated correction (READY at 5.91 us, after the bench's 4 fC hit at 5.0 us), and in `tot` its 4 fC hit fired twice (252 ns, then 160 ns) | the CSA slews onto 3 pF: csa_out still rose through AZ, and its slow return retriggered the discriminator | the macro's 4 fC hit at 6.1 us, after a wake-up with one repeat as well; the planted fault moved to the tail's bias line in the top level (tests/faults), which leaves one short pulse | 1 |
| V6 | the planted fault of V5's fix gave no figure at ff_hot (caught at tt, ss_cold and ss_hot): the bench stopped on two DOUT pulses after the macro's 4 fC hit | with the tail far above 50 nA the 4 fC pulse ends fast and its undershoot retriggers the discriminator | the macro's ToT read from DOUT's first rise to its last fall, the pulse count printed beside it: tot4_err_pct 427% at ff_hot (27.6 ns over two pulses) | 1 |
| V7 | the logic bench failed 18 of its checks in CI (run of 952eab9): the model pixel repeated its first correction, so READY rose 69 clocks late, and every case after it with it | the model's defaults were still the extraction before D36-D41 (V_CHECK 6.2 mV, no pole); with the non-inertial comparator of the hit-threshold fit, a noise dip of csa_out (1.7 mV rms) below the check's 5.2 mV margin now reached DCHK as a fall where the old inertial delay had swallowed it | the defaults set to the extraction at tt of that run (V_CHECK 15.6 mV, V_OFFSET 3.91 mV, T_POLE 11.8 ns), and the bench's offset pixel at 20 mV, above V_CHECK: 0 failures of 75 checks | 1 |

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
| M9 | one sample's threshold moved by 16 to 44 e with the time-step limit (0.5, 1 or 2.5 ns; `thresh` at tt, samples 1 and 2), so the dispersion figures carried numerical noise of their own size | the time step's charge tolerance: at ngspice's default chgtol the held nodes (REF, A, B) take errors of tens of uV | reltol 1e-4 first (within 1 e), but operating points then failed at ss_cold on 3 of 4 samples; chgtol 1e-16 for every run: the same samples agree within 1.4 e at 1 and 2.5 ns (the drawn core's bench found the same, K-rows) |
| M10 | the logic testbench read the sequencer's outputs unknown after the power-up reset (Icarus) | EN held low from time zero gives the RTL's asynchronous resets no edge in simulation, though a chip's reset acts on its level | EN and RST_N start unknown and are driven low at 1 ns |
| M11 | two refresh checks of the logic testbench read AZ's rise 4.6 us early | a case's wait resumed in the same time step as the edge, before the process that records its time | 0.1 ns after each such wait before edge times are read |
| M12 | the reset test's scoreboard flagged 14 clock edges when EN rose exactly on a rising clock edge | the reference and the RTL took EN on different edges, both correct for an input that changes on the edge | the scoreboard leaves such a start uncompared until EN or RST_N falls, and says how many edges it left out |
| M13 | `seqpower` printed 0.012 uW for the energy that charges the clock gates' inputs, where C V^2 f gives 0.72 uW | an ideal pulse source with 1 ns ramps through 100 Ohm charges a few fF adiabatically and takes the charge back on the fall | the clock comes from kit clkbuf_1 drivers, a loaded one less an unloaded twin; that deck ran past signoff's 30-minute limit at tt, so the bench allows 60 minutes (not yet run) |
| M14 | `pixel` stopped with "Undefined parameter [rrdl]" (and cp1f, crdlm5 and others) and a fatal error once the bench environment chose its clock with `.if` | with an `.if` block in the deck, ngspice keeps the kit's unused resistor and capacitor models, whose parameters the typical rescap file does not define | no `.if`: a sine and a pulse source in series, the unused one at zero amplitude and the idle pulse's period 1 s (`clk_edges`) |
| M15 | `pixel` with the sequencer as kit cells had not finished after 30 min at tt (signoff's time-out, three other simulations on the machine), nor after 45 min with the gated-clock sequencer (44 min of CPU) | the logic's ~2,000 transistors: a hand run of the sequencer alone took 65 s for 0.5 us (1,196 time points, 4.5 iterations each, 13 ms of device loading an iteration), at ngspice's default chgtol; the bench runs at 1e-16 | the parse of the kit's cells costs ~2.5 min and each time point ~60 ms. `pixel` runs the kit cells at ngspice's default chgtol (1e-14 C): the RTL version at tt then moved by 0.2% at most (t_wake 3.1864 against 3.1867 us, p_active 81.713 against 81.720 uW, ToT 104.67 against 104.82 ns). EN at 1 us and the hit 1.7 us after READY shorten the run from 8.9 to 6.5 us, ~28 min a corner on a loaded machine. It stayed a bench of its own, outside the rows, until B17 was mended |
| M16 | `nearthr` at ff_hot with VTHH 0.80 V (nominal) read pulses_near = 0: the probe 30 e above the bisection's firing bound seemed silent | the bisection's last hit (1310.94 e) gave DOUT a runt 43 ns after the hit, up to 1.03 V (54% of VDD) and ~3 ns wide at 10%. The deck counted any DOUT sample above VDD/2 as firing, and the post step's pulse counter (5% hysteresis) never saw the runt fall, so it joined it to the probe's own clean pulse 1 us later. csa_out sat at the same baseline (within 1 uV) before every hit, and every hit above 1310.94 e fired | a hit fires only when DOUT passes 90% of VDD, in the deck and in the post step, and shorter excursions are counted apart (`runts`): the same case then read pulses_near = 1, bracket 1306.25-1315.62 e, no runt (signoff sim nearthr, ff_hot, vthh=0.80) |
| M17 | `nearthr` wrote its probes 1fc and 8fc as 1E-15 and 8E-15 | ngspice's control language reads a word that starts with a digit as a number | the tags are quoted in the `set` list |
| M18 | `jitter` printed "time: no such node" 712 times and lost every figure once its transient stopped at the ramp's trip | the `stop when time ...` condition stayed armed through the `.noise` analyses, which have no time vector | `delete all` after the transient |
| M19 | with 0 V sources as the blocks' supply monitors (the power split of `pixel`), every `thresh` sample stalled after READY, for over 20 min at tt in a CI run, and without the top level's two a sample stopped on "timestep too small" at the control leaf's THRD (tt, two samples) | not found; each voltage source adds a branch current to the matrix that the d_cosim bridges and KLU share, and the monitors were the only change | 1 mOhm resistors as monitors, their current read as @r[i]: two samples ran in 2.5 min and read the same raw spread as without monitors (646.7 against 647.0 e) | 1 |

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
  - Attempt 2 (more ballistic deficit where the gain is high: the Krummenacher tail 25 -> 50 nA, C10 and C11;
    `thresh --samples 4`, VTHH 0.878 V): 1558 e (tt), 2126 e (ss_cold), 1300 e (ff_hot); peak gain 9.31,
    7.64, 10.90 uV/e; threshold 14.51, 16.25, 14.17 mV. The ends' ratio fell from 1.67 to 1.64. The
    feedback's return before a 1000 e peak rose to 9.5% at ff_hot and 4.5% at ss_cold (jitter netlist), but
    the peak moves far less than the return: with the CSA and its bias alone, one tail unit at ss_cold
    against three at ff_hot would move the gain ratio by only ~3%. Measured against 1/Cf (17.9 fF at
    ss_cold and 12.45 fF at ff_hot, the MIM's area and edge corners together), the pixel keeps 0.855 of the
    ideal peak at ss_cold and 0.847 at ff_hot, so Cf's MIM corner (ratio 1.44) is nearly the whole gain
    ratio (1.43). Of the losses, the discriminator's reference resistor on csa_out takes 5.3% (ss_cold) and
    6.3% (ff_hot), and its preamplifier input another 4.1% at ss_cold (8.06 uV/e with G cut off from
    csa_out) while it adds 1.3% at ff_hot (jitter netlist, one 1000 e pulse).
  - Attempt 3 (the step's injection part, through VTHH; `thresh --samples 4` at VTHH 0.95 V for tt and
    ff_hot and 0.91 V for ss_cold, beside attempt 2): the threshold in mV is k (VTHH - VTHL) + c with
    k = 0.0767, 0.0872, 0.0731 and c = 0.86, 0.73, 1.16 mV at tt, ss_cold, ff_hot. The step's own gain
    k differs by 1.19 between ss_cold and ff_hot, where the MIM edge term on the small Cth_up against Ch
    explains about 1.08, and it multiplies the gain ratio instead of cancelling it. The ratio of the ends
    in electrons, 1.43 (k_ss dV + c_ss) / (k_ff dV + c_ff), is 1.64 at dV = 178 mV and falls under 1.5
    only below dV ~ 50 mV, where the threshold is ~500 e. No single VTHH meets the window, so VTHH stays
    0.878 V (by the fit, 0.871 V would bring tt back to 1500 e and ff_hot to ~1250 e). What remains is in the
    discriminator: a step that tracks 1/Cf (for instance a counted charge into REF rather than a MIM ratio),
    the 1.19 spread of the step's gain, and its input's load on csa_out at ss_cold.
  - Attempt 4 (the discriminator's headroom at ss_cold, D27: VBL 0.55 -> 0.45 V; `thresh --samples 4`):
    the residual that followed the baseline at ss_cold went from 2.4-3.6 mV to 1.3-1.9 mV above REF, and
    with VTHH 0.866 V the means read 1806 e (ss_cold) and 1290 e (ff_hot), a ratio of 1.40. VTHH 0.861 V
    centres the window (~1755 and ~1255 e by the step's slope of 11.1 and 6.75 e per mV of VTHH); the whole
    run's 40-sample means are in the README's table.
  - Attempt 5, on 1 ns hits (the rows since the third review, G1; D36, C13, D39): the threshold step split
    between REF and the push-pull's input B, the Krummenacher tail at 37.5 nA, VTHH 0.787 V. Nominal
    bisection (`nearthr`): 1415 / 1557 / 1393 / 1623 e at tt / ss_cold / ff_hot / ss_hot, 93 e above 1300
    and 77 e below 1700. Under mismatch (`signoff sim ... thresh --samples 40`, the merged design of ab6cb4d,
    before CI): thr_hit_e 1414 / 1538 / 1390 / 1602 e mean, 50.2 / 65.0 / 56.5 / 48.8 e rms; met. The CI
    run of 0628917 (the same design with D41): 1415 / 1540 / 1391 / 1604 e, 49.4 / 65.7 / 56.8 / 49.7 e rms. The hit's
    excess over the slow ramp's trip (overdrive_e) spreads 34 / 56 / 31 / 35 e rms of its own, about as much
    as the trip itself (37 / 36 / 47 / 36 e), so the dispersion on hits is larger than on the ramp.
  - Attempt 6, on the power cuts merged (C14-C17, D45, D46; failure D52): the CSA's 50 nA tail returns a
    near-threshold hit sooner, so nominal `nearthr` read 1583 / 1742 / 1545 / 1817 e at VTHH 0.787 V and
    1367 / 1517 / 1348 / 1564 e at 0.771 V (12.3 to 15.8 e per mV). At 0.775 V the 40-sample means read
    1421 / 1576 / 1401 / 1629 e, centred, but the spread rose to 77 / 85 / 88 / 77 e (CI run of 25c0665,
    stopped after `thresh`), so those cuts are not landed and VTHH stays 0.787 V.
- **frozen_noise** (the project's row on case 1 of the second review, at most 63 e). First cut: 63.4 e at
  ff_hot (60.0 tt, 58.4 ss_cold; 69.4 e at ss_hot once that corner was locked); REF's sample of the CSA's
  low-frequency noise dominates.
  - Attempt 1 (C11, C12: the Krummenacher tail 25 -> 50 nA and a 0.75 um^2 mirror; `jitter`): 49.7 e (tt),
    49.3 e (ss_cold), 52.1 e (ff_hot), 59.1 e (ss_hot): met.
  - Brute force (`make frozen`: the CSA's input-referred `.noise` spectrum injected at IN as seeded tones,
    20 mismatch samples a corner, each run without and with the noise, one correction each, the threshold
    measured as in thresh). The figure is the spread of the difference, with its 90% interval, beside
    REF's own `.noise` over the peak gain, which leaves out the preamplifier's stored part of thr_noise_e:

    | corner | brute force, spread | 90% interval | REF's `.noise` | thr_noise_e (`jitter`) | mean shift |
    |---|---|---|---|---|---|
    | tt | 50.7 e | 40.2 to 69.4 e | 47.2 e | 49.7 e | +25.5 e |
    | ss_cold | 55.0 e | 43.6 to 75.3 e | 47.0 e | 49.3 e | +29.2 e |
    | ff_hot | 49.9 e | 39.6 to 68.3 e | 47.9 e | 52.1 e | +19.6 e |
    | ss_hot | 61.9 e | 49.1 to 84.8 e | 55.0 e | 59.1 e | +35.0 e |

    The `.noise` estimate of REF lies inside every interval, 4 to 15% under the brute-force spread; with the
    preamplifier's stored part added (22 e at ss_hot), the brute force at ss_hot would read ~66 e against the
    row's 63 e. The noisy runs also read 20 to 35 e higher on average (1.8 to 2.5 standard errors at each
    corner), not explained yet. It is not the solver: the same runs with the injected current scaled to
    zero (`noise_gain=0`, tt, 2 samples) differ by -5.2 and +3.9 e.
- **hold_ref** (the project's row on case 3 of the second review): met after D29 (-0.36 mV/ms at ff_hot, drawn
  core); the hold-end check `holdend` reads -3.8 e after 91 us at ff_hot.
- **azhit_ref** (the project's row on case 2 of the second review): met at every corner in the CI run of this
  change, after VBL moved to 0.45 V (D27); the attempts before it follow.
  - Attempt 1 (no GAP): -1.6 mV at tt (B9).
  - Attempt 2 (GAP of 16 clocks; CI run): 0.02 mV (tt), -1.63 mV (ss_cold), +0.49 mV (ff_hot).
