gempix frozen: threshold of one correction with the CSA's noise injected at IN (seeded, brute force)

.param noise_gain=1
.param ileak=5n
.param t_on=0.2u t_rstf=0.6u t_az=1.8u t_azf=2.6u t_aif=2.6125u t_chr=2.625u t_chf=3.125u t_thr=3.1375u
.param t_rdy=3.3375u t_cal=4.4u q_cal_e=1000 t_ramp=5.4u t_fast=5.9u dv_fast=8m t_ramp_end=12.9u dv_ramp=22m
.param tr=0.2n t_noise_end={t_azf+50n}

.include benches/gempix_dacs.spice
.include blocks/gempix_disc.spice
VVBL vbl_s 0 pwl(0 {vbl} {t_ramp} {vbl} {t_fast} {vbl+dv_fast} {t_ramp_end} {vbl+dv_ramp})

* ---- CONTROLS
* DC value = READY state; PWL = the sequence; through kit buf_2 (A VGND VNB VPB VPWR X)
VCBE cbe 0 dc {vddd} pwl(0 0 {t_on} 0 {t_on+tr} {vddd})
VCRS crs 0 dc 0 pwl(0 {vddd} {t_rstf} {vddd} {t_rstf+tr} 0)
VCAZ caz 0 dc 0 pwl(0 0 {t_az} 0 {t_az+tr} {vddd} {t_azf} {vddd} {t_azf+tr} 0)
VCAI cai 0 dc 0 pwl(0 0 {t_az} 0 {t_az+tr} {vddd} {t_aif} {vddd} {t_aif+tr} 0)
VCCK cck 0 dc 0 pwl(0 0 {t_chr} 0 {t_chr+tr} {vddd} {t_chf} {vddd} {t_chf+tr} 0)
VCTH cth 0 dc {vddd} pwl(0 0 {t_thr} 0 {t_thr+tr} {vddd})
VCRD crd 0 dc {vddd} pwl(0 0 {t_rdy} 0 {t_rdy+tr} {vddd})
XB1 cbe 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
XB2 crs 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
XB3 caz 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
XB4 cai 0 0 vddd vddd azi sky130_fd_sc_hd__buf_2
XB5 cck 0 0 vddd vddd chk sky130_fd_sc_hd__buf_2
XB6 cth 0 0 vddd vddd thr sky130_fd_sc_hd__buf_2
XB7 crd 0 0 vddd vddd ready sky130_fd_sc_hd__buf_2

* ---- SENSOR
* 100 fF, 5 nA leakage out of IN, the calibration pulse (q_cal_e in 1 ns) and the injected noise
Cdet in 0 100f
Ileak in 0 {ileak}
.param qcal={q_cal_e*1.602176634e-19}
Ical in 0 dc 0 ac 1 pwl(0 0 {t_cal} 0 {t_cal+0.1n} {qcal/1n} {t_cal+1.0n} {qcal/1n} {t_cal+1.1n} 0)
* placeholder waveform, replaced in the control section before the transient
Inoise in 0 pwl(0 0 1n 0)
VINJ inj 0 0

* ---- BLOCKS
* wired as in gempix_pixel (FB tied to OUT), with its wire estimates on csa_out and the bias nets
XBIAS iref bias_en vbp vcp vbn vcn vbk vdda 0 gempix_bias
XCSA in inj csa_out csa_out vbl rst bias_en vbp vcp vbn vcn vbk vdda 0 gempix_csa
XDISC csa_out dout dchk az azi chk thr ready vthl vthh bias_en vbp vbn vcp vcn vdda 0 gempix_disc
Cw_csa csa_out 0 3f
Cw_vbp vbp 0 5f
Cw_vcp vcp 0 5f
Cw_vbn vbn 0 5f
Cw_vcn vcn 0 5f
Cw_vbk vbk 0 3f

* ---- LOADS
XFF dout 0 0 0 vddd vddd ffq sky130_fd_sc_hd__dfxtp_1
Cw_dout dout 0 20f
XRXD dchk 0 0 vddd vddd dchk_b sky130_fd_sc_hd__buf_1
Cw_dchk dchk 0 5f

.csparam gainc={noise_gain} vdddc={vddd} vddc={vdd} vstopc={0.9*vdd} t_noise_endc={t_noise_end}
.csparam t_rampc={t_ramp} t_ramp_endc={t_ramp_end} t_calc={t_cal} q_calc={q_cal_e}
.tran 1n 13u
.control
* ---- INPUT-REFERRED SPECTRUM, AZ STATE
* (ngspice's default gmin for the DC point of the whole macro, as in jitter; the transient keeps 1e-15 S)
option gmin=1e-12
alter vcaz dc = $&vdddc
alter vcai dc = $&vdddc
alter vcth dc = 0
alter vcrd dc = 0
op
noise v(csa_out) ical dec 20 1k 20meg
setplot previous
set p_nin = $curplot
noise v(xdisc.ref) ical dec 20 1k 10g
set p_nref = $curplot
alter vcaz dc = 0
alter vcai dc = 0
alter vcth dc = $&vdddc
alter vcrd dc = $&vdddc
option gmin=1e-15

* ---- SEEDED TONES
setplot $p_nin
let f = frequency
let s_in = inoise_spectrum
let ntone = length(f)
let df = f * (10^(1/40) - 10^(-1/40))
let gx = sgauss(vector(ntone))
let gy = sgauss(vector(ntone))
* interleaved PWL vector (t0 i0 t1 i1 ...) on a 2 ns grid up to t_noise_end, then zero
let npt = floor(t_noise_endc / 2n) + 1
let idx = vector(2 * npt)
let even = 1 - (idx - 2 * floor(idx / 2))
let tt = floor(idx / 2) * 2n
let inz = 0 * tt
let k = 0
while k lt ntone
  let sk = gainc * s_in[k] * sqrt(df[k])
  let w = 2 * pi * f[k]
  let inz = inz + sk * (gx[k] * cos(w * tt) + gy[k] * sin(w * tt))
  let k = k + 1
end
let inz_end = inz * (tt lt (t_noise_endc - 3n))
let vn_in_tone_na = 1e9 * sqrt(mean(inz_end * inz_end * (1 - even)) * 2)
let pw = even * tt + (1 - even) * inz_end
print vn_in_tone_na
setplot $p_nref
let vn_ref_uv = onoise_total * 1e6
print vn_ref_uv

* ---- TRANSIENTS: without, then with the noise; each stops once DOUT has risen to 90% after the ramp began
save v(dout) v(ready) v(csa_out) v(az) v(chk) v(xdisc.ref) v(xdisc.xcore.or) v(xdisc.xcore.og)
set wr_singlescale
set wr_vecnames
option numdgt=12
stop when time gt $&t_rampc when v(dout) gt $&vstopc
tran 1n 13u
let ready = v(ready)
let dout = v(dout)
let csa_out = v(csa_out)
let az = v(az)
let chk = v(chk)
let ref = v(xdisc.ref)
let pre_r = v(xdisc.xcore.or)
let pre_g = v(xdisc.xcore.og)
wrdata frozen0.dat ready dout csa_out az chk ref pre_r pre_g
delete all
setplot $p_nin
alter @inoise[pwl] = pw
stop when time gt $&t_rampc when v(dout) gt $&vstopc
tran 1n 13u
let ready = v(ready)
let dout = v(dout)
let csa_out = v(csa_out)
let az = v(az)
let chk = v(chk)
let ref = v(xdisc.ref)
let pre_r = v(xdisc.xcore.or)
let pre_g = v(xdisc.xcore.og)
wrdata frozen.dat ready dout csa_out az chk ref pre_r pre_g
echo "vdd $&vddc" > frozen.args
echo "t_ramp $&t_rampc" >> frozen.args
echo "t_ramp_end $&t_ramp_endc" >> frozen.args
echo "t_cal $&t_calc" >> frozen.args
echo "q_cal_e $&q_calc" >> frozen.args
.endc
.end
