# gempix: block interfaces and sequence (first cut)

The contract between the blocks. The plan is the architecture plan; this file records where the first cut
departs from it and why (the second review of the plan, cases 1 to 3), and fixes the nets between blocks.

## Supplies and levels
- VDDA/VSSA: analog, 1.7 to 1.9 V. VDDD/VSSD: the sequencer's supply, same voltage as VDDA at every corner.
- Logic controls (BIAS_EN, RST, AZ, AZI, CHK, THR, READY) arrive from the sequencer through kit buffers
  (sky130_fd_sc_hd__buf_2 on VDDD): 0 / VDDD levels, real edges. Each block makes its own complements with
  local inverters on VDDA.
- DCHK leaves the discriminator on VDDA levels and enters the sequencer through a kit buffer on VDDD.
- The sequencer has two definitions of one subcircuit, gempix_seq, and each bench includes one. The routed
  netlist as kit cells (`blocks/gempix_seq.spice`, generated from the flow's run) serves `pixel`; its ports
  are buffered by buf_2 on both sides. The RTL through d_cosim (`blocks/gempix_seq_cosim.spice`, buf_1 on
  DCHK and buf_2 on the outputs) serves the longer benches, whose clock is a sine.

## Bias distribution (gempix_bias outputs, voltage mode)
| net | meaning | OFF (BIAS_EN low) |
|---|---|---|
| VBP | gate of the PMOS unit source: pfet_01v8 W=1 L=4 from VDDA carries 1 uA | VDDA |
| VCP | gate of PMOS cascodes; about VDDA - 0.95 V at tt (no block uses it in this cut: the CSA's PMOS cascode sits on VBP, see below) | VDDA |
| VBN | gate of the NMOS unit sink: nfet_01v8 W=0.5 L=4 to VSSA carries 1 uA under a W=2 L=0.5 cascode at VCN | VSSA |
| VCN | gate of NMOS cascodes; about 0.80 V at tt | VSSA |
| VBK | gate of the Krummenacher tail unit: pfet_01v8 W=1 L=8 from VDDA carries 25 nA | VDDA |

A block scales a source by putting unit devices side by side as separate instances. One device of n times
the width does not carry n units' current in this kit: a pfet W=15 L=4 falls in another model bin and gives
9.3 uA for 15 units, a pfet W=10 L=8 about a third of ten units (narrow-width effect of the W=1 unit).
The CSA's PMOS cascode (W=4 L=0.25) has its gate on VBP: with VCP at VDDA - 0.95 V this kit's pfets left the
fold source in triode (doc/failures.md, C2). IREF is 1 uA sourced into the pin from a
kit pfet on VDDA through the column line (10 kOhm, 1 pF). In OFF a series switch opens IREF, so the column
source goes into compliance and the pin is never clamped. Bias budget 2 uA including IREF (1.94 uA at tt).

## Ports
| cell | ports, in order |
|---|---|
| gempix_csa | IN INJ OUT FB VBL RST BIAS_EN VBP VCP VBN VCN VBK VDDA VSSA |
| gempix_disc | INP OUT DCHK AZ AZI CHK THR READY VTHL VTHH BIAS_EN VBP VBN VCP VCN VDDA VSSA |
| gempix_bias | IREF BIAS_EN VBP VCP VBN VCN VBK VDDA VSSA |
| gempix_seq | CLK RST_N EN DCHK BIAS_EN RST AZ AZI CHK THR READY VDDD VSSD |
| gempix_pixel | IN INJ DOUT READY EN CLK RST_N IREF VBL VTHL VTHH VDDA VSSA VDDD VSSD |

- CSA: OUT is csa_out; FB is Cf's output plate and the Krummenacher pair's sense input, tied to OUT at the top
  level. Electrons are collected: a hit takes charge out of IN and OUT rises. OFF (BIAS_EN low): RST closed
  across Cf, OUT clamped to VSSA (carries the sensor leakage), every bias gate at a rail.
- Disc: INP is csa_out. OUT is DOUT, DCHK through the output gate. DCHK is the comparator's own decision
  before the gate (high when INP is above the reference), low in OFF and while the hit watch's latch is
  set; the sequencer reads it. VBN, VCP and
  VCN are not used inside the discriminator (see below).

## Discriminator's correction (departure from the plan: review cases 1 and 2)
- **Input tied to the reference while AZI is high (case 1).** The preamp's signal input G is switched: while
  AZI is high it is tied to the reference node REF (both preamp inputs on one node) and disconnected from INP;
  when AZI falls, G goes to INP. So the difference stored on Cs when AZ falls is the preamp's own offset, not
  one unfiltered sample of csa_out; only REF's filtered sample of csa_out is frozen.
- **Reference.** REF follows INP through a res_high_po resistor (1 MOhm in segments of 100, 400, 400 and
  100 kOhm, taps NR1 to NR3) and the switch S (tau about
  0.28 us at tt), with a bypass across the resistor while all controls have been low for more than ~60 ns
  (OFF, WAIT and GAP, where REF travels from VSSA to the baseline or back from a hit). The bypass runs
  through 25 kOhm, so that REF's ~250 fF never hangs on csa_out directly. S is driven like the Cs switches:
  REF holds from the instant AZ falls, on Ch + Cth_up + Cth_dn + parasitics (~250 fF).
- **Window before AZ.** A second timer in the control leaf sets W once all controls have been low for ~0.6
  (ff_hot) to ~1.3 us (ss_cold), after csa_out has settled from RST's release. W opens the bypass and arms
  the hit watch, so the last 0.4 to 1 us of WAIT is filtered and watched like AZ: a hit just before AZ rises
  no longer reaches REF whole (third review, G2). E, the timer's node, is held high in OFF, so every wake-up
  starts the window afresh. GAP (16 clocks) ends before W, so there the bypass stays closed until AZ.
- **Closed through WAIT.** The Cs switches (A to X, B to VBN) and the input switch (G on REF) are closed in
  OFF, WAIT and AZ, so nothing switches on A, B or G when AZ rises (doc/failures.md, D10).
- **Threshold and check capacitors (case 2).** PU, the bottom plate of Cth_up (two units on REF) and of XCB
  (one Cs unit on B), goes VTHL -> VTHH when THR rises: REF rises by s_up ~ 5.9 mV at tt and B by ~15 mV,
  which the input needs another 1.4 mV (ss_cold) to 2.3 mV (ff_hot) to overcome. PD, the bottom plate of
  Cth_dn (four units on REF), goes VTHH -> VTHL when CHK rises and lowers REF by 2 s_up, where a good
  correction must read DCHK high (doc/failures.md D36, D37).
- **Levels.** VBL 0.45 V (tail headroom of the preamplifier at ss_cold, doc/failures.md D27), VTHL 0.70 V, VTHH 0.787 V (benches; the chip's DACs set them; VTHH centres the threshold for 1 ns hits between tt and ff_hot, the lowest, and ss_hot, the highest; 1415 e at tt, nominal).
- **Output gate.** DOUT is DCHK and GE, where GE is a latch that takes READY only while DCHK is low. The
  gate therefore opens and closes only between pulses: a hit whose pulse spans READY's rise gives no DOUT
  edge, and one that spans READY's fall keeps its whole pulse.
- **Hysteresis.** The sink that pulls X down while fired is armed only while THR or READY is high. In AZ an
  active sink would be stored into X's balance, and in CHK it would hold a noisy DCHK high.
- **Quiet bias lines.** No switching node of the discriminator loads VBP, VBN, VCN or VBK. The control leaf
  makes one local NMOS diode, VBZ, fed by one VBP unit and held by ~200 fF of MIM. It is the level B is reset
  to in AZ (B's charge lands there when its switch closes), and the gate of the hysteresis sink, the bypass
  timers' sinks, the decision pull-up's feed and the hit watch's feed. The VBP unit's gate is static and its
  drain sees only the copy's small, fast-settling kicks. Cost: ~1.2 uA, and ~1.8 uA for the whole leaf in
  READY at tt.
- **Hit watch (F9).** A hit during AZ leaves REF high by (A/tau) exp(-T/tau) for a hit of area A on
  csa_out, T before AZ's end (tau ~0.28 us). The check sees only errors above its margin over the trip
  (~9-10.5 mV, ~1000-1300 e), and no check step near 40 e (0.38 mV) stands clear of csa_out's noise
  (1.7 mV rms). So a comparator in the control leaf watches the reference filter itself: it compares NR1
  (100 kOhm from csa_out) with NR3 (100 kOhm from REF) and, while AZ or W is high, sets a latch once NR1
  rises ~17 mV (tt) to ~19 mV (ss_hot) above NR3 (static trip, nominal). The latch holds DCHK low, so the
  check fails and the sequencer repeats the correction; the bypass clears it in OFF, WAIT and GAP. Its input
  gates float while READY is high, so they take no current from csa_out during a hit. The watch is powered
  only while it can act: its tail mirrors VBW, a PMOS diode of its own fed from VBZ through a switch that is
  on while F, AZ or AZI is high (WAIT, AZ, GAP after its first ~60 ns), so nothing on a shared line switches
  with it. Cost: ~4.6 uA while on, ~5 nA in READY.
- A hit's lift on NR1 - NR3 is a pulse, and the watch needs more than its static trip to catch one. Late in
  AZ (0.1 to 0.5 us before its end) the nominal watch first caught 0.8 fC at tt and 1 fC at ss_hot
  (`azlate`), and smaller hits there leave the threshold up to +351 e (tt) and +471 e (ss_hot) high until
  the next correction. Under mismatch its static trip spreads by 4.5 mV rms (`hwtrip`, 40 samples). Both
  are open (design failures, D32).

## Sequence (40 MHz CLK; counts are first-cut)
| phase | clocks | outputs |
|---|---|---|
| OFF | - | BIAS_EN 0, RST 1, AZ 0, AZI 0, CHK 0, THR 0, READY 0 |
| WAIT | 64 (RST 1 for the first 16) | BIAS_EN 1; the bias outputs need 1.0 to 1.7 us to settle within 0.1 mV |
| AZ | 32 | AZ 1, AZI 1 (0.8 us: 2.8 time constants of REF's filter, which starts on csa_out) |
| release | 1 | AZ falls on a rising edge, AZI on the next falling edge, CHK rises on the next rising edge |
| CHK | 20 | DCHK (synchronised) sampled at the end: 1 -> THR; 0 -> CHK falls, GAP, AZ again (repeat) |
| GAP | 16 | after a failed check: every output low but BIAS_EN, so the bypass F brings REF back onto csa_out, and csa_out absorbs REF's charge before AZ |
| THR | 8 | CHK falls, THR rises half a clock later; then READY |
| READY | 4096 (N_HOLD) | READY 1; at the end of the hold READY falls (refresh, case 3) |
| refresh | 3 or more, then GAP | THR stays high until DCHK (synchronised) has been seen low with READY already low, then THR falls, GAP (16 clocks, so the reference tracks csa_out's return after a pulse fast) and AZ again |

EN low (or RST_N low) returns every output to OFF at once, from any state, through the asynchronous reset
of the synchroniser. EN high again is taken on the second rising edge and the sequence restarts at WAIT on
the third.
The hold length N_HOLD is a parameter of `rtl/gempix_seq.sv` (4096 in the product). `make rtl` also
builds a copy with a 400-clock hold (`build/rtl/gempix_seq_hold400.vvp`), which `benches/refresh.sp` runs
through its own `gempix_seq_rtl` subcircuit to reach a refresh.
Wake-up is 127 clocks from the first rising edge after EN (3.18 to 3.2 us from EN); one repeat adds 69
clocks (4.9 us in all). READY stays high exactly N_HOLD clocks: the hold is counted on the clock's falling
edges by a ripple counter, and its end reaches the phase logic before the next rising edge (see below).

## Sequencer clocks
The sequencer runs on three gated copies of CLK, so that READY, where the macro spends 98% of its time,
clocks only a ripple counter.

| clock | gate | runs in | clocks |
|---|---|---|---|
| clk_sync | CLK and not run_q (and2b) | OFF, until EN is taken | the EN synchroniser: en_q1, run_n on rising edges, run_q on the falling edge after |
| clk_main | CLK and run_q and (hold_done or not hold_q) (o211a) | WAIT to THR, the rising edge that starts READY, refresh, GAP | phase state and counter, the rising-edge outputs, the DCHK synchroniser; azi, thr and hold_q on falling edges |
| clk_hold | not CLK and READY (nor2b) | READY | the hold counter's first stage, on CLK's falling edges |

- Each gate's enable changes only while the gate holds its output off. run_q and hold_q change just after
  a falling edge, READY just after a rising edge. The kit's latch-based clock gate (dlclkp) was not used:
  its clock pin costs 26 fJ a cycle while disabled, as much as two thirds of a flop.
- hold_q is set on the falling edge after READY rises and stops clk_main. The hold counter is an up-counter
  of HOLD_BITS = ceil(log2(N_HOLD)) stages, loaded with 2^HOLD_BITS - N_HOLD while READY is low, each stage
  clocked by the fall of the one before. hold_done samples the stages above the third when the third falls
  and opens clk_main's gate itself, so clk_main's next rising edge ends READY. hold_q is cleared on the
  falling edge after, and hold_done is held in reset while READY is low or hold_q is clear.
- Timing for the flow: hold_done must reach clk_main's gate within the low half of the clock after the
  N_HOLD-th falling edge. That path is the hold gate, four clock-to-output delays (stages 0 to 2 and
  hold_done) and the delay cells that hold repair put in the ripple, not the whole ripple (6.56 ns of slack
  at the slow corner, OpenSTA on the routed netlist). In flow/gempix_seq.sdc each ripple stage's clock pin
  carries a clock generated from CLK (setup, recovery, the paths to and from CLK) and a local clock (the
  hold checks inside the counter), and the gates' enables are timed as data checks moved to the next edge.
  OpenSTA times no path through a reset pin, so the resets' assertions are left untimed; they happen
  while their clocks are stopped or CLK is low.
- Synthesis defines GEMPIX_KIT_CELLS: the three gates are then the kit's cells (and2b_1, o211a_1, nor2b_1)
  and stay whole; without it they are continuous assignments, which Icarus and the d_cosim benches use.
  The phase state keeps its binary encoding (fsm_encoding "none"): one-hot would add five flops on clk_main.
- The outputs follow the phase table clock for clock as before: `logic` checks them on every clock edge,
  and `pixel`, `refresh` and `azhit` at tt (signoff sim, schematic) print the same figures as with the
  first cut's sequencer (wake-up 3.187 us, 4.912 us with one repeat; az_after_ns 453.6).

### Clock power by the kit's Liberty
Estimate from sky130_fd_sc_hd tt_025C_1v80 (internal energy at the smallest slew and load, plus C V^2 of
the pins at 1.8 V, wires left out), per 40 MHz cycle. Yosys maps the RTL to 37 flops: 20 dfrtp, 16 dfrtn
and 1 dfstp (rst). The measured figure comes from the kit-cell sequencer in `pixel`.

| part | READY | OFF |
|---|---|---|
| CLK inputs of the three gates (5.6 fF) | 18.0 fJ | 18.0 fJ |
| the enabled gate's switching and the clock pins it drives | 16.9 fJ (nor2b, one pin) | 36.5 fJ (and2b, three pins) |
| flop clock pins, internal, and the ripple stages' pins | 94.0 fJ: stage 0 at 40 MHz, stages 1 to 11 at 20 MHz and down, hold_done at 5 MHz | 123.4 fJ: en_q1, run_n, run_q |
| clock network | 128.9 fJ, 5.2 uW (4.4 uW without the CLK inputs) | 178.1 fJ, 7.1 uW |
| hold counter's Q, inverter and D nodes | 93.0 fJ, 3.7 uW | none |
| total | 8.9 uW | 7.1 uW |

The first cut clocked 28 flops on CLK in every state, 46 uW of clock pins alone in READY (second review,
F10). Here WAIT to THR and each refresh clock 21 flops on clk_main, ~40 uW, for 127 and at least 80
clocks; a refresh every 4096 clocks adds ~0.8 uW on average. A ripple counter's clock energy is about twice
its first stage's, whatever its length, so a hold counted in 40 MHz clocks costs at least ~3.3 uW of flop
clock pins with the kit's flops. The 5 uW budget for the clocked logic is therefore met by neither the
clock network with its input pins nor the whole logic (logic_power in signoff/pending).

`seqpower` (signoff sim, tt, with the o211a main gate) simulates the cells that READY and OFF clock,
hand-netlisted from the kit's SPICE and driven from kit clock buffers: 4.35 uW in READY and 3.75 uW in OFF
from the cells' own supply, and 0.61 and 0.59 uW into their CLK inputs, ~4.96 and ~4.34 uW in all, 56% and
61% of the 8.9 and 7.1 uW by the Liberty. The gap is capacitance, not the transistors: the kit's plain cell
netlists, which `seqpower` and `pixel` simulate, give their transistors no junction areas or perimeters
(no ad, as, pd, ps) and carry no internal wire capacitance, and the routed netlist carries no wire loads,
so every switched node lacks much of its capacitance. The Liberty, characterised on the cells' extracted
layouts, counts it, so the estimate above is the better guide to the logic's power in READY and in OFF.
The routed sequencer in `pixel` draws more in READY than `seqpower` (8.96 uW at tt, 3.98 uW in OFF; low
for the same reason), because hold repair put delay cells on the ripple stages (design failures, B19);
seqpower and the Liberty estimate leave them out.
