* gempix_disc_ctl: switch drives, reference filter and hit watch, local bias copies, hysteresis current and
* output gate of the gempix discriminator

* Local logic on VDDA from the kit-buffered controls. Logic gates use L = 0.5 unless noted: a minimum nfet
* leaks ~18 nA when off at ff_hot, and ~20 gates would take ~190 nA in OFF. Switch drivers of the
* charge-cancelled switches use L = 0.25 for clean edges at the dummies.
* MOS junctions: ad = as = W * 0.29, pd = ps = 2 * (W + 0.29).

* ---- LOGIC CELLS
* inverter: minimum nfet, pfet twice as wide for about equal edges
.subckt gempix_disc_inv A Y VP VN wn=0.42 wp=0.84 lenn=0.5 lenp=0.5
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gempix_disc_inv

* NAND2: series nfets twice the minimum width, so it pulls down about like the inverter
.subckt gempix_disc_nand2 A B Y VP VN wn=0.84 wp=0.84 lg=0.5
XN1 Y A M VN sky130_fd_pr__nfet_01v8 w={wn} l={lg} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2 M B VN VN sky130_fd_pr__nfet_01v8 w={wn} l={lg} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP1 Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l={lg} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP2 Y B VP VP sky130_fd_pr__pfet_01v8 w={wp} l={lg} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gempix_disc_nand2

* NOR2: series pfets four times the nfet width, so it pulls up about like the inverter
.subckt gempix_disc_nor2 A B Y VP VN wn=0.42 wp=1.68 lg=0.5
XN1 Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l={lg} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2 Y B VN VN sky130_fd_pr__nfet_01v8 w={wn} l={lg} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP1 M A VP VP sky130_fd_pr__pfet_01v8 w={wp} l={lg} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP2 Y B M VP sky130_fd_pr__pfet_01v8 w={wp} l={lg} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gempix_disc_nor2

* NOR3: three series pfets three times the nfet width (drives switch gates of a few fF only)
.subckt gempix_disc_nor3 A B C Y VP VN lg=0.5
XN1 Y A VN VN sky130_fd_pr__nfet_01v8 w=0.42 l={lg} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y B VN VN sky130_fd_pr__nfet_01v8 w=0.42 l={lg} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 Y C VN VN sky130_fd_pr__nfet_01v8 w=0.42 l={lg} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 M1 A VP VP sky130_fd_pr__pfet_01v8 w=1.26 l={lg} ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP2 M2 B M1 VP sky130_fd_pr__pfet_01v8 w=1.26 l={lg} ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP3 Y C M2 VP sky130_fd_pr__pfet_01v8 w=1.26 l={lg} ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends gempix_disc_nor3

* transmission gate between T1 and T2: on when EN high (ENB low); minimum devices: it drives the bottom plate
* of a ~20 fF threshold capacitor from a column line, and its charge lands on that line, not on REF
.subckt gempix_disc_tg T1 T2 EN ENB VP VN
XN T1 EN T2 VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP T1 ENB T2 VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gempix_disc_tg

.subckt gempix_disc_ctl INP NR PU PD AZID AZIB AZS AZSB BE BEB HY XH VBZ VBPD Y OUT DCHK AZ AZI CHK THR
+ READY VTHL VTHH BIAS_EN VBP VDDA VSSA

* ---- SWITCH DRIVERS
XIBE1 BIAS_EN BEB VDDA VSSA gempix_disc_inv
XIBE2 BEB BE VDDA VSSA gempix_disc_inv
* Cs switches and S closed in AZ, OFF and WAIT (F): nothing switches on A, B or REF when AZ rises
XNAZ AZ BEB F AZSB VDDA VSSA gempix_disc_nor3 lg=0.25
XIAZ AZSB AZS VDDA VSSA gempix_disc_inv lenn=0.25 lenp=0.25
* G on REF while AZ or AZI is high and in WAIT (F); F opens at AZ's rise, half a clock before AZI
XIAI1 AZI AZ F AZIB VDDA VSSA gempix_disc_nor3 lg=0.25
XIAI2 AZIB AZID VDDA VSSA gempix_disc_inv lenn=0.25 lenp=0.25
* SS: CHK, THR and READY all low
XNS CHK THR READY SS VDDA VSSA gempix_disc_nor3 lg=0.25
XIS SS SSB VDDA VSSA gempix_disc_inv lenn=0.25 lenp=0.25
XITH1 THR THRB VDDA VSSA gempix_disc_inv
XITH2 THRB THRD VDDA VSSA gempix_disc_inv
XICH1 CHK CHKB VDDA VSSA gempix_disc_inv
XICH2 CHKB CHKD VDDA VSSA gempix_disc_inv
XIRD READY RDYB VDDA VSSA gempix_disc_inv

* ---- LOCAL BIAS COPY
* Switching loads take this copy, never VBN: an NMOS diode fed by one VBP unit, whose gate is static and whose
* drain sees only the copy's small, fast-settling kicks. VBZ is B's level in AZ (MU carries one unit) and the
* gate of the hysteresis sink, the timer sinks, the pull-up bias and the hit watch's feed. None of these
* switches while B's switch opens at AZ's fall, so B stores a quiet level
XMZP VBZ VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZD VBZ VBZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ~200 fF: the sink stack's channel charge moves VBZ by a few mV when HY switches, settling in ~10 ns
XCBZ VBZ VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* OFF clamp: with VBP at VDDA the diode would only decay towards VSSA (0.38 V left 5 us into OFF at
* ff_hot); B follows VBZ through its closed switch
XMZO VBZ BEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- BYPASS TIMERS
* F is set once every control has been low for > ~60 ns (OFF, WAIT, GAP), where REF must travel up to
* 0.45 V; the 12.5 ns gaps of the release are too short. D discharges through a starved NMOS on the
* local copy VBZ (~0.2 uA) into ~25 fF. AZ itself clears F, so a hit in AZ's first half clock is filtered
* like any other.
XNFR SSB AZ AZI FR VDDA VSSA gempix_disc_nor3
XIFR FR FRB VDDA VSSA gempix_disc_inv
XFDP D FR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFDN D FR DS VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFDS DS VBZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD D VSSA sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
* D held low in OFF, where VBZ is at VSSA and D would float into a crowbar in XNF
XFDO D BEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF FRB D F VDDA VSSA gempix_disc_nor2
* Window W: E runs down like D, into ~170 fF, and sets W ~0.6 (ff_hot) to ~1.3 us (ss_cold) into WAIT, once
* csa_out has settled after RST. W opens the bypass and arms the hit watch, so a hit in the last 0.4 to 1 us
* before AZ reaches REF only through the filter, where the watch sees it, and one before that is filtered
* for 1.2 us or more. GAP (0.4 us) ends before W.
XEP E FR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN E FR ES VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XES ES VBZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE E VSSA sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* E held high in OFF, so that every wake-up starts the window afresh
XEO E BE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long first inverter on the slow ramp; once W rises, XEL pulls E down at once (a clean edge, no crowbar)
* while every control is still low. XEL3 opens the latch in OFF, where it would hold E against XEO
XIE E W VDDA VSSA gempix_disc_inv lenn=1 lenp=1
XEL E W EL VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEL2 EL FR EL2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEL3 EL2 BE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FS: the bypass itself, F without W
XIFN F FN VDDA VSSA gempix_disc_inv
XNFS FN W FS VDDA VSSA gempix_disc_nor2

* ---- REFERENCE FILTER
* 1 MOhm res_high_po, 0.35 um wide: tau ~0.28 us with REF's ~250 fF. Short end segments (100 kOhm) put
* the hit watch's NR1 near csa_out and NR3 near REF, and keep its gates off NR, where S's charge splits
XRR1 INP NR1 VSSA sky130_fd_pr__res_high_po w=0.35 l=106
XRR2 NR1 NR2 VSSA sky130_fd_pr__res_high_po w=0.35 l=424
XRR3 NR2 NR3 VSSA sky130_fd_pr__res_high_po w=0.35 l=424
XRR4 NR3 NR VSSA sky130_fd_pr__res_high_po w=0.35 l=106
* bypass FS across the resistor, with a half-size dummy on NR. XRB (25 kOhm) keeps REF's ~250 fF off
* csa_out's loop in WAIT and GAP; more resistance leaves REF behind csa_out's rise after GAP's dump
XRB INP NB VSSA sky130_fd_pr__res_high_po w=0.35 l=26.5
XSF NB FS NR VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIF FS FSB VDDA VSSA gempix_disc_inv
XDF NR FSB NR VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- HIT WATCH
* A hit in AZ shifts REF by less than the check step can see through csa_out's noise, so this comparator
* watches the filter instead: a hit lifts NR1 - NR3 by 0.8 of its height, and HIT is set while AZ or W is
* high once that passes ~17 mV. HIT holds DCHK low, so the correction is repeated; the bypass clears it.

* power: WEN while F, AZ or AZI is high (WAIT, AZ, GAP after its first ~60 ns), off from AZI's fall through
* CHK, THR and READY. AZI, not AZ, ends it, so B's switch has opened before VBZ sees the feed switch, and F
* keeps it off in the 12.5 ns gaps of the release. The tail mirrors VBW, a PMOS diode of its own fed from
* VBZ through a switch, so the switching moves only VBW and the feed's drain; VBP never sees it
XNWA F AZ AZI WAB VDDA VSSA gempix_disc_nor3
XNWE WAB BEB WEN VDDA VSSA gempix_disc_nor2
* feed: one VBZ unit (~1.2 uA) under a cascode switch. It slews VBW's ~130 fF by ~1.4 V (ss_cold) in
* ~0.16 us, inside the ~0.34 us that GAP leaves before a repeated AZ arms the latch
XWF WF VBZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWFS VBW WEN WF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode: one VBP-sized unit, so each tail unit carries the feed's current
XWD VBW VBW VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* OFF clamp only: once the feed is cut, the diode lets VBW rise on its own and the tail's current falls as
* about 1/t, so HT falls slowly and the pair's gate charge reaches csa_out through the filter as a small,
* slow current. A clamp here would collapse the tail within a nanosecond and kick csa_out through the pair
XWDO VBW BE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail ~3.4 uA: its speed in AZ sets the smallest hit that trips it within the pulse
XHT1 HT VBW VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHT2 HT VBW VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHT3 HT VBW VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W1 and W3 float while READY is high, so the watch's ~80 fF takes no current from csa_out during a hit;
* through CHK they follow csa_out back after a hit in AZ and bring no charge into GAP
XWS1 NR1 RDYB W1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWS3 NR3 RDYB W3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four units on W1, three on W3: the W1 side carries 4/7 of the tail at rest and trips ~17 mV (tt) to
* ~19 mV (ss_hot) above W3; short and wide for weak inversion and tail headroom at 1.7 V (inputs ~0.58 V)
XHA1 HA W1 HT VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHA2 HA W1 HT VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHA3 HA W1 HT VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHA4 HA W1 HT VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHB1 HB W3 HT VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHB2 HB W3 HT VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHB3 HB W3 HT VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror: HB low while the W1 side carries more than half the tail
XHNA HA HA VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHNB HB HA VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* OFF clamps: the tail is off, HB would float into the inverter and HA decay through its diode. Outside OFF
* they stay open, since HA's fall would reach NR1 through the pair's Cgd; as the tail decays, the mirror
* still takes 4/7 of it and holds HB low
XHBO HB BEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHAO HA BEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong pull-down: trips at ~0.6 V, early in HB's slew
XIHB HB HBB VDDA VSSA gempix_disc_inv wn=1 wp=0.42
* armed in AZ and in W; FS clears the latch
XIHZ AZ W WATCHB VDDA VSSA gempix_disc_nor2
XNHS WATCHB HBB HSET VDDA VSSA gempix_disc_nor2
XNHL1 FS HITB HIT VDDA VSSA gempix_disc_nor2
XNHL2 HSET HIT HITB VDDA VSSA gempix_disc_nor2

* ---- THRESHOLD STEP DRIVERS
* Cth_up's bottom plate VTHL -> VTHH while THR; Cth_dn's VTHH -> VTHL while CHK
XTU1 PU VTHL THRB THRD VDDA VSSA gempix_disc_tg
XTU2 PU VTHH THRD THRB VDDA VSSA gempix_disc_tg
XTD1 PD VTHH CHKB CHKD VDDA VSSA gempix_disc_tg
XTD2 PD VTHL CHKD CHKB VDDA VSSA gempix_disc_tg

* ---- DECISION PULL-UP BIAS
* local PMOS diode: Y's edges kick VBPD, not the shared VBP. Fed by a 2-stack of VBZ units (0.5 uA) and
* twice as long as the pull-up, so that the pull-up still carries ~1 uA
XMBD VBPD VBZ MBD VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBD2 MBD VBZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD VBPD VBPD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OFF clamp: VBZ is at VSSA then and the diode would float
XMPDO VBPD BE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- HYSTERESIS
* HY = Y while THR or READY: off through the correction, where an active sink would be stored into X's
* balance, and through the check, where it would hold a noisy DCHK high
XNAR THR READY ARMB VDDA VSSA gempix_disc_nor2
XNHY DCB ARMB HY VDDA VSSA gempix_disc_nor2
* sink: a stack of five VBZ units, a fifth of the unit current at every corner, ~1.3-1.9 mV at the input
* against the preamplifier's gain of ~4-7 (estimate); a larger sink stretches the ToT of small hits at ff_hot
XMH2 XH VBZ XH2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH3 XH2 VBZ XH3 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH4 XH3 VBZ XH4 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH5 XH4 VBZ XH5 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH6 XH5 VBZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- DECISION AND OUTPUT GATE
* DCHK = Y and BIAS_EN (low in OFF), held low by HIT; the output gate takes Y from DCB alone
XNDC Y BE DCB VDDA VSSA gempix_disc_nand2 lg=0.3
XIDC DCB HIT DCHK VDDA VSSA gempix_disc_nor2 lg=0.3
* gate GE: a latch that takes READY only while DCHK is low, so the gate never opens or closes on a pulse
* (no false ToA at READY's rise, no pulse cut at its fall)
XGS READY DCB SN VDDA VSSA gempix_disc_nand2
XGR RDYB DCB RN VDDA VSSA gempix_disc_nand2
XGQ SN GEB GE VDDA VSSA gempix_disc_nand2
XGQB RN GE GEB VDDA VSSA gempix_disc_nand2
* OUT = Y and GE; sized for a flip-flop clock pin plus ~20 fF of wire
XNOUT DCB GEB OUT VDDA VSSA gempix_disc_nor2 wn=1 wp=4 lg=0.3

* ---- WIRE ESTIMATES
CW8 OUT VSSA 2f
CW9 DCHK VSSA 1f
CW11 VBPD VSSA 0.5f
.ends gempix_disc_ctl
