gempix csa_pdown: gempix_csa supply current in power-down and active, with 5 nA leakage
* The CSA has its own VDDA source, so that its share is measured apart from the bias cell's.

Vdda vdda 0 {vdd}
Vdda_csa vdda_csa 0 {vdd}
Ven  ben 0 pwl(0 0 20u 0 20.001u {vdd})
Vrst rst 0 pwl(0 {vdd} 20.4u {vdd} 20.401u 0)
Vbl  vbl_dac 0 0.55
Rbl  vbl_dac vbl 10k
Cbl  vbl 0 1p
Iref_b gref 0 1u
XPR  gref gref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS  col  gref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rcol col iref 10k
Ccol col 0 1p
XBIAS iref ben vbp vcp vbn vcn vbk vdda 0 gempix_bias
XCSA in inj out out vbl rst ben vbp vcp vbn vcn vbk vdda_csa 0 gempix_csa
Cdet in 0 100f
Ileak in 0 5n
Vinj inj 0 0
Cload out 0 25f

.control
save v(out) v(in) i(vdda_csa)
tran 10n 30u
meas tran ipd avg i(vdda_csa) from=10u to=20u
meas tran iact avg i(vdda_csa) from=25u to=30u
meas tran vo find v(out) at=19u
meas tran vi find v(in) at=19u
let ipdn = -ipd*1e9
let iactu = -iact*1e6
let vom = vo*1e3
let vim = vi*1e3
echo "ipd_csa_na = $&ipdn"
echo "iact_csa_ua = $&iactu"
echo "out_off_mv = $&vom"
echo "in_off_mv = $&vim"
.endc
.end
