gempix disc_speed: gempix_disc near the threshold (ToA, ToT end, ramps) and its kicks into INP
.param vb=0.58 vthl=0.70 vthh=0.86
.param t_on=0.2u t_az=1.4u t_azf=2.4u t_aif=2.4125u t_chr=2.425u t_chf=2.925u t_thr=2.9375u t_rdy=3.1375u
.param t_ha=3.5u t_hb=4.5u
* hit A: 150 mV peak, 1.3 mV/ns to +30 mV (92.3 ns), 0.2 mV/ns to VB (150 ns)
.param ta1={t_ha+5n} ta2={t_ha+5n+92.3n} ta3={t_ha+5n+92.3n+150n}
* hit B: 60 mV peak, 1.3 mV/ns to +30 mV (23.1 ns), 0.2 mV/ns to VB (150 ns)
.param tb1={t_hb+5n} tb2={t_hb+5n+23.1n} tb3={t_hb+5n+23.1n+150n}
* 2 mV/us ramp from tr0, then the static ramp: +8 mV at ts0 and 0.1 mV/us from ts1, which lags < 5 uV
.param tr0=5.5u tr1=15.5u tr2=16.5u ts0=18u ts1=19u ts2=109u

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
* (their 2 uA come from VDDA through VDDB, so VDDA carries the block alone)
.model swoff sw vt=0.9 vh=0.1 ron=100 roff=1e13
VDDB vddb 0 {vdd}
VOFF offc 0 pwl(0 {vddd} {t_on} {vddd} {t_on+tr} 0)
IBP vbp vssa pwl(0 0 {t_on} 0 {t_on+10n} 1u)
XDBP vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
SBP vbp vddb offc 0 swoff
IBN vddb vbn pwl(0 0 {t_on} 0 {t_on+10n} 1u)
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

* --- INP: csa_out stand-in through 10 kOhm plus 20 fF
VIN inp0 0 pwl(0 0 0.6u 0 0.7u {vb}
+ {t_ha} {vb} {ta1} {vb+0.150} {ta2} {vb+0.030} {ta3} {vb}
+ {t_hb} {vb} {tb1} {vb+0.060} {tb2} {vb+0.030} {tb3} {vb}
+ {tr0} {vb} {tr1} {vb+0.020} {tr2} {vb} {ts0} {vb} {ts1} {vb+0.008} {ts2} {vb+0.017})
RIN inp0 inp 10k
CIN inp 0 20f

XDUT inp dout dchk az azi chk thr ready vthl vthh bias_en vbp vbn vcp vcn vdda vssa gempix_disc

* --- loads: DOUT on a kit flip-flop clock pin + 20 fF, DCHK on a kit buffer input
XFF dout vssa vssa vssa vddd vddd ffq sky130_fd_sc_hd__dfxtp_1
CDOUT dout 0 20f
XBD dchk vssa vssa vddd vddd dchk_d sky130_fd_sc_hd__buf_2

.save v(inp) v(inp0) v(dout) v(dchk) v(xdut.ref) i(vdda)
.tran 0.2n 109u 0 5n

.control
run
* static threshold: the slow ramp's trip, read against REF at that instant
meas tran v_ts find v(inp) when v(dchk)=0.9 rise=1 from=19u
meas tran t_ts when v(dchk)=0.9 rise=1 from=19u
meas tran r_ts find v(xdut.ref) at=$&t_ts
let thr_static = v_ts - r_ts
* 2 mV/us ramp
meas tran v_tf find v(inp) when v(dchk)=0.9 rise=1 from=5.5u to=16.5u
meas tran t_tf when v(dchk)=0.9 rise=1 from=5.5u to=16.5u
meas tran r_tf find v(xdut.ref) at=$&t_tf
let thr_fast = v_tf - r_tf
* crossings of the static threshold by each hit (REF read just before the hit)
meas tran r_a find v(xdut.ref) at=3.49u
meas tran r_b find v(xdut.ref) at=4.49u
let lev_a = r_a + thr_static
let lev_b = r_b + thr_static
meas tran ca_r when v(inp)=$&lev_a rise=1 from=3.49u
meas tran ca_f when v(inp)=$&lev_a fall=1 from=3.49u
meas tran cb_r when v(inp)=$&lev_b rise=1 from=4.49u
meas tran cb_f when v(inp)=$&lev_b fall=1 from=4.49u
meas tran oa_r when v(dout)=0.9 rise=1 from=3.49u
meas tran oa_f when v(dout)=0.9 fall=1 from=3.49u
meas tran ob_r when v(dout)=0.9 rise=1 from=4.49u
meas tran ob_f when v(dout)=0.9 fall=1 from=4.49u
meas tran ka_f when v(dchk)=0.9 fall=1 from=3.49u
meas tran kb_f when v(dchk)=0.9 fall=1 from=4.49u
* currents: READY idle, and OFF
meas tran i_idle avg i(vdda) from=3.3u to=3.49u
meas tran i_off avg i(vdda) from=0.05u to=0.19u
* kicks: q = charge pushed by the block into INP (through the 10 kOhm), fC
let q = integ((v(inp) - v(inp0))/1e4)*1e15
let dq = (v(inp) - v(inp0))/1e4*1e15
* AZI fall, CHK rise, CHK fall + THR rise: INP static, windows of 100 ns
meas tran q1 find q at=2.41u
meas tran q1x max q from=2.41u to=2.424u
meas tran q1n min q from=2.41u to=2.424u
meas tran q2 find q at=2.424u
meas tran q2x max q from=2.424u to=2.524u
meas tran q2n min q from=2.424u to=2.524u
meas tran q3 find q at=2.924u
meas tran q3x max q from=2.924u to=3.04u
meas tran q3n min q from=2.924u to=3.04u
* DOUT falls: the steady loading current (dq before the fall) is taken out
let ta0 = oa_f - 30n
let ta9 = oa_f + 60n
meas tran qa0 find q at=$&ta0
meas tran da0 avg dq from=$&ta0 to=$&oa_f
let qa = q - qa0 - da0*(time - ta0)
meas tran qax max qa from=$&ta0 to=$&ta9
meas tran qan min qa from=$&ta0 to=$&ta9
let tb0 = ob_f - 30n
let tb9 = ob_f + 60n
meas tran qb0 find q at=$&tb0
meas tran db0 avg dq from=$&tb0 to=$&ob_f
let qb = q - qb0 - db0*(time - tb0)
meas tran qbx max qb from=$&tb0 to=$&tb9
meas tran qbn min qb from=$&tb0 to=$&tb9
let thr_static_mv = thr_static*1000
let ramp_err_mv = (thr_fast - thr_static)*1000
let toa_150_ns = (oa_r - ca_r)*1e9
let toa_60_ns = (ob_r - cb_r)*1e9
let fall_150_ns = (oa_f - ca_f)*1e9
let fall_60_ns = (ob_f - cb_f)*1e9
let dchk_fall_150_ns = (ka_f - ca_f)*1e9
let dchk_fall_60_ns = (kb_f - cb_f)*1e9
let fall_diff_ns = fall_60_ns - fall_150_ns
let kick_azif_fc = max(abs(q1x - q1), abs(q1n - q1))
let kick_chk_fc = max(abs(q2x - q2), abs(q2n - q2))
let kick_thr_fc = max(abs(q3x - q3), abs(q3n - q3))
let kick_dfall150_fc = max(abs(qax), abs(qan))
let kick_dfall60_fc = max(abs(qbx), abs(qbn))
let i_disc_ua = -i_idle*1e6
let ipd_na = -i_off*1e9
echo "thr_static_mv = $&thr_static_mv"
echo "ramp_err_mv = $&ramp_err_mv"
echo "toa_150_ns = $&toa_150_ns"
echo "toa_60_ns = $&toa_60_ns"
echo "fall_150_ns = $&fall_150_ns"
echo "fall_60_ns = $&fall_60_ns"
echo "dchk_fall_150_ns = $&dchk_fall_150_ns"
echo "dchk_fall_60_ns = $&dchk_fall_60_ns"
echo "fall_diff_ns = $&fall_diff_ns"
echo "kick_azif_fc = $&kick_azif_fc"
echo "kick_chk_fc = $&kick_chk_fc"
echo "kick_thr_fc = $&kick_thr_fc"
echo "kick_dfall150_fc = $&kick_dfall150_fc"
echo "kick_dfall60_fc = $&kick_dfall60_fc"
echo "i_disc_ua = $&i_disc_ua"
echo "ipd_na = $&ipd_na"
.endc
.end
