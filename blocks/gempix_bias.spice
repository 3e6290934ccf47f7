* gempix_bias: bias cell of the gempix pixel (unit mirrors and cascode references from IREF)
* Every ratio is a stack of NMOS units or unit devices side by side, made of the geometry that the loads use.

.subckt gempix_bias IREF BIAS_EN VBP VCP VBN VCN VBK VDDA VSSA

* ---- LOCAL COMPLEMENT
* ENB on VDDA for the NMOS clamps and the IREF switch, L=0.5 for low off leakage
XIP ENB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN ENB BIAS_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- IREF SWITCH
* Common-gate PMOS from the pin into VBN, so the column line's 1 pF discharges through it instead of
* loading VBN. The pin settles at VSG ~1.22 V at tt. L=1 keeps its OFF leakage at pA.
XSW VBN ENB IREF VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VBN AND VCN
* IREF runs through RCN (VCN = VBN - 25 mV) and MC0, a diode copy of the W=2 L=0.5 cascode, into MN0, whose
* drain then sits where a cascoded sink's does (~0.19 V). A plain diode would leave them ~12 % short.
XRCN VBN VCN VSSA sky130_fd_pr__res_high_po w=0.35 l=24
XMC0 VCN VCN x0 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0 x0 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- VBP
* 2-stack of NMOS units (~0.59 uA) into a 2-stack PMOS diode at the unit's current density: a W=1 L=4
* unit at VBP carries 1.08 uA at VSD 0.25 V and 1.22 uA at 1.5 V
XMN1A VBP VBN n1_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN1B n1_1 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1A p1_1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1B VBP VBP p1_1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost: six copies of this branch (3.5 uA), sinks on GB and diodes on BP. XS2 joins BP to VBP while
* BST is high and is small (W=0.42 L=0.3), so it injects only ~0.5 fC into ~0.7 pF when it opens.
XMN50A BP GB n50_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN50B n50_1 GB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN51A BP GB n51_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN51B n51_1 GB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN52A BP GB n52_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN52B n52_1 GB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN53A BP GB n53_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN53B n53_1 GB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN54A BP GB n54_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN54B n54_1 GB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN55A BP GB n55_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN55B n55_1 GB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP50A p50_1 BP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP50B BP BP p50_1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP51A p51_1 BP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP51B BP BP p51_1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP52A p52_1 BP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP52B BP BP p52_1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP53A p53_1 BP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP53B BP BP p53_1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP54A p54_1 BP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP54B BP BP p54_1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP55A p55_1 BP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP55B BP BP p55_1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 BP BST VBP VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- VCP
* 8-stack of NMOS units (~0.13 uA) into a short PMOS diode: VSG ~0.95 V at tt, tracking the PMOS
* threshold. No block uses VCP now, because the CSA's PMOS cascode sits on VBP.
XMN2A VCP VBN n2_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2B n2_1 VBN n2_2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2C n2_2 VBN n2_3 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2D n2_3 VBN n2_4 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2E n2_4 VBN n2_5 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2F n2_5 VBN n2_6 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2G n2_6 VBN n2_7 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2H n2_7 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 VCP VCP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost: one NMOS unit (1 uA) on GB
XMN6 VCP GB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- VBK
* 5-stack of NMOS units (~0.23 uA) into nine Krummenacher tail units as the diode: ~25 nA a unit
XMN4A VBK VBN n4_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN4B n4_1 VBN n4_2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN4C n4_2 VBN n4_3 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN4D n4_3 VBN n4_4 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN4E n4_4 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4A VBK VBK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4B VBK VBK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4C VBK VBK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4D VBK VBK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4E VBK VBK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4F VBK VBK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4G VBK VBK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4H VBK VBK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4I VBK VBK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost: one NMOS unit (1 uA) on GB
XMN7 VBK GB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- BOOST TIMER
* GB, the boost sinks' gate line, is joined to VBN by XSG while BST is high and grounded by XGD after,
* so VBN loses only XSG's charge when the boost ends (~9 mV of dip when the sinks were cut at their drains).
XSG GB BST VBN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGD GB BSTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* TM (on XCT, 0.17 pF) is held at VDDA in OFF and discharged by a 4-stack unit (0.25 uA) from BIAS_EN's
* rise, so the boost lasts ~0.65 us at tt. The first inverter is long, to limit its crowbar current.
XTP TM BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNA TM GB nt_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTNB nt_1 GB nt_2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTNC nt_2 GB nt_3 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTND nt_3 GB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCT TM VSSA sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
XI1P TMB TM VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N TMB TM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XTF pulls TM to VSSA once the first inverter flips, for a clean edge. XTF2 opens that latch in OFF,
* so that XTP can precharge TM.
XTF TM TMB ntf VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF2 ntf BIAS_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P BST TMB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N BST TMB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P BSTB BST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3N BSTB BST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- POWER-DOWN CLAMPS
* PMOS to VDDA and NMOS to VSSA. L=0.5 keeps their off leakage into the branches far below 0.1 % at ff_hot.
XCP1 VBP BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP2 VCP BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP3 VBK BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN1 VBN ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN2 VCN ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BP needs its own clamp, because XS2, an NMOS, passes VDDA only up to a threshold below it (1.41 V at ff_hot)
XCP4 BP BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- WIRE ESTIMATES
* the outputs to the cell's edge (~20 um of metal each) and the boost's nodes
CW1 VBP VSSA 3f $ * wire estimate
CW2 VCP VSSA 3f $ * wire estimate
CW3 VBN VSSA 3f $ * wire estimate
CW4 VCN VSSA 3f $ * wire estimate
CW5 VBK VSSA 3f $ * wire estimate
CW6 BST VSSA 2f $ * wire estimate
CW7 TM VSSA 2f $ * wire estimate
CW8 GB VSSA 3f $ * wire estimate
.ends gempix_bias
