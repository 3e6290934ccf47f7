gempix bias_wake: gempix_bias wake-up with its loads, unit currents, supply and power-down current
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}

* ---- control: BIAS_EN through a kit buffer (real edge, real source impedance)
VEN en_src 0 PULSE(0 {vddd} 1u 1n 1n 6u 20u)
Ren en_src en_in 1k
XBUF en_in 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2

* ---- column DAC: 1 uA reference into a pfet diode, mirrored onto the column line
IREFDAC dacg 0 1u
XDACD dacg dacg vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDACM col_s dacg vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
VCOL col_s col 0
CCOL1 col 0 0.5p
RCOL col iref 10k
CCOL2 iref 0 0.5p

XDUT iref bias_en vbp vcp vbn vcn vbk vdda 0 gempix_bias

* ---- operating levels of the loads' other terminals (bench supplies)
* nA: CSA fold node and preamp tail (VDDA - 0.3); nout: csa_out; nb: CSA sink node under the
* cascodes; ny: the replica stage's output; nog: preamp output (Cs's top plate); nds, np: drains
VNA na 0 {vdd-0.3}
VNO nout 0 0.9
VNB nb 0 0.2
VNY ny 0 {vdd/2}
VOG nog 0 0.35
VND nds 0 0.3
VNP np 0 1.0
VNK nks 0 0.6

* ---- VBP: 15 CSA fold units (XUP the measured one), the CSA's PMOS cascode gate (W=4 L=0.25), the
* earlier discriminator's 6 preamp tail units and replica pull-up unit, 5 fF of wire
XUP up_d vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VUP up_d na 0
XLF2 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF3 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF4 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF5 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF6 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF7 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF8 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF9 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF10 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF11 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF12 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF13 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF14 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF15 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLMC nout vbp na na sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLT1 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT2 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT3 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT4 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT5 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT6 na vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLRP ny vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWBP vbp 0 5f

* ---- VBN: 3 CSA sink units (XUN the measured one) and the earlier discriminator's loads: MU's gate
* on B through its Cs switch, Cs (100 fF MIM), the switch's dummy and the pre-charge's starved NMOS
XUN un_d vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLS2 nb vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLS3 nb vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLMU np lb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLSB lb vddl vbn 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLDB lb 0 lb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLCS nog lb sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XLFD nds vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWBN vbn 0 5f

* ---- VCN: three CSA cascode gates (nfet W=2 L=0.5, XUNC over the measured unit), 5 fF of wire
XUNC un_o vcn un_d 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
VUN un_o nout 0
XLC2 nout vcn nb 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC3 nout vcn nb 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWCN vcn 0 5f

* ---- VBK: one Krummenacher tail unit (drain at 0.6 V), 3 fF of wire
XUK uk_o vbk vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
VUK uk_o nks 0
CWBK vbk 0 3f

* ---- VCP: no consumer now, 5 fF of wire
CWCP vcp 0 5f

.save v(vdda) v(bias_en) v(vbp) v(vcp) v(vbn) v(vcn) v(vbk) v(iref) i(VDDA) i(VCOL) i(VUP) i(VUN) i(VUK)
.tran 1n 10u 0 2n

.control
run
* settling to 0.1 mV of the final value (mean over 6.8-7.0 us), BIAS_EN rising at 1 us
foreach nd vbp vcp vbn vcn vbk
  meas tran v_$nd avg v($nd) from=6.8u to=7u
  let fin = v_$nd
  let bad = (abs(v($nd) - fin) gt 1e-4) * (time lt 6.9u) * time
  let ts = (vecmax(bad) - 1u) * 1e9
  echo "t_set_{$nd}_ns = $&ts"
  let dev = abs(v($nd) - fin) * (time ge 2u) * (time le 4u) * 1e6
  let dm = vecmax(dev)
  echo "dev_{$nd}_uv = $&dm"
  echo "v_{$nd} = $&fin"
end
meas tran iup avg i(VUP) from=6.8u to=7u
meas tran iun avg i(VUN) from=6.8u to=7u
meas tran iuk avg i(VUK) from=6.8u to=7u
meas tran idda avg i(VDDA) from=6.8u to=7u
meas tran icol avg i(VCOL) from=6.8u to=7u
meas tran idda_pd avg i(VDDA) from=9u to=10u
meas tran icol_pd avg i(VCOL) from=9u to=10u
meas tran vbp_pd avg v(vbp) from=9u to=10u
meas tran vcp_pd avg v(vcp) from=9u to=10u
meas tran vbk_pd avg v(vbk) from=9u to=10u
meas tran vbn_pd avg v(vbn) from=9u to=10u
meas tran vcn_pd avg v(vcn) from=9u to=10u
meas tran viref_on avg v(iref) from=6.8u to=7u
meas tran viref_pd avg v(iref) from=9u to=10u
meas tran vdda_avg avg v(vdda) from=6.8u to=7u
let unit_p_ua = iup * 1e6
let unit_n_ua = iun * 1e6
let unit_k_na = iuk * 1e9
let i_bias_ua = (icol - idda) * 1e6
let i_pd_na = (icol_pd - idda_pd) * 1e9
let vdda_m_vbp_pd = vdda_avg - vbp_pd
let vdda_m_vcp_pd = vdda_avg - vcp_pd
let vdda_m_vbk_pd = vdda_avg - vbk_pd
let vdda_m_vcp = vdda_avg - v_vcp
echo "unit_p_ua = $&unit_p_ua"
echo "unit_n_ua = $&unit_n_ua"
echo "unit_k_na = $&unit_k_na"
echo "vdda_m_vcp = $&vdda_m_vcp"
echo "i_bias_ua = $&i_bias_ua"
echo "i_pd_na = $&i_pd_na"
echo "viref_on = $&viref_on"
echo "pd_vdda_m_vbp = $&vdda_m_vbp_pd"
echo "pd_vdda_m_vcp = $&vdda_m_vcp_pd"
echo "pd_vdda_m_vbk = $&vdda_m_vbk_pd"
echo "pd_vbn = $&vbn_pd"
echo "pd_vcn = $&vcn_pd"
echo "pd_viref = $&viref_pd"
.endc
.end
