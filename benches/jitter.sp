gempix jitter: ToA jitter at 2 fC, and the noise frozen by a correction (.noise estimates)

.param ileak=5n qhit=2f ncal=1000 qcal={ncal*1.602176634e-19}
.param t_on=0.2u t_rstf=0.6u t_az=1.8u t_azf=2.6u t_aif=2.6125u t_chr=2.625u t_chf=3.125u t_thr=3.1375u
.param t_rdy=3.3375u t_hit=4.2u t_cal=5.2u t_ramp=5.45u
.param tr=0.2n

* supplies, IREF from the bias DAC and the DAC voltages through their column lines (as in the transient benches)
.include benches/gempix_dacs.spice
.include blocks/gempix_disc.spice
* VBL: its ramp's two parts start idle (delay 1 s); the control section sets them
VVBL vbl_s vbl_fast {vbl}
VFAST vbl_fast vbl_slow dc 0 pulse(0 0 1 1n 1n 1 2)
VSLOW vbl_slow 0 dc 0 pulse(0 0 1 1n 1n 1 2)

* controls: DC value = READY state; PWL = the sequence; through kit buf_2 (A VGND VNB VPB VPWR X)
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

* sensor: 100 fF, 5 nA leakage out of IN; the hit (2 fC in 1 ns) and the calibration pulse (1000 e)
Cdet in 0 100f
Ileak in 0 {ileak}
Ihit in 0 dc 0 ac 1 pwl(0 0 {t_hit} 0 {t_hit+0.1n} {qhit/1n} {t_hit+1.0n} {qhit/1n} {t_hit+1.1n} 0
+ {t_cal} 0 {t_cal+0.1n} {qcal/1n} {t_cal+1.0n} {qcal/1n} {t_cal+1.1n} 0)
VINJ inj 0 0

* the blocks, wired as in gempix_pixel (FB tied to OUT), with its wire estimates on csa_out and the bias nets
XBIAS iref bias_en vbp vcp vbn vcn vbk vdda 0 gempix_bias
XCSA in inj csa_out csa_out vbl rst bias_en vbp vcp vbn vcn vbk vdda 0 gempix_csa
XDISC csa_out dout dchk az azi chk thr ready vthl vthh bias_en vbp vbn vcp vcn vdda 0 gempix_disc
* wire estimate: as in gempix_pixel
Cw_csa csa_out 0 3f
Cw_vbp vbp 0 5f
Cw_vcp vcp 0 5f
Cw_vbn vbn 0 5f
Cw_vcn vcn 0 5f
Cw_vbk vbk 0 3f
* loads: DOUT on a kit flip-flop's clock pin and 20 fF; DCHK on the sequencer's kit buf_1
XFF dout 0 0 0 vddd vddd ffq sky130_fd_sc_hd__dfxtp_1
Cw_dout dout 0 20f
XRXD dchk 0 0 vddd vddd dchk_b sky130_fd_sc_hd__buf_1
Cw_dchk dchk 0 5f

* holds for the READY-state .noise point: open (1e20 Ohm) in the transient, 10 MOhm to the held value after
Rh_ref xdisc.ref href 1e20 noisy=0
Vh_ref href 0 0
Rh_a xdisc.xcore.a ha 1e20 noisy=0
Vh_a ha 0 0
Rh_b xdisc.xcore.b hb 1e20 noisy=0
Vh_b hb 0 0

.csparam ncalc={ncal} vdddc={vddd} t_azfc={t_azf} t_chrc={t_chr} t_chfc={t_chf} t_hitc={t_hit} t_calc={t_cal}
.csparam vddc={vdd} t_rampc={t_ramp} t_thrc={t_thr}
.tran 0.2n 12u
.control
save v(csa_out) v(xdisc.ref) v(xdisc.xcore.a) v(xdisc.xcore.b) v(xdisc.xcore.or) v(xdisc.xcore.og) v(dout)
* ---- transient to the ramp, then the ramp to the trip
* The ramp's fast part goes to 80% of REF over csa_out in 0.5 us, well under the trip, or the trip reads high
* by the comparator's lag at its rate; then 2.2 mV/us up to 8 mV over REF.
let t_pre = $&t_rampc - 10n
stop when time gt $&t_pre
run
let n_now = length(time) - 1
let lift = v(xdisc.ref)[n_now] - v(csa_out)[n_now]
let dv_fast = 0.8 * lift
let dv_slow = 0.2 * lift + 8m
let t_slow_part = dv_slow / 2.2e3
let t_fast = $&t_rampc + 0.5u
let t_ramp_end = t_fast + t_slow_part
alter @vfast[pulse] = [ 0 $&dv_fast $&t_rampc 0.5u 1n 1 2 ]
alter @vslow[pulse] = [ 0 $&dv_slow $&t_fast $&t_slow_part 1n 1 2 ]
let vfull = 0.9 * $&vddc
delete all
stop when time gt $&t_rampc when v(dout) gt $&vfull
resume
delete all
* waveforms and settings for the check's margin (post step)
set wr_singlescale
set wr_vecnames
option numdgt=12
let csa_out = v(csa_out)
let ref = v(xdisc.ref)
let dout = v(dout)
let pre_r = v(xdisc.xcore.or)
let pre_g = v(xdisc.xcore.og)
let b = v(xdisc.xcore.b)
wrdata jitter.dat csa_out ref dout pre_r pre_g b
echo "vdd $&vddc" > jitter.args
echo "t_chr $&t_chrc" >> jitter.args
echo "t_chf $&t_chfc" >> jitter.args
echo "t_thr $&t_thrc" >> jitter.args
echo "t_cal $&t_calc" >> jitter.args
echo "t_ramp $&t_rampc" >> jitter.args
echo "t_ramp_end $&t_ramp_end" >> jitter.args
* ---- transient: stored values, trip, slopes, gains
let vd = v(xdisc.xcore.or) - v(xdisc.xcore.og)
let vab = v(xdisc.xcore.a) - v(xdisc.xcore.b)
let t_s = t_azfc - 5n
meas tran vab_az find vab at=t_s
let t_h = t_chrc - 1n
let t_c = t_chfc - 5n
meas tran ref_h find v(xdisc.ref) at=t_h
meas tran ref_c find v(xdisc.ref) at=t_c
meas tran vd_h find vd at=t_h
meas tran vd_c find vd at=t_c
meas tran csa_h find v(csa_out) at=t_h
meas tran csa_c find v(csa_out) at=t_c
* the preamp's input is csa_out - REF once AZI has fallen; the check step kicks csa_out a little too
let pre_gain = (vd_c - vd_h) / ((csa_c - ref_c) - (csa_h - ref_h))
let t_b = t_hitc - 2n
meas tran ref_hold find v(xdisc.ref) at=t_b
meas tran a_hold find v(xdisc.xcore.a) at=t_b
meas tran b_hold find v(xdisc.xcore.b) at=t_b
meas tran csa_b find v(csa_out) at=t_b
* the push-pull trips where A - B returns to its stored value
let t_h2 = t_hitc + 30n
meas tran t_trip when vab=vab_az cross=1 from=t_hitc to=t_h2
let dvd = deriv(vd)
meas tran slope_pre find dvd at=t_trip
* the CSA's own slope where csa_out crosses the held reference (the threshold)
let dcsa = deriv(v(csa_out))
meas tran t_cross when v(csa_out)=ref_hold cross=1 from=t_hitc to=t_h2
meas tran slope_csa find dcsa at=t_cross
* peak gain of the 1000 e calibration pulse
let t_cb = t_calc - 1n
let t_ce = t_calc + 100n
meas tran cal_b find v(csa_out) at=t_cb
meas tran cal_p max v(csa_out) from=t_calc to=t_ce
let gain = (cal_p - cal_b) / ncalc

* ---- READY state: hold REF, A, B at their values before the hit
* (each analysis makes plots with its own numbers; $curplot names them, and the figures are gathered in the
* transient's plot at the end)
alter vh_ref dc = $&ref_hold
alter vh_a dc = $&a_hold
alter vh_b dc = $&b_hold
alter rh_ref = 1e7
alter rh_a = 1e7
alter rh_b = 1e7
save all
* the .noise points are DC solutions of the whole macro: ngspice's default gmin (1e-12 S) for them; the
* transient keeps the configuration's 1e-15 S (held nodes; a .noise point has no held node left floating)
option gmin=1e-12
op
let err_ref = abs(v(xdisc.ref) - tran1.ref_hold)
let err_a = abs(v(xdisc.xcore.a) - tran1.a_hold)
let err_b = abs(v(xdisc.xcore.b) - tran1.b_hold)
let held_ok = (err_ref lt 1e-4) * (err_a lt 1e-4) * (err_b lt 1e-4)
set p_rdy = $curplot
noise v(xdisc.xcore.or, xdisc.xcore.og) ihit dec 20 1k 10g
set p_npre = $curplot
noise v(csa_out) ihit dec 20 1k 10g
set p_ncsa = $curplot

* ---- AZ state: both preamp inputs on REF, REF on csa_out through the band-limited path
alter rh_ref = 1e20
alter rh_a = 1e20
alter rh_b = 1e20
alter vcaz dc = $&vdddc
alter vcai dc = $&vdddc
alter vcth dc = 0
alter vcrd dc = 0
op
let az_err = abs(v(xdisc.ref) - v(csa_out))
set p_az = $curplot
noise v(xdisc.ref) ihit dec 20 1k 10g
set p_nref = $curplot
noise v(xdisc.xcore.or, xdisc.xcore.og) ihit dec 20 1k 10g
set p_nazp = $curplot
* csa_out in AZ: the noise that the check sees
noise v(csa_out) ihit dec 20 1k 10g
set p_ncaz = $curplot

* ---- figures
setplot tran1
let held_ok = {$p_rdy}.held_ok
let az_err = {$p_az}.az_err
let vn_pre = {$p_npre}.onoise_total
let vn_csa = {$p_ncsa}.onoise_total
let vn_ref = {$p_nref}.onoise_total
let vn_azpre = {$p_nazp}.onoise_total
let vn_csa_az = {$p_ncaz}.onoise_total
let jitter_ps = vn_pre / abs(slope_pre) * 1e12
let jitter_csa_ps = vn_csa / abs(slope_csa) * 1e12
let thr_noise_v = sqrt(vn_ref^2 + (vn_azpre / pre_gain)^2)
let thr_noise_e = thr_noise_v / gain
let vn_pre_uv = vn_pre * 1e6
let vn_csa_uv = vn_csa * 1e6
let vn_ref_uv = vn_ref * 1e6
let vn_azpre_uv = vn_azpre * 1e6
let vn_csa_az_uv = vn_csa_az * 1e6
let thr_noise_uv = thr_noise_v * 1e6
let slope_pre_mv_per_ns = abs(slope_pre) * 1e-6
let slope_csa_mv_per_ns = abs(slope_csa) * 1e-6
let gain_uv_per_e = gain * 1e6
let az_ref_err_uv = az_err * 1e6
print pre_gain gain_uv_per_e vn_pre_uv slope_pre_mv_per_ns vn_csa_uv slope_csa_mv_per_ns jitter_csa_ps
let held_err_uv = 1e6 * max({$p_rdy}.err_ref, max({$p_rdy}.err_a, {$p_rdy}.err_b))
print vn_ref_uv vn_azpre_uv thr_noise_uv az_ref_err_uv held_err_uv vn_csa_az_uv
echo "vn_csa_az_uv $&vn_csa_az_uv" >> jitter.args
if held_ok gt 0.5
  print jitter_ps
else
  echo "jitter: a held node of the READY point is off its transient value: no jitter_ps"
end
if az_err lt 1e-3
  print thr_noise_e
else
  echo "jitter: REF is not within 1 mV of csa_out in the AZ state: no thr_noise_e"
end
.endc
.end
