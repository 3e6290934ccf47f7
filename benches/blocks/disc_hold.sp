gempix disc_hold: droop of REF and of the Cs nodes over 100 us after READY
.param vb=0.58 vthl=0.70 vthh=0.85
.param t_on=0.2u t_az=1.4u t_azf=2.4u t_aif=2.4125u t_chr=2.425u t_chf=2.925u t_thr=2.9375u t_rdy=3.1375u
.param t_hit=3.6u t_r0=4.5u t_r1=14.5u

* ngspice puts gmin (default 1e-12 S) across every MOS junction: ~0.6 pA per junction on a 0.6 V node,
* ~10 mV/ms on REF at any temperature. Real junction leakage is far smaller, so gmin is lowered here.
.option gmin=1e-15
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VDDD vddd 0 {vddd}

* --- controls through kit buffers on VDDD (real edges)
.param tr=0.2n
VCBE cbe 0 pwl(0 0 {t_on} 0 {t_on+tr} {vddd})
VCAZ caz 0 pwl(0 0 {t_az} 0 {t_az+tr} {vddd} {t_azf} {vddd} {t_azf+tr} 0)
VCAI cai 0 pwl(0 0 {t_az} 0 {t_az+tr} {vddd} {t_aif} {vddd} {t_aif+tr} 0)
VCCK cck 0 pwl(0 0 {t_chr} 0 {t_chr+tr} {vddd} {t_chf} {vddd} {t_chf+tr} 0)
VCTH cth 0 pwl(0 0 {t_thr} 0 {t_thr+tr} {vddd})
VCRD crd 0 pwl(0 0 {t_rdy} 0 {t_rdy+tr} {vddd})
XB1 cbe vssa vssa vddd vddd bias_en sky130_fd_sc_hd__buf_2
XB2 caz vssa vssa vddd vddd az sky130_fd_sc_hd__buf_2
XB3 cai vssa vssa vddd vddd azi sky130_fd_sc_hd__buf_2
XB4 cck vssa vssa vddd vddd chk sky130_fd_sc_hd__buf_2
XB5 cth vssa vssa vddd vddd thr sky130_fd_sc_hd__buf_2
XB6 crd vssa vssa vddd vddd ready sky130_fd_sc_hd__buf_2

* --- bias stand-in: the two unit diodes of gempix_bias, 1 uA each, gates clamped to a rail in OFF
.model swoff sw vt=0.9 vh=0.1 ron=100 roff=1e13
VOFF offc 0 pwl(0 {vddd} {t_on} {vddd} {t_on+tr} 0)
IBP vbp vssa pwl(0 0 {t_on} 0 {t_on+10n} 1u)
XDBP vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
SBP vbp vdda offc 0 swoff
IBN vdda vbn pwl(0 0 {t_on} 0 {t_on+10n} 1u)
XDBN vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
SBN vbn vssa offc 0 swoff
VCP vcp 0 {vdd-0.95}
VCN vcn 0 0.8

* --- threshold levels through the column line (10 kOhm, 1 pF)
VTL vtl0 0 {vthl}
RTL vtl0 vthl 10k
CTL vthl 0 1p
VTH vth0 0 {vthh}
RTH vth0 vthh 10k
CTH vthh 0 1p

* --- INP: csa_out stand-in through 10 kOhm
VIN inp0 0 pwl(0 0 0.6u 0 0.7u {vb})
RIN inp0 inp 10k
CIN inp 0 20f

XDUT inp dout dchk az azi chk thr ready vthl vthh bias_en vbp vbn vcp vcn vdda vssa gempix_disc

* --- loads: DOUT on a kit flip-flop clock pin + 20 fF, DCHK on a kit buffer input
XFF dout vssa vssa vssa vddd vddd ffq sky130_fd_sc_hd__dfxtp_1
CDOUT dout 0 20f
XBD dchk vssa vssa vddd vddd dchk_d sky130_fd_sc_hd__buf_2

.save v(inp) v(dchk) v(xdut.ref) v(xdut.a) v(xdut.b) v(xdut.og) v(xdut.or)
.tran 1n 104u 0 20n

.control
run
meas tran r1 find v(xdut.ref) at=4u
meas tran r2 find v(xdut.ref) at=104u
meas tran a1 find v(xdut.a) at=4u
meas tran a2 find v(xdut.a) at=104u
meas tran b1 find v(xdut.b) at=4u
meas tran b2 find v(xdut.b) at=104u
meas tran o1 find v(xdut.og) at=4u
meas tran o2 find v(xdut.or) at=4u
meas tran o3 find v(xdut.og) at=2.44u
meas tran o4 find v(xdut.or) at=2.44u
meas tran r3 find v(xdut.ref) at=2.44u
meas tran d1 find v(dchk) at=104u
let gain = ((o1-o2)-(o3-o4))/(r1-r3)
let droop_ref_mv_per_ms = (r2-r1)*1e3/0.1
let droop_a_mv_per_ms = (a2-a1)*1e3/0.1
let droop_b_mv_per_ms = (b2-b1)*1e3/0.1
let droop_ab_mv_per_ms = ((a2-b2)-(a1-b1))*1e3/0.1
let droop_in_mv_per_ms = droop_ab_mv_per_ms/gain
let dchk_end = d1
echo "preamp_gain = $&gain"
echo "droop_ref_mv_per_ms = $&droop_ref_mv_per_ms"
echo "droop_a_mv_per_ms = $&droop_a_mv_per_ms"
echo "droop_b_mv_per_ms = $&droop_b_mv_per_ms"
echo "droop_ab_mv_per_ms = $&droop_ab_mv_per_ms"
echo "droop_in_mv_per_ms = $&droop_in_mv_per_ms"
echo "dchk_end = $&dchk_end"
.endc
.end
