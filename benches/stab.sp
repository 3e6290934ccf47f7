gempix stab: loop gain of the CSA's Cf loop with its real load in WAIT, AZ and READY (phase margin)
* cdet on IN: signoff sets 0 and 100f for csa_pm
.param cdet=100f
.param tr=0.2n t_azf=0.1u t_aif=0.1125u t_chr=0.125u t_chf=0.625u t_thr=0.6375u t_rdy=0.8375u

* supplies, IREF and the DAC voltages through their column lines
.include benches/gempix_dacs.spice
.include blocks/gempix_disc.spice
VVBL vbl_s 0 {vbl}

* ---- CONTROLS
* through kit buf_2 (A VGND VNB VPB VPWR X). DC value = AZ, and the transient runs the release, the check
* and THR into READY; each AC state sets the DC values afresh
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
XCSA in inj out fb vbl rst bias_en vbp vcp vbn vcn vbk vdda 0 gempix_csa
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
* detector capacitance and 5 nA leakage out of IN; the injection input at a pulser's DC level
Cdet in 0 {cdet}
Ileak in 0 5n
Vinj inj 0 0

* ---- TIAN PROBE
* 0 V in series from OUT to FB and a current into FB: one AC run injects voltage, the next current
Vprb fb out dc 0 ac 1
Iprb 0 fb dc 0 ac 0

* ---- HOLDS
* open (1e20 Ohm) until their state. WAIT holds E, the window timer's node, high by 10 kOhm, or its DC
* point would find the window open. READY holds REF, A and B by 10 MOhm at their transient values.
Rh_e xdisc.xctl.e he 1e20 noisy=0
Vh_e he 0 {vdd}
Rh_ref xdisc.ref href 1e20 noisy=0
Vh_ref href 0 0
Rh_a xdisc.xcore.a ha 1e20 noisy=0
Vh_a ha 0 0
Rh_b xdisc.xcore.b hb 1e20 noisy=0
Vh_b hb 0 0

.csparam vdddc={vddd}
.tran 0.5n 1u
.control
save v(xdisc.ref) v(xdisc.xcore.a) v(xdisc.xcore.b) v(out)
run
meas tran ref_hold find v(xdisc.ref) at=0.99u
meas tran a_hold find v(xdisc.xcore.a) at=0.99u
meas tran b_hold find v(xdisc.xcore.b) at=0.99u
save all
* the AC points are DC solutions of the whole macro: ngspice's default gmin, as in jitter
option gmin=1e-12

* ---- WAIT: every control low but BIAS_EN, RST released; the bypass closed
alter vcaz dc = 0
alter vcai dc = 0
alter rh_e = 1e4
op
let fs_on = v(xdisc.xctl.fs)
set p_wop = $curplot
ac dec 40 1k 10g
set p_wv = $curplot
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 1k 10g
set p_wi = $curplot
alter vprb acmag = 1
alter iprb acmag = 0

* ---- WAIT's window: the bypass open
alter rh_e = 1e20
op
let fs_on = v(xdisc.xctl.fs)
set p_nop = $curplot
ac dec 40 1k 10g
set p_nv = $curplot
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 1k 10g
set p_ni = $curplot
alter vprb acmag = 1
alter iprb acmag = 0

* ---- AZ
alter vcaz dc = $&vdddc
alter vcai dc = $&vdddc
op
ac dec 40 1k 10g
set p_av = $curplot
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 1k 10g
set p_ai = $curplot
alter vprb acmag = 1
alter iprb acmag = 0

* ---- READY
setplot tran1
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
op
let held_err_uv = 1e6 * max(abs(v(xdisc.ref) - tran1.ref_hold), max(abs(v(xdisc.xcore.a) - tran1.a_hold), abs(v(xdisc.xcore.b) - tran1.b_hold)))
set p_rop = $curplot
ac dec 40 1k 10g
set p_rv = $curplot
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 1k 10g
set p_ri = $curplot

* ---- PHASE MARGINS
* a meas that fails leaves its vector unset here, so the state prints no number and its row fails
setplot $p_wi
let tv = -{$p_wv}.v(out)/{$p_wv}.v(fb)
let iy = i(vprb)
let ti = iy/(1 - iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = cph(tl)*180/pi
meas ac ugf_hz when tmag=1 cross=last
meas ac ph_at_ugf find tph at=ugf_hz
let pm = 180 + ph_at_ugf
let ugfm = ugf_hz/1e6
echo "pm_deg = $&pm"
echo "pm_wait_deg = $&pm"
echo "ugf_wait_mhz = $&ugfm"

setplot $p_ni
let tv = -{$p_nv}.v(out)/{$p_nv}.v(fb)
let iy = i(vprb)
let ti = iy/(1 - iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = cph(tl)*180/pi
meas ac ugf_hz when tmag=1 cross=last
meas ac ph_at_ugf find tph at=ugf_hz
let pm = 180 + ph_at_ugf
let ugfm = ugf_hz/1e6
echo "pm_deg = $&pm"
echo "pm_window_deg = $&pm"
echo "ugf_window_mhz = $&ugfm"

setplot $p_ai
let tv = -{$p_av}.v(out)/{$p_av}.v(fb)
let iy = i(vprb)
let ti = iy/(1 - iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = cph(tl)*180/pi
meas ac ugf_hz when tmag=1 cross=last
meas ac ph_at_ugf find tph at=ugf_hz
let pm = 180 + ph_at_ugf
let ugfm = ugf_hz/1e6
echo "pm_deg = $&pm"
echo "pm_az_deg = $&pm"
echo "ugf_az_mhz = $&ugfm"

setplot $p_ri
let tv = -{$p_rv}.v(out)/{$p_rv}.v(fb)
let iy = i(vprb)
let ti = iy/(1 - iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = cph(tl)*180/pi
meas ac ugf_hz when tmag=1 cross=last
meas ac ph_at_ugf find tph at=ugf_hz
let pm = 180 + ph_at_ugf
let ugfm = ugf_hz/1e6
echo "pm_deg = $&pm"
echo "pm_ready_deg = $&pm"
echo "ugf_ready_mhz = $&ugfm"
setplot $p_rop
print held_err_uv
if held_err_uv gt 100
  echo "stab: a held node of the READY point is more than 0.1 mV off its transient value"
  quit 1
end
let fs_wait = {$p_wop}.fs_on
let fs_window = {$p_nop}.fs_on
print fs_wait fs_window
if (fs_wait lt 0.9) or (fs_window gt 0.9)
  echo "stab: the bypass is not closed in WAIT's point or not open in the window's"
  quit 1
end
.endc
.end
