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
and a reset test (`logic`). It goes through the kit's stock OpenROAD flow (ORFS, sky130hd), and `pixel_cells`
simulates its routed netlist as kit cells with the analog blocks (outside the rows, because the kit cells
fail at ss_cold); every bench with rows runs the RTL inside ngspice through d_cosim (Icarus). A real-number SystemVerilog model of the macro takes its parameters from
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
| `blocks/gempix_seq.spice`, `blocks/gempix_seq_cosim.spice` | the two definitions of gempix_seq: routed kit cells (generated, `make seq-netlist`) for `pixel_cells`, the RTL in d_cosim for the rest |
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
LVS and the core's own dispersion). `.noise` rows are estimates, because ngspice's devices are silent in
transient. The combined dispersion beside thr_disp adds the noise a correction freezes (thr_noise_e, a
`.noise` estimate) in quadrature; it is an estimate, not a row.
<!-- results begin -->
Figures from `signoff run on both configurations in .ci/run (clean clone of 8478d88, 2026-12-21)`; statuses are the sign-off's. Generated by `scripts/results_table.py`
from each run's `spec/values.csv` and `spec/table.md`.

| row | tt | ss_cold | ff_hot | ss_hot | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|
| thr_disp | 27.28 | 38.35 | 33.18 |  | <= 80 | e | core extracted, rest schematic | met on the schematic |
| thr_disp with frozen noise | 53.05 | 58.11 | 57.68 |  | (80) | e | estimate | sqrt(thr_disp^2 + thr_noise_e^2), not a row |
| thr_disp_stretch | 27.28 | 38.35 | 33.18 |  | <= 40 | e | core extracted, rest schematic | met on the schematic (stretch) |
| thr_mean | 1419 | 1733 | 1258 |  | >= 1200 and <= 1800 | e | core extracted, rest schematic | met on the schematic |
| thr_raw | 649.2 | 767.6 | 547.4 |  | printed | e | core extracted, rest schematic | measured on the schematic (stretch) |
| enc | 173.1 | 165.7 | 177.3 | 194.7 | <= 200 | e | estimate | met on the schematic |
| jitter | 138.2 | 130.9 | 144.9 | 159 | <= 150 | ps | estimate, core extracted | missed on the schematic |
| jitter_stretch | 138.2 | 130.9 | 144.9 | 159 | <= 60 | ps | estimate, core extracted | missed on the schematic (stretch) |
| tot_inl | 1.115 | 1.058 | 1.701 | 1.556 | <= 5 | % | schematic | met on the schematic |
| tot_lin_tr | 2.561 | 0.1764 | 4.44 | 0.9304 | <= 5 | % | core extracted, rest schematic | met on the schematic |
| swing | 2.295 | 1.663 | 1.205 | 2.593 | <= 5 | % | core extracted, rest schematic | met on the schematic |
| model_tot4 | 2.011 | 0.7647 | 2.75 | 1.618 | <= 5 | % | schematic | met on the schematic |
| function_tt | 1 |  |  |  | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| function | 1 | 1 | 1 | 1 | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| wakeup | 3.187 | 3.187 | 3.187 | 3.187 | <= 5 | us | core extracted, rest schematic | met on the schematic |
| p_active | 81.72 |  |  |  | <= 100 | uW | core extracted, rest schematic | met on the schematic |
| ipd | 4.563 | 4.496 | 6.728 | 5.155 | <= 200 | nA | core extracted, rest schematic | met on the schematic |
| csa_pm | 75.15 | 72.01 | 78.05 | 73.35 | >= 60 | deg | schematic | met on the schematic |
| logic_failures | 0 |  |  |  | <= 0 |  | extracted | met |
| logic_unknown | 0 |  |  |  | <= 0 |  | extracted | met |
| flow_setup | 5.322 |  |  |  | >= 0 | ns | extracted | met |
| flow_hold | 0.1153 |  |  |  | >= 0 | ns | extracted | met |
| flow_drc | 0 |  |  |  | <= 0 |  | extracted | met |
| azhit_function | 1 | 1 | 1 | 1 | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| azhit_wakeup | 4.912 | 4.912 | 4.912 | 4.912 | <= 5 | us | core extracted, rest schematic | met on the schematic |
| frozen_noise | 45.49 | 43.65 | 47.19 | 52.92 | <= 63 | e | estimate, core extracted | met on the schematic |
| hold_ref | 0.2 | 0.04 | 0.24 | -0.38 | >= -1 and <= 1 | mV/ms | core extracted, rest schematic | met on the schematic |
| azhit_ref | -50.31 | -5.916 | -71.23 | 119.6 | >= -200 and <= 200 | uV | core extracted, rest schematic | met on the schematic |
| hold_end |  |  | 2.558 |  | >= -20 and <= 20 | e | core extracted, rest schematic | met on the schematic |
| undershoot | -0.1074 | -0.02575 | -0.02574 | -0.1193 | >= -3 and <= 3 | mV | core extracted, rest schematic | met on the schematic |
| nearthr_single | 3 | 3 | 3 | 3 | >= 3 and <= 3 |  | core extracted, rest schematic | met on the schematic |
| nearthr_retrigger | 0 | 0 | 0 | 0 | >= 0 and <= 0 |  | core extracted, rest schematic | met on the schematic |
| refresh_ready_edge | 0 | 0 | 0 | 0 | >= 0 and <= 0 |  | core extracted, rest schematic | met on the schematic |
| refresh_across | 1 | 1 | 1 | 1 | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| refresh_cut | -0.05679 | -0.04603 | -0.07383 | -0.04721 | >= -2 and <= 2 | ns | core extracted, rest schematic | met on the schematic |
| refresh_start | 453.6 | 475.4 | 457.7 | 476.5 | >= 0 | ns | core extracted, rest schematic | met on the schematic |
| refresh_thr | -0.1773 | -2.028 | 1.59 | 2.8 | >= -40 and <= 40 | e | core extracted, rest schematic | met on the schematic |
| azhit_cases | 6 | 6 | 6 | 6 | >= 6 and <= 6 |  | core extracted, rest schematic | met on the schematic |
| core_thr_disp | 0.2416 |  |  |  | <= 0.6 | mV | core extracted, rest schematic | met |
<!-- results end -->

The core's own row (core_thr_disp, 40 samples) runs at tt alone, the locked row naming no other corner;
`signoff sim` of `dcore` at ss_cold and ff_hot gave 0.247 and 0.448 mV. The mismatch rows run only at the
corners they name, so the threshold rows have no ss_hot column. The datasheet (doc/datasheet.md) gives the
characteristics as min, typ and max with the curves. Crossings outside the locked corners are in `doc/crossings.md`.

## Model

The real-number model (`model/gempix_fe.sv`, SystemVerilog for Icarus) follows the circuit's equations: the
CSA as a charge integrator with two lags, the Krummenacher pair's weak-inversion split and its leakage
mirror as a diode node, a reference filtered in AZ and held, the check and threshold steps, the residual
offset and frozen noise, a comparator with hysteresis and two delays, the hit watch and the output gate.
`model/gempix_pixel.sv` wraps it with the sequencer's own RTL. The command bench `model` takes every
parameter from block simulations at the corner (the CSA with its bias, its `.noise`, and the discriminator
with the drawn core extracted), runs the model over 15 charges from 1 to 8 fC for `tot_inl_pct`, and
compares its ToT at 4 fC with a run of the whole macro on transistors for `tot4_err_pct`. `doc/model.md`
lists the parameters and their extraction. `make model-curve` writes the model's full ToT curve and
threshold scans into `build/model/`.

## Set-up

```
make            # builds the sequencer and the core's layout, runs the pixel bench at typical: ToA and ToT
make logic      # the sequencer's testbench around the model and its reset tests (bench `logic`)
make test       # what CI runs (.ci/run): measurement-code tests, build, `signoff run` on both configurations
make flow       # the sequencer through ORFS under build/flow (~5 min): slack, violations, cells
make seq-netlist  # the same run, then blocks/gempix_seq.spice written afresh (after an RTL change)
make frozen     # brute-force frozen noise over 20 seeds a corner (outside CI)
make crossings  # each block's shortest bench at the crossings of tests/cases/crossings.toml (outside CI)
make results    # after a whole run: the results table above, from its figures
make model-curve  # the model's ToT curve and threshold scans at MODEL_CORNER (default tt), outside CI
make datasheet  # after a whole run: ENC against Cdet, the model's curve, then doc/datasheet.md's plots and tables
```

The project needs the sign-off command `signoff` (installed on the machine, with ngspice 45 built with
d_cosim/Icarus, Icarus Verilog, Magic, netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under
`FLOW_HOME`, and the SKY130 kit under `PDK_ROOT`). `make datasheet` alone needs matplotlib, which it installs
from PyPI into `build/venv`. Each
`signoff run` ends with one verdict line, and only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that every failing item is listed, with its reason and best figure, in `signoff/pending`.
