* gempix_disc_core: matched core of the gempix discriminator (drawn leaf)

* Every device whose mismatch or parasitics reach the threshold: the input and reference switches, the
* hold and threshold capacitors, the preamplifier, the offset storage Cs and its switches, the push-pull
* stage and the decision replica. Switch drives, the reference filter, the hysteresis current and the local
* bias copies come from gempix_disc_ctl. High-impedance nodes (REF, A, B) sit on the MIM top plates.
* MOS junctions: ad = as = W * 0.29, pd = ps = 2 * (W + 0.29).

.subckt gempix_disc_core INP REF NR PU PD AZID AZIB AZS AZSB BE BEB HY XH VBP VBZ VBPD Y VDDA VSSA

* ---- INPUT SWITCH
* G to INP: transmission gate, ~3 kOhm, G's ~15 fF well under 0.1 ns (ToA path)
XSGN G AZIB INP VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGP G AZID INP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* G to REF in WAIT and AZ: small, its charge lands on REF
XSGR G AZID REF VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dummy: half W at equal L, so its two overlaps equal the switch's one
XDGR REF AZIB REF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p+ on REF as large as XSGR's and XDGR's n+, gate off: the two junction leakages cancel in hold
XPJ REF VDDA REF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- REFERENCE HOLD
* S opens with the Cs switches (AZS). A transmission gate with equal n+ and p+ on REF: with NMOS alone REF
* drooped 2.0 mV/ms at ff_hot
XSS NR AZS REF VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSSP NR AZSB REF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDS REF AZSB REF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDSP REF AZS REF VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ch, Cth_up and Cth_dn from one unit, 2.19 um square (11.26 fF), so that both steps are count ratios:
* Ch 19 units, Cth_up 2, Cth_dn 4 (C_REF ~281 fF, kT/C on REF ~0.12 mV). REF steps by
* (VTHH - VTHL) * Cth_up / C_REF at THR, and down by twice that at CHK. The check's margin above the trip
* then stays near 9-10 mV, five times csa_out's noise in AZ, although the threshold step is only ~6 mV
XCH1 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH2 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH3 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH4 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH5 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH6 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH7 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH8 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH9 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH10 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH11 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH12 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH13 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH14 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH15 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH16 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH17 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH18 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCH19 REF VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCTU1 REF PU sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCTU2 REF PU sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCTD1 REF PD sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCTD2 REF PD sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCTD3 REF PD sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCTD4 REF PD sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19

* ---- PREAMPLIFIER
* tail ~12 uA: six VBP-biased W=1 L=2 devices, each twice a unit
XMT1 TS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 TS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 TS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 TS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 TS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 TS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair: L = 0.15 for headroom at 1.7 V, W = 2 x 5 a side at ~6 uA.
* Each side is two W = 5 units, drawn as a common-centroid quad (G R R G) with dummies
XMGA DG G TS TS sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMGB DG G TS TS sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRA DR REF TS TS sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRB DR REF TS TS sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascodes, gate on VSSA: body effect sets DG, DR ~0.35 V under TS, no bias line; stop the Miller kick into G
XMCG OG VSSA DG VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCR OR VSSA DR VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads ~52 kOhm: outputs 0.42-0.48 V in READY at ss_hot, ~0.5 V under the cascodes' sources. With ~40 fF
* on each output (the Cs bottom plates, the push-pull gates through Cs) their pole sets the slope where the
* push-pull trips
XRLG OG VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=55
XRLR OR VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=55

* ---- OFFSET STORAGE
* Cs ~105 fF each: 0.87 of the swing across the ~15 fF push-pull gates; A and B on the top plate.
* Four 3.44 um units a side, interleaved in columns (A B B A) inside a ring of dummies
XCSA1 A OR sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
XCSA2 A OR sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
XCSA3 A OR sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
XCSA4 A OR sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
XCSB1 B OG sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
XCSB2 B OG sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
XCSB3 B OG sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
XCSB4 B OG sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
* threshold step at the push-pull input: one more unit, from PU, lifts B by ~0.17 (VTHH - VTHL) at THR.
* Referred to the input this part of the threshold goes as one over the preamplifier's gain, which is
* lowest at ff_hot where the CSA's gain is highest, so it narrows the threshold's spread in electrons
* over the corners. It is drawn in place of the dummy above a B column
XCB B PU sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44

* ---- PUSH-PULL
* MU: copy of the VBN unit, 1 uA with B at its AZ level
XMU P B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror short and narrow: little gate on P, low ro at X; its mismatch is stored
XMP1 P P VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 X P VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MD: weak inversion at 1 uA (gm ~25 uS), diode-connected in AZ
XMD X A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- STORAGE SWITCHES
* A to X and B to VBZ in AZ: transmission gates, because A and B sit at 0.8-0.92 V where an NMOS alone is
* barely on at ss_cold; half-size dummies of both kinds
XSA A AZS X VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSAP A AZSB X VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDA A AZSB A VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDAP A AZS A VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB B AZS VBZ VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBP B AZSB VBZ VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDB B AZSB B VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBP B AZS B VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- DECISION REPLICA
* MR2 equals MD, its pull-up ~1 uA: Y trips where X sits at its own AZ balance
* cascode on MR2's drain, gate on BE: Y's swing stays off X and off every bias line
XMRC Y BE YC VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 YC X VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up: half the length of the local diode VBPD, so twice its current
XMRP Y VBPD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hysteresis switch: the sink behind XH pulls X down while fired
XMH1 X HY XH VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- OFF CLAMPS
* L = 0.5: an L = 0.15 clamp leaks ~18 nA at ff_hot
XMXO X BEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPO P BE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMYO Y BEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gempix_disc_core
