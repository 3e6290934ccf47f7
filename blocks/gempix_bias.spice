* gempix_bias: bias cell of the gempix pixel front-end.
* Mirrors and cascode references from IREF (1 uA sourced into the pin from the column DAC).
* Outputs (voltage mode, gates only; see doc/interfaces.md):
*   VBP  gate of the PMOS unit source   pfet W=1 L=4 : 1 uA
*   VCP  PMOS cascode gate, about VDDA-0.95 V at tt
*   VBN  gate of the NMOS unit sink     nfet W=0.5 L=4 : 1 uA (under a W=2 L=0.5 cascode at VCN)
*   VCN  NMOS cascode gate, about 0.80 V at tt
*   VBK  gate of the Krummenacher tail unit pfet W=1 L=8 : 25 nA
* Static current: IREF 1 uA + VBP branch ~0.59 + VCP branch ~0.13 + VBK branch ~0.23: 1.94 uA at tt.
* Current ratios come from stacks of the NMOS unit (a stack of n units is a unit n times as long)
* and from unit devices side by side as separate instances, so every ratio is made of the unit
* geometry that the loads use.
* Power-down (BIAS_EN low): a series switch opens IREF (the column source goes into compliance;
* the pin is never clamped); VBP VCP VBK are pulled to VDDA, VBN VCN to VSSA.
* Wake-up boost: the outputs start from the rails, and a branch of 0.1 to 0.5 uA alone would take
* microseconds to slew its load. For ~0.65 us after BIAS_EN rises (BST, from a MIM timer discharged
* by a mirror of IREF) VBP gets six more copies of its own branch, at the same current density, so
* it settles fast near its final value and has little to recover when BST opens; VCP and VBK get a
* plain 1 uA unit sink each and recover in weak inversion.
* Settling (benches/blocks/bias_wake.sp, stand-in loads): 0.5 to 1.2 us to ~1 % of the unit
* currents, first cut; the column line's charge lifting VBN at wake-up is what remains to cut.
* Junction areas: ad=as=W*0.29, pd=ps=2*(W+0.29).

.subckt gempix_bias IREF BIAS_EN VBP VCP VBN VCN VBK VDDA VSSA

* ---- local complement of BIAS_EN (on VDDA) for the NMOS clamps; L=0.5 for low off leakage
XIP ENB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN ENB BIAS_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- IREF series switch: a common-gate PMOS (source at the pin, drain into VBN, gate ENB), on
* when BIAS_EN is high. It also isolates the column line from VBN: the line's 1 pF, left at VDDA
* in OFF, discharges through its source instead of hanging on VBN as a load, and the pin settles
* at VSG ~1.22 V at tt (the column source keeps ~0.5 V of compliance at 1.7 V). OFF: gate at
* VDDA, open; the column source goes into compliance and the pin is never clamped. L=1: pA
* leakage in OFF.
XSW VBN ENB IREF VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VBN / VCN reference: IREF enters VBN, the gate of the unit sink MN0 (W=0.5 L=4), and flows
* through RCN (25 kOhm) to VCN and through MC0, a diode-connected replica of the NMOS cascode
* (W=2 L=0.5), into MN0. MN0 thus sits at the drain voltage VCN - VGS(cascode) (~0.19 V) that every
* cascoded unit sink sees, so a unit under a W=2 L=0.5 cascode at VCN carries IREF (a plain diode
* at 0.8 V would leave it ~12 % short). VCN = VBN - 25 mV ~0.81 V at tt, and settles with VBN.
XRCN VBN VCN VSSA sky130_fd_pr__res_high_po w=0.35 l=24
XMC0 VCN VCN x0 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0 x0 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- VBP: 2-stack of NMOS units (~0.59 uA at VBN) into a 2-stack of PMOS units as the diode: the
* diode runs at about the unit's current density, so a unit pfet W=1 L=4 at VBP carries ~1.08 uA
* at VSD 0.25 V (every corner), 1.22 uA at VSD 1.5 V.
XMN1A VBP VBN n1_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN1B n1_1 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1A p1_1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1B VBP VBP p1_1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost: six copies of the VBP branch (3.5 uA), sinks on the boost gate line GB, diodes at BP;
* BP joins VBP through a small switch (W=0.42 L=0.3: ~0.5 fC into ~0.7 pF when it opens). Unit
* devices as separate instances: in this kit a wide device does not carry n units' current.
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

* ---- VCP: 8-stack of NMOS units (~0.13 uA) into a short PMOS diode W=1 L=1: VSG ~0.95 V at tt,
* tracking the PMOS threshold as the cascodes it biases do. Weak inversion, tau ~50 ns.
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

* ---- VBK: 5-stack of NMOS units (~0.23 uA) into nine Krummenacher tail units (pfet W=1 L=8) as
* the diode: ~25 nA per unit at VBK. Weak inversion, gm ~6 uS.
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

* ---- boost timer: CT is held at VDDA in OFF and discharged by a 4-stack unit mirror (0.25 uA)
* from BIAS_EN rising: 0.17 pF x ~1 V / 0.25 uA ~ 0.65 us at tt (faster while the column line's
* charge lifts VBN); VBP stays on its replica until VBN has nearly settled. BST follows CT
* through two inverters (the first one long, to limit its crowbar current on the slow ramp).
* Every boost sink, the timer's too, hangs on the gate line GB, joined to VBN by XSG while BST is
* high and grounded by XGD after it (BSTB, one inverter later, so the two never conduct together):
* when the boost ends VBN loses only XSG's charge, not the channel charge of 17 sinks entering
* triode (~9 mV of VBN dip when they were switched at their drains). In OFF, BST is high and
* everything sits at the clamped rails with VBN at VSSA.
XSG GB BST VBN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGD GB BSTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP TM BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNA TM GB nt_1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTNB nt_1 GB nt_2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTNC nt_2 GB nt_3 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTND nt_3 GB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCT TM VSSA sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
XI1P TMB TM VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N TMB TM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XTF: once the first inverter flips, TMB pulls CT to VSSA at once (a clean edge, no crowbar
* current on the slow end of the ramp); XTF2 opens that latch in OFF, so that XTP can precharge CT
XTF TM TMB ntf VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF2 ntf BIAS_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P BST TMB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N BST TMB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P BSTB BST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3N BSTB BST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- power-down clamps: PMOS to VDDA (gate BIAS_EN), NMOS to VSSA (gate ENB).
* L=0.5: off leakage into the branch nodes stays far below 0.1 % at ff_hot.
XCP1 VBP BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP2 VCP BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP3 VBK BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN1 VBN ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN2 VCN ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BP: XS2 passes VDDA only down to a threshold below it (1.41 V at ff_hot)
XCP4 BP BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- wire estimates inside the cell (outputs to the cell edge, ~20 um of metal each)
CW1 VBP VSSA 3f $ * wire estimate
CW2 VCP VSSA 3f $ * wire estimate
CW3 VBN VSSA 3f $ * wire estimate
CW4 VCN VSSA 3f $ * wire estimate
CW5 VBK VSSA 3f $ * wire estimate
CW6 BST VSSA 2f $ * wire estimate
CW7 TM VSSA 2f $ * wire estimate
CW8 GB VSSA 3f $ * wire estimate
.ends gempix_bias
