# gempix: the real-number model

`model/gempix_fe.sv` models the analog front end in real numbers, one step of 0.1 ns at a time, and
`model/gempix_pixel.sv` connects it to the sequencer's RTL (`rtl/gempix_seq.sv`) as the macro does. Icarus
compiles both with `-g2012 -Wall` and no warning. The model's ports are those of the macro (`gempix_pixel`:
`clk`, `rst_n`, `en`, `i_in` in amperes, `dout`, `ready`) and of the sequencer's phases (`gempix_fe`:
`bias_en`, `rst`, `az`, `azi`, `chk`, `thr`, `ready`, `i_in`; out `dout`, `dchk`, `csa_out` in volts).

## Equations

- **CSA.** A hit's charge reaches the feedback capacitance through two equal lags (T_RISE), and csa_out is
  V_BASE + GAIN times that charge. The Krummenacher pair splits I_TAIL as a weak-inversion pair,
  I_K2 = I_TAIL / (1 + exp(-(v + V_REST) / V_PAIR)), where V_REST balances I_LEAK at rest. K2 feeds IN and
  K1 feeds the leakage mirror, whose output moves towards K1's current at a rate in proportion to itself
  (a diode node charged by K1, time constant T_MIRROR at its rest current). The mirror's lag after a pulse
  gives the undershoot of failure C10.
- **Reference.** In OFF, WAIT and GAP (every control low for T_BYPASS) REF is csa_out. In AZ it follows
  csa_out through T_REF, and from AZ's fall it holds. The hit watch sets while AZ is high and csa_out runs
  more than V_WATCH above REF, holds DCHK low, and clears with the bypass.
- **Comparator.** It decides while AZI is low and trips at REF + V_OFFSET + the pixel's own offset (one draw
  of SIGMA_OFFSET) + the frozen noise of the last correction (one draw of SIGMA_FROZEN at each AZ fall),
  lowered by V_CHECK in CHK, lifted by V_STEP in THR and READY, and lowered by V_HYST while fired in THR or
  READY. The decision sees csa_out less that trip through one pole, T_POLE, the push-pull node's: near the
  threshold a hit's pulse stays above the trip for a few tens of ns, and the pole's output must still
  turn positive, so a 1 ns hit needs more charge than a slow ramp's trip. DCHK follows each change of the
  decision after T_DELAY_RISE or T_DELAY_FALL, and a rise that has started is never cut short.
- **Output gate.** A latch takes READY only while DCHK is low, and DOUT is DCHK and that latch, so a pulse
  in progress is kept whole.
- **Noise.** csa_out carries a seeded noise of V_NOISE rms with a correlation time T_NOISE.

A failed check can be had as on the transistors: a hit in AZ (the watch, or REF left high), or V_OFFSET
above V_CHECK on `gempix_pixel`, which fails every check.

## Parameters and their extraction

The bench `model` (`scripts/model_bench.py`) runs at each corner and passes the parameters to the model as
defparams. The defaults in `gempix_fe.sv` are its extraction at tt in the CI run of 952eab9, rounded;
the logic bench runs the model on them.

| parameter | unit | default (tt) | from |
|---|---|---|---|
| GAIN | V/C | 6.32e13 | fit: the CSA's 4 fC peak (first estimate: the 1 fC peak over the charge not yet returned) |
| T_RISE | s | 1.57e-9 | the CSA's 4 fC rise, 10 to 90%, over 3.36 |
| I_TAIL | A | 35.5e-9 | fit: the CSA's 8 fC slope between 80% and 50% of its height, plus I_LEAK |
| V_PAIR | V | 46.8e-3 | fit: the CSA's 1 fC fall from 80% to 20% |
| T_MIRROR | s | 25.9e-9 | fit: the CSA's undershoot after 4 fC |
| V_BASE | V | 0.468 | the CSA's baseline |
| I_LEAK | A | 5e-9 | the benches' leakage |
| V_NOISE | V | 1.69e-3 | `.noise` of the CSA's output, 1 kHz to 10 GHz (an estimate) |
| T_NOISE | s | 11.8e-9 | the CSA's peaking time at 1 fC |
| V_STEP | V | 6.26e-3 | the discriminator: the trip's rise in THR (REF's lift and B's step together) |
| V_OFFSET | V | 3.91e-3 | the discriminator: the trip after THR less V_STEP |
| V_CHECK | V | 15.6e-3 | the discriminator: V_OFFSET less the trip in CHK |
| V_HYST | V | 4.88e-3 | the discriminator: rising trip less falling trip on a 20 mV/us ramp |
| T_POLE | s | 11.8e-9 | the discriminator fed the CSA's near-threshold pulse, scaled by a bisection on its peak: the pole that makes the model CSA's own pulse of that charge fire at the same peak |
| T_DELAY_RISE, T_DELAY_FALL | s | 12.3e-9, 13.9e-9 | the discriminator fed the CSA's own 4 fC pulse, less the pole's own lag there |
| SIGMA_OFFSET | V | 0.25e-3 | not extracted: the drawn core's spread at tt (`dcore`, 39 samples) |
| SIGMA_FROZEN | V | 0.45e-3 | not extracted: about 45 e of frozen noise at tt (`jitter`, thr_noise_e) |
| T_REF, T_BYPASS, V_WATCH | s, s, V | 0.28e-6, 60e-9, 22e-3 | the design's values (doc/interfaces.md) |

The CSA's four fitted parameters are scaled in turn by the ratio of the figure each sets most, up to
twelve rounds, until every figure lies within 1% (csa_fit_err_pct is printed). The discriminator's levels
come from slow ramps (20 mV/us, each corrected by its pole and delay), with the drawn core extracted.
T_POLE is fitted on the model CSA's own near-threshold pulse rather than on the block's, because the model's
small pulses fall faster than the block's in their first 30 ns, and near the threshold that difference
decides whether a hit fires; the pole therefore carries that error of the CSA model too. The bench
also runs the whole macro, sequencer included, with one 4 fC hit after READY: tot4_err_pct is the
magnitude of the model's ToT at 4 fC against that run's, in %. The macro's ToT runs from DOUT's first rise
to its last fall, so a pulse broken in two reads as its span (tot4_tr_pulses is printed beside it). The same run then
finds the macro's threshold for 1 ns hits by bisection (nine hits, 300 to 3700 e), and the model's own
comes from a silent sweep in 10 e steps: thr_hit_err_pct is the model's against the macro's, in %. The
model's sweeps run with noise and offset spread off, because the transistors' transient is silent too.

## Figures

The CI run of 0628917 (`signoff run`, drawn core extracted, the other blocks schematic), one bench run a
corner, all four from the same code:

| figure | tt | ss_cold | ff_hot | ss_hot | limit |
|---|---|---|---|---|---|
| tot_inl_pct | 1.62 | 0.99 | 1.43 | 1.49 | 5 |
| tot4_err_pct | 3.67 | 1.63 | 3.88 | 2.75 | 5 |
| thr_hit_err_pct | -0.54 | 1.26 | 1.87 | 3.72 | 5 (project row) |
| model ToT at 1 / 4 / 8 fC (ns) | 112.2 / 204.1 / 335.0 | 108.5 / 203.3 / 333.6 | 103.4 / 197.8 / 331.2 | 138.7 / 234.2 / 364.5 | |
| macro ToT at 4 fC (ns) | 196.9 | 200.0 | 190.4 | 227.9 | |
| macro / model threshold for 1 ns hits (e) | 1406 / 1398 | 1538 / 1558 | 1372 / 1398 | 1598 / 1658 | |
| csa_fit_err_pct | 0.15 | 0.98 | 0.67 | 0.73 | |
| gain_uv_per_e | 10.13 | 8.64 | 11.94 | 8.61 | |
| i_dis_na | 30.5 | 30.1 | 31.0 | 29.4 | |
| thr_e (the discriminator's slow-ramp trip over the fitted gain) | 1004 | 1149 | 1008 | 1183 | |
| t_pole_ns | 11.8 | 10.9 | 10.8 | 15.3 | |
| t_delay_rise_ns / t_delay_fall_ns | 12.3 / 13.9 | 13.2 / 13.4 | 11.9 / 13.8 | 13.7 / 16.9 | |

## Planted fault

`tests/faults/pixel_tail_bias.patch` ties the CSA's Krummenacher tail gate to VBP in the macro's top level.
The blocks' runs do not include the top level, so the model keeps its parameters while the macro's pulses
shrink. Applied to a copy of the tree, `signoff sim signoff/gempix.toml model --corner C` failed the row
model_tot4 at every corner:

| corner | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| tot4_err_pct | 1526 | 879 | 427 | 1001 |
| macro ToT at 4 fC (ns) | 9.0 | 14.8 | 27.6 (two pulses) | 15.4 |
| model ToT at 4 fC (ns) | 146.2 | 144.9 | 145.7 | 169.3 |

## Limits

- The discriminator's delays are taken at 4 fC. At 1 fC the transistors' falling edge comes later (their
  ToT is 84 ns at tt against the model's 77 ns), and at 8 fC sooner.
- The gain is fitted at 4 fC. The CSA's 8 fC peak lies 1.8% below eight times its 1 fC peak (the bench's
  CSA run at tt), which the model leaves out, so its 8 fC ToT runs long.
- SIGMA_OFFSET and SIGMA_FROZEN come from the mismatch and noise rows at tt, not from the corner.
- The comparator has one pole and two delays. Its pole is fitted on one near-threshold pulse shape, so
  the model's threshold for 1 ns hits follows the macro's (row model_hit_thr, within 5%), while its time
  walk at other charges is only as good as that single pole. Before the pole, a comparator with inertial
  delays alone fired 5 to 13% below the macro's threshold for hits (CI run of b0bb8a1).
