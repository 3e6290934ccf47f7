* gempix_csa: charge-sensitive amplifier of the gempix pixel (NMOS-input folded cascode, Krummenacher feedback)

* Electrons are collected: a hit takes charge out of IN and OUT rises. FB is tied to OUT at the top level and
* is a port only so that the stab bench can break the loop there. VCP is unused, because the PMOS cascode sits
* on VBP (doc/failures.md, C2). With BIAS_EN low, RST shorts Cf and OUT and KM are clamped to VSSA.
* MOS junctions: ad = as = W * 0.29, pd = ps = 2 * (W + 0.29). MIM: 2 fF/um^2 * (w + 0.15) * (l + 0.15).

.subckt gempix_csa IN INJ OUT FB VBL RST BIAS_EN VBP VCP VBN VCN VBK VDDA VSSA

* ---- INPUT DEVICE
* 12.4 uA (the fold source's 14.4 uA less the 2 uA load), moderate inversion: gm 270 uS, Cgg 22 fF at tt.
* Wider or shorter devices gain little gm/Id here (about 20 at ss_hot) and slow the rise with their drain
XM1  A    IN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- FOLD SOURCE
* 12 VBP units, 1.2 uA each at A, as separate instances (a single wide device falls in another model bin)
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

* ---- CASCODES AND LOAD
* PMOS cascode at 2 uA on VBP: Vsg 0.88 V at tt tracks VBP's own threshold;
* short for a fold-node pole well above the loop's unity gain; own n-well on A
XMC  OUT  VBP  A    A    sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS cascode: the W=2 L=0.5 device that gempix_bias replicates for VCN, one per sink unit
XMNC1 OUT VCN  B    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 OUT VCN  B    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load sink: two VBN units. With one, the input device's extra 1 uA bought no jitter because the rise slowed
XMNS1 B    VBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNS2 B    VBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- CAPACITORS
* Cf 15 fF: 8 fC is 0.53 V of swing
XCF  FB   IN   sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
* Cinj 5 fF
XCI  INJ  IN   sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
* Cc 15 fF on OUT: sets the unity gain with no detector. More narrows the series-noise band but slows the
* rise, and ToA jitter at ss_hot goes as the rise time
XCC  OUT  VSSA sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* ---- RESET AND OFF CLAMPS
* reset across Cf while RST is high; L = 0.3 keeps its off leakage into IN small at ff_hot
XSR  IN   RST  FB   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* local complement of BIAS_EN
XIP  ENB  BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN  ENB  BIAS_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OUT clamp: carries the sensor leakage through the reset switch in OFF
XCL  OUT  ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- KRUMMENACHER FEEDBACK
* tail: two VBK units, 50 nA. The return current (tail less leakage) sets ToT at ~20 ns/fC. The mirror's
* ratio below one costs feedback gm, and csa_out must settle after REF's dump in GAP, which sets this tail
XKT1 KS   VBK  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKT2 KS   VBK  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair in weak inversion, own n-well on KS: K1 ~27 nA and K2 ~22 nA at rest with 5 nA leakage (tt)
XK1  KM   FB   KS   KS   sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2  IN   VBL  KS   KS   sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leakage mirror at a ratio of ~0.6 (two diode units, one wider output; 0.57 at ff_hot, 0.77 at ss_cold).
* The branch then carries less of the NMOS devices' white noise per unit of feedback gm: in this kit's models
* an nfet in weak inversion makes 1.5 to 2 times 2qI, a pfet 0.5. No filter capacitor, because KM must
* recharge fast after K1 has been off for a pulse (undershoot). The ratio bends ToT against charge, concave
* at ss_hot as it falls and convex at ff_hot as it rises, and the short units keep ff_hot straight. Mismatch
* costs ~16 mV rms of baseline offset at ss_cold
XKM1  KM   KM   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM1B KM   KM   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM2  IN   KM   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
* KM clamp in OFF; L = 0.5 for low leakage when active
XKC  KM   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- WIRE ESTIMATES (schematic only)
CWIN IN   VSSA 3f
CWOUT OUT VSSA 3f
CWA  A    VSSA 2f

.ends gempix_csa
