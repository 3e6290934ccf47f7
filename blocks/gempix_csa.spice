* gempix_csa: charge-sensitive amplifier of the gempix pixel (NMOS-input folded cascode, Krummenacher feedback)

* Electrons are collected: a hit takes charge out of IN and OUT rises. FB is tied to OUT at the top level and
* is a port only so that the stab bench can break the loop there. VCP is unused, because the PMOS cascode sits
* on VBP (doc/failures.md, C2). With BIAS_EN low, RST shorts Cf and OUT and KM are clamped to VSSA.
* MOS junctions: ad = as = W * 0.29, pd = ps = 2 * (W + 0.29). MIM: 2 fF/um^2 * (w + 0.15) * (l + 0.15).

.subckt gempix_csa IN INJ OUT FB VBL RST BIAS_EN VBP VCP VBN VCN VBK VDDA VSSA

* ---- INPUT DEVICE
* 15 uA (the fold source's 18 uA less the 3 uA load), moderate inversion: gm 322 uS, Cgg 23 fF at tt
XM1  A    IN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- FOLD SOURCE
* 15 VBP units, 1.2 uA each at A (a single W=15 device falls in another model bin and gives 9.3 uA)
XMS1  A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2  A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3  A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4  A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5  A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6  A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7  A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8  A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS9  A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS10 A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS11 A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS12 A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS13 A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS14 A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS15 A    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- CASCODES AND LOAD
* PMOS cascode at 3 uA on VBP: Vsg 0.91 V at tt (1.03 V ss_cold, 0.79 V ff_hot) tracks VBP's own threshold;
* short for a fold-node pole well above the loop's unity gain; own n-well on A
XMC  OUT  VBP  A    A    sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS cascode: the W=2 L=0.5 device that gempix_bias replicates for VCN, one per sink unit
XMNC1 OUT VCN  B    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 OUT VCN  B    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC3 OUT VCN  B    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load sink: three VBN units
XMNS1 B    VBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNS2 B    VBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNS3 B    VBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- CAPACITORS
* Cf 15 fF: 8 fC is 0.53 V of swing
XCF  FB   IN   sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
* Cinj 5 fF
XCI  INJ  IN   sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
* Cc 20 fF on OUT: sets the unity gain with no detector and narrows the series-noise band (ENC at ss_hot)
XCC  OUT  VSSA sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* ---- RESET AND OFF CLAMPS
* reset across Cf while RST is high; L = 0.3 keeps its off leakage into IN small at ff_hot
XSR  IN   RST  FB   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* local complement of BIAS_EN
XIP  ENB  BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN  ENB  BIAS_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OUT clamp: carries the sensor leakage through the reset switch in OFF
XCL  OUT  ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- KRUMMENACHER FEEDBACK
* tail: a VBK unit and a 2-stack of them, 37.5 nA. The return current (tail less leakage) sets ToT at
* ~28 ns/fC. A slower return keeps a hit near the threshold above the trip for longer, so the discriminator
* needs less excess charge; the noise that a correction freezes on REF rises as the tail falls (57.6 e at
* ss_hot against 55.3 e with 50 nA), which bounds it
XKT1 KS   VBK  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKT2 KS   VBK  KT2  VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKT3 KT2  VBK  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair in weak inversion, own n-well on KS: ~16 / 21 nA at rest with 5 nA leakage, net gm ~0.32 uS,
* small-signal return Cf/gm ~48 ns at tt
XK1  KM   FB   KS   KS   sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2  IN   VBL  KS   KS   sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leakage mirror, no filter capacitor: ~6.5 fF on KM, ~13 ns at tt. K1 is off during every pulse and KM
* sinks logarithmically. At the pulse's end K1 must first recharge KM before the mirror sinks again, and
* what flows into IN meanwhile is an undershoot after the pulse, in proportion to the gate area. The 1/f
* noise that REF freezes goes the other way: 0.75 um^2 sits between the two. Mismatch costs ~14 mV rms
* of baseline offset at ss_cold
XKM1 KM   KM   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKM2 IN   KM   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* KM clamp in OFF; L = 0.5 for low leakage when active
XKC  KM   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- WIRE ESTIMATES (schematic only)
CWIN IN   VSSA 3f
CWOUT OUT VSSA 3f
CWA  A    VSSA 2f

.ends gempix_csa
