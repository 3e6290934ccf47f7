gempix disc_tran: gempix_disc wake-up, correction, check, one 2 fC-like hit and a slow threshold ramp
.param vb=0.58 vthl=0.70 vthh=0.85
.param t_on=0.2u t_az=1.4u t_azf=2.4u t_aif=2.4125u t_chr=2.425u t_chf=2.925u t_thr=2.9375u t_rdy=3.1375u
.param t_hit=3.6u t_r0=4.5u t_r1=5.5u t_r2=55.5u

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
* VCN as the bias cell makes it: 25 mV under VBN, tracking the corner (VSSA in OFF)
EVCN vcn 0 vbn 0 0.97

* --- threshold levels through the column line (10 kOhm, 1 pF)
VTL vtl0 0 {vthl}
RTL vtl0 vthl 10k
CTL vthl 0 1p
VTH vth0 0 {vthh}
RTH vth0 vthh 10k
CTH vthh 0 1p

* --- INP: csa_out stand-in through 10 kOhm
* hit at 3.6 us; from 4.5 us +10 mV in 1 us, then 0.2 mV/us, slow enough to read the static threshold
VIN inp0 0 pwl(0 0 0.6u 0 0.7u {vb} {t_hit} {vb} {t_hit+5n} {vb+0.150} {t_hit+5n+115.4n} {vb}
+ {t_r0} {vb} {t_r1} {vb+0.010} {t_r2} {vb+0.020})
RIN inp0 inp 10k
CIN inp 0 20f

XDUT inp dout dchk az azi chk thr ready vthl vthh bias_en vbp vbn vcp vcn vdda vssa gempix_disc

* --- loads: DOUT on a kit flip-flop clock pin + 20 fF, DCHK on a kit buffer input
XFF dout vssa vssa vssa vddd vddd ffq sky130_fd_sc_hd__dfxtp_1
CDOUT dout 0 20f
XBD dchk vssa vssa vddd vddd dchk_d sky130_fd_sc_hd__buf_2

.save v(xdut.f) v(xdut.d) v(inp) v(dout) v(dchk) v(xdut.ref) v(xdut.g) v(xdut.x) v(xdut.a) v(xdut.b) v(xdut.y) v(xdut.og) v(xdut.or)
+ v(ready) v(az) v(azi) v(chk) v(thr) i(vdda)
+ @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmu.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmd.msky130_fd_pr__nfet_01v8[id]
.tran 0.5n 55.6u 0 10n

.control
run
let vb = 0.58
* preamp and push-pull currents, just before the hit (READY, idle)
meas tran i_tail avg @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[id] from=3.4u to=3.55u
meas tran i_mu avg @m.xdut.xmu.msky130_fd_pr__nfet_01v8[id] from=3.4u to=3.55u
meas tran i_md avg @m.xdut.xmd.msky130_fd_pr__nfet_01v8[id] from=3.4u to=3.55u
meas tran i_mu_az avg @m.xdut.xmu.msky130_fd_pr__nfet_01v8[id] from=2.2u to=2.35u
meas tran i_vdda_idle avg i(vdda) from=3.4u to=3.55u
* power-down: VDDA current in OFF (the bias stand-in draws nothing then)
meas tran i_off avg i(vdda) from=0.05u to=0.19u
* REF against INP at the end of AZ and after S opened
meas tran ref_az find v(xdut.ref) at=2.395u
meas tran inp_az find v(inp) at=2.395u
meas tran ref_hold find v(xdut.ref) at=2.42u
meas tran ref_chk find v(xdut.ref) at=2.9u
meas tran ref_rdy find v(xdut.ref) at=3.5u
meas tran ref_pre find v(xdut.ref) at=4.49u
meas tran dchk_chk find v(dchk) at=2.92u
meas tran dout_early max v(dout) from=0 to={3.1375u}
meas tran t_cross when v(inp)={vb+0.0128} rise=1 from=3.59u
meas tran t_out when v(dout)=0.9 rise=1 from=3.59u
meas tran t_trip when v(dchk)=0.9 rise=1 from=4.45u
meas tran v_trip find v(inp) when v(dchk)=0.9 rise=1 from=4.45u
* static offsets in the AZ state, and the preamp gain from the CHK step
meas tran d_or find v(xdut.or) at=2.395u
meas tran d_og find v(xdut.og) at=2.395u
meas tran e_a find v(xdut.a) at=2.395u
meas tran e_b find v(xdut.b) at=2.395u
meas tran c_or find v(xdut.or) at=2.9u
meas tran c_og find v(xdut.og) at=2.9u
meas tran h_or find v(xdut.or) at=2.42u
meas tran h_og find v(xdut.og) at=2.42u
* count DOUT pulses from READY to the ramp
meas tran n1 when v(dout)=0.9 rise=1 from=3.14u to=4.45u
meas tran n2 when v(dout)=0.9 rise=2 from=3.14u to=4.45u
meas tran t_fall when v(dout)=0.9 fall=1 from=3.59u
let pulses = 0
if n1 > 0
  let pulses = 1
end
if n2 > 0
  let pulses = 2
end
let i_pre_ua = abs(6*i_tail*1e6)
let i_pp_ua = (i_mu + i_md)*1e6
let i_mu_az_ua = i_mu_az*1e6
let i_vdda_ua = -i_vdda_idle*1e6
let ipd_na = -i_off*1e9
let ref_err_mv = (ref_az - inp_az)*1000
let ref_step_mv = (ref_hold - ref_az)*1000
let chk_step_mv = (ref_chk - ref_hold)*1000
let thr_step_mv = (ref_rdy - ref_hold)*1000
let thr_mv = (v_trip - inp_az)*1000
let resid_mv = (v_trip - ref_pre)*1000
let gain = -((c_or - c_og) - (h_or - h_og))/(ref_chk - ref_hold)
let raw_mv = thr_step_mv + ((e_a - e_b) - (d_or - d_og))/gain*1000
let chk_ok = 0
if dchk_chk > 0.9
  let chk_ok = 1
end
let dout_early_v = dout_early
let delay_ns = (t_out - t_cross)*1e9
let tot_ns = (t_fall - t_out)*1e9
let ref_drift_uv = (ref_pre - ref_rdy)*1e6
echo "thr_mv = $&thr_mv"
echo "resid_mv = $&resid_mv"
echo "raw_mv = $&raw_mv"
echo "preamp_gain = $&gain"
echo "chk_ok = $&chk_ok"
echo "dout_early_v = $&dout_early_v"
echo "pulses = $&pulses"
echo "delay_ns = $&delay_ns"
echo "tot_ns = $&tot_ns"
echo "ref_err_mv = $&ref_err_mv"
echo "ref_step_mv = $&ref_step_mv"
echo "chk_step_mv = $&chk_step_mv"
echo "thr_step_mv = $&thr_step_mv"
echo "ref_drift_uv = $&ref_drift_uv"
echo "i_pre_ua = $&i_pre_ua"
echo "i_pp_ua = $&i_pp_ua"
echo "i_mu_az_ua = $&i_mu_az_ua"
echo "i_vdda_ua = $&i_vdda_ua"
echo "ipd_na = $&ipd_na"
.endc
.end
