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
Figures from `signoff run on both configurations in .ci/run (clean clone of 0628917, 2026-12-22)`; statuses are the sign-off's. Generated by `scripts/results_table.py`
from each run's `spec/values.csv` and `spec/table.md`.

| row | tt | ss_cold | ff_hot | ss_hot | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|
| thr_disp | 49.37 | 65.74 | 56.77 | 49.73 | <= 80 | e | core extracted, rest schematic | met on the schematic |
| thr_disp with frozen noise | 70.24 | 81.24 | 76.88 | 75.98 | (80) | e | estimate | sqrt(thr_disp^2 + thr_noise_e^2), not a row |
| thr_disp_stretch | 49.37 | 65.74 | 56.77 | 49.73 | <= 40 | e | core extracted, rest schematic | missed on the schematic (stretch) |
| thr_mean | 1415 | 1540 | 1391 | 1604 | >= 1200 and <= 1800 | e | core extracted, rest schematic | met on the schematic |
| thr_raw | 556.3 | 670.7 | 485.6 | 641 | printed | e | core extracted, rest schematic | measured on the schematic (stretch) |
| enc | 172.4 | 166.4 | 175.8 | 194.3 | <= 200 | e | estimate, core extracted | met on the schematic |
| jitter | 123.2 | 116.9 | 126 | 144.7 | <= 150 | ps | estimate, core extracted | met on the schematic |
| jitter_stretch | 123.2 | 116.9 | 126 | 144.7 | <= 60 | ps | estimate, core extracted | missed on the schematic (stretch) |
| tot_inl | 1.616 | 0.9869 | 1.43 | 1.493 | <= 5 | % | schematic | met on the schematic |
| tot_lin_tr | 4.011 | 1.951 | 4.642 | 3.083 | <= 5 | % | core extracted, rest schematic | met on the schematic |
| swing | 1.098 | 1.282 | 1.554 | 1.218 | <= 5 | % | core extracted, rest schematic | met on the schematic |
| model_tot4 | 3.671 | 1.628 | 3.878 | 2.754 | <= 5 | % | schematic | met on the schematic |
| function_tt | 1 |  |  |  | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| function | 1 | 1 | 1 | 1 | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| wakeup | 3.186 | 3.187 | 3.186 | 3.187 | <= 5 | us | core extracted, rest schematic | met on the schematic |
| p_active | 90.03 |  |  |  | <= 100 | uW | core extracted, rest schematic | met on the schematic |
| ipd | 0.7719 | 0.7729 | 2.577 | 0.5122 | <= 200 | nA | core extracted, rest schematic | met on the schematic |
| csa_pm | 80.07 | 77.05 | 83.09 | 78.75 | >= 60 | deg | core extracted, rest schematic | met on the schematic |
| logic_failures | 0 |  |  |  | <= 0 |  | extracted | met |
| logic_unknown | 0 |  |  |  | <= 0 |  | extracted | met |
| flow_setup | 5.516 |  |  |  | >= 0 | ns | extracted | met |
| flow_hold | 0.5027 |  |  |  | >= 0 | ns | extracted | met |
| flow_drc | 0 |  |  |  | <= 0 |  | extracted | met |
| chk_false_repeat | 9.359e-17 | 1.493e-21 | 2.428e-11 | 8.779e-18 | <= 0.0001 |  | estimate, core extracted | met on the schematic |
| azhit_function | 1 | 1 | 1 | 1 | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| azhit_wakeup | 4.912 | 4.912 | 4.912 | 4.912 | <= 5 | us | core extracted, rest schematic | met on the schematic |
| frozen_noise | 49.96 | 47.74 | 51.85 | 57.44 | <= 63 | e | estimate, core extracted | met on the schematic |
| hold_ref | 0.2 | 0.04 | 0.26 | -0.4 | >= -1 and <= 1 | mV/ms | core extracted, rest schematic | met on the schematic |
| azhit_ref | 0.7601 | -88.26 | -49.23 | -83.32 | >= -200 and <= 200 | uV | core extracted, rest schematic | met on the schematic |
| hold_end |  |  | 2.987 |  | >= -20 and <= 20 | e | core extracted, rest schematic | met on the schematic |
| undershoot | -0.34 | -0.05787 | -0.5785 | -0.09674 | >= -3 and <= 3 | mV | core extracted, rest schematic | met on the schematic |
| nearthr_single | 3 | 3 | 3 | 3 | >= 3 and <= 3 |  | core extracted, rest schematic | met on the schematic |
| nearthr_retrigger | 0 | 0 | 0 | 0 | >= 0 and <= 0 |  | core extracted, rest schematic | met on the schematic |
| refresh_ready_edge | 0 | 0 | 0 | 0 | >= 0 and <= 0 |  | core extracted, rest schematic | met on the schematic |
| refresh_across | 1 | 1 | 1 | 1 | >= 1 and <= 1 |  | core extracted, rest schematic | met on the schematic |
| refresh_cut | -0.06812 | -0.04953 | -0.08756 | -0.05718 | >= -2 and <= 2 | ns | core extracted, rest schematic | met on the schematic |
| refresh_start | 473 | 463.2 | 459.3 | 460.7 | >= 0 | ns | core extracted, rest schematic | met on the schematic |
| refresh_thr | 1.213 | -3.548 | 9.902 | 10.73 | >= -40 and <= 40 | e | core extracted, rest schematic | met on the schematic |
| azhit_cases | 6 | 6 | 6 | 6 | >= 6 and <= 6 |  | core extracted, rest schematic | met on the schematic |
| pdown_gates | 0 | 0 | 0 | 0 | <= 0 |  | core extracted, rest schematic | met on the schematic |
| azpre_cases | 6 | 6 | 6 | 6 | >= 6 and <= 6 |  | core extracted, rest schematic | met on the schematic |
| model_hit_thr | -0.538 | 1.261 | 1.868 | 3.723 | >= -5 and <= 5 | % | schematic | met on the schematic |
| azlate_cases | 12 |  |  |  | <= 0 |  | core extracted, rest schematic | missed on the schematic |
| hw_trip_quiet | 10 | 7.197 | 12.36 |  | >= 7 | mV | core extracted, rest schematic | met on the schematic |
| hw_trip_catch | 24.51 | 22.16 | 26.88 |  | <= 3.3 | mV | core extracted, rest schematic | missed on the schematic |
| core_thr_disp | 0.2826 | 0.2382 | 0.4388 |  | <= 0.6 | mV | core extracted, rest schematic | met |
<!-- results end -->

The mismatch rows run only at the corners they name: the threshold rows at all four, the core's own row
at tt, ss_cold and ff_hot. The datasheet (doc/datasheet.md) gives the characteristics as min, typ and max
with the curves. Crossings outside the locked corners are in `doc/crossings.md`.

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

The project needs the sign-off command `signoff` (installed on the machine, with ngspice 45 built with
d_cosim/Icarus, Icarus Verilog, Magic, netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under
`FLOW_HOME`, and the SKY130 kit under `PDK_ROOT`). `make datasheet` alone needs matplotlib, which it installs
from PyPI into `build/venv`. Each
`signoff run` ends with one verdict line, and only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that every failing item is listed, with its reason and best figure, in `signoff/pending`.
