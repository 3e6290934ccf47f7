gempix enc: equivalent noise charge of gempix_csa with a 100 fF detector and 5 nA leakage

* 1000 e stays under the threshold, so no DOUT edge kicks OUT near the pulse's peak
.param cdet=100f ncal=1000 qsig={ncal*1.602177e-19}
.param tr=0.2n t_azf=0.1u t_aif=0.1125u t_chr=0.125u t_chf=0.625u t_thr=0.6375u t_rdy=0.8375u t_sig=1u

* supplies, IREF and the DAC voltages through their column lines
.include benches/gempix_dacs.spice
.include blocks/gempix_disc.spice
VVBL vbl_s 0 {vbl}

* ---- CONTROLS
* through kit buf_2 (A VGND VNB VPB VPWR X); DC value = AZ, the transient runs into READY
VCBE cbe 0 dc {vddd}
VCRS crs 0 dc 0
VCAZ caz 0 dc {vddd} pwl(0 {vddd} {t_azf} {vddd} {t_azf+tr} 0)
VCAI cai 0 dc {vddd} pwl(0 {vddd} {t_aif} {vddd} {t_aif+tr} 0)
VCCK cck 0 dc 0 pwl(0 0 {t_chr} 0 {t_chr+tr} {vddd} {t_chf} {vddd} {t_chf+tr} 0)
VCTH cth 0 dc 0 pwl(0 0 {t_thr} 0 {t_thr+tr} {vddd})
VCRD crd 0 dc 0 pwl(0 0 {t_rdy} 0 {t_rdy+tr} {vddd})
XB1 cbe 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
XB2 crs 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
XB3 caz 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
XB4 cai 0 0 vddd vddd azi sky130_fd_sc_hd__buf_2
XB5 cck 0 0 vddd vddd chk sky130_fd_sc_hd__buf_2
XB6 cth 0 0 vddd vddd thr sky130_fd_sc_hd__buf_2
XB7 crd 0 0 vddd vddd ready sky130_fd_sc_hd__buf_2

* ---- BLOCKS
XBIAS iref bias_en vbp vcp vbn vcn vbk vdda 0 gempix_bias
XCSA in inj out out vbl rst bias_en vbp vcp vbn vcn vbk vdda 0 gempix_csa
XDISC out dout dchk az azi chk thr ready vthl vthh bias_en vbp vbn vcp vcn vdda 0 gempix_disc
* wire estimates: as in gempix_pixel
Cw_csa out 0 3f
Cw_vbp vbp 0 5f
Cw_vcp vcp 0 5f
Cw_vbn vbn 0 5f
Cw_vcn vcn 0 5f
Cw_vbk vbk 0 3f
* DOUT on a kit flip-flop's clock pin and 20 fF; DCHK on the sequencer's kit buf_1
XFF dout 0 0 0 vddd vddd ffq sky130_fd_sc_hd__dfxtp_1
Cw_dout dout 0 20f
XRXD dchk 0 0 vddd vddd dchk_b sky130_fd_sc_hd__buf_1
Cw_dchk dchk 0 5f

* ---- SENSOR
* ngspice's current sources are noiseless, so the leakage's shot noise 2 q IL comes from a resistor of
* 2 kT / (q IL) held at 27 C and AC-coupled to IN
Cdet in 0 {cdet}
Ileak in 0 5n
Rshot in nshot {2*1.380649e-23*300.15/(1.602177e-19*5n)} temp=27
Cshot nshot 0 10n
Isig in 0 dc 0 ac 1 pwl(0 0 {t_sig} 0 {t_sig+0.1n} {qsig/1n} {t_sig+1.0n} {qsig/1n} {t_sig+1.1n} 0)
Vinj inj 0 0

* ---- HOLDS FOR THE .NOISE POINT
* open (1e20 Ohm) in the transient, then 10 MOhm to the value before the pulse
Rh_ref xdisc.ref href 1e20 noisy=0
Vh_ref href 0 0
Rh_a xdisc.xcore.a ha 1e20 noisy=0
Vh_a ha 0 0
Rh_b xdisc.xcore.b hb 1e20 noisy=0
Vh_b hb 0 0

.csparam vdddc={vddd} ncalc={ncal} t_sigc={t_sig}
.tran 0.1n {t_sig+80n}
.control
save v(out) v(xdisc.ref) v(xdisc.xcore.a) v(xdisc.xcore.b) v(dout)
run
* ---- PEAK GAIN
let t_b = t_sigc - 1n
let t_e = t_sigc + 80n
meas tran vbase find v(out) at=t_b
meas tran vpeak max v(out) from=t_sigc to=t_e
meas tran dout_max max v(dout) from=t_b to=t_e
let gain = (vpeak - vbase)/ncalc
meas tran ref_hold find v(xdisc.ref) at=t_b
meas tran a_hold find v(xdisc.xcore.a) at=t_b
meas tran b_hold find v(xdisc.xcore.b) at=t_b

* ---- READY .NOISE POINT
alter vcaz dc = 0
alter vcai dc = 0
alter vcth dc = $&vdddc
alter vcrd dc = $&vdddc
alter vh_ref dc = $&ref_hold
alter vh_a dc = $&a_hold
alter vh_b dc = $&b_hold
alter rh_ref = 1e7
alter rh_a = 1e7
alter rh_b = 1e7
save all
* the .noise point is a DC solution of the whole macro: ngspice's default gmin, as in jitter
option gmin=1e-12
op
let held_err_uv = 1e6 * max(abs(v(xdisc.ref) - tran1.ref_hold), max(abs(v(xdisc.xcore.a) - tran1.a_hold), abs(v(xdisc.xcore.b) - tran1.b_hold)))
set p_op = $curplot
* one summary point gives the noise by device
noise v(out) isig dec 20 1k 10g 1
setplot noise2
let vn = onoise_total
let n_in = onoise_total.m.xcsa.xm1.msky130_fd_pr__nfet_01v8
let n_pair = onoise_total.m.xcsa.xk1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xcsa.xk2.msky130_fd_pr__pfet_01v8^2
let n_tail = onoise_total.m.xcsa.xkt1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xcsa.xkt2.msky130_fd_pr__pfet_01v8^2
let n_mir = onoise_total.m.xcsa.xkm1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xcsa.xkm2.msky130_fd_pr__nfet_01v8^2
let n_leak = onoise_total_rshot
let sh_in = 100*n_in^2/vn^2
let sh_krum = 100*(n_pair + n_tail + n_mir)/vn^2
let sh_leak = 100*n_leak^2/vn^2

* ---- FIGURES
setplot tran1
let enc = noise2.vn/gain
let gainuv = gain*1e6
let vnuv = noise2.vn*1e6
let held_err_uv = {$p_op}.held_err_uv
print held_err_uv
if dout_max gt 0.9
  echo "enc: the discriminator fired on the pulse: no enc_e"
  quit 1
end
if held_err_uv gt 100
  echo "enc: a held node of the .noise point is more than 0.1 mV off its transient value: no enc_e"
  quit 1
end
echo "enc_e = $&enc"
echo "gain_uv_per_e = $&gainuv"
echo "vnoise_uv = $&vnuv"
echo "noise_in_dev_pct = $&noise2.sh_in"
echo "noise_krum_pct = $&noise2.sh_krum"
echo "noise_leak_pct = $&noise2.sh_leak"
.endc
.end
