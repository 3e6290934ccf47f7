gempix hwtrip: the hit watch's trip level in AZ, NR1 - NR3 when HIT sets
.include blocks/gempix_disc.spice
.include blocks/gempix_disc_ctl.spice
.include blocks/gempix_bias.spice
.param vb=0.45
.include benches/gempix_dacs.spice
VVBL vbl_s 0 {vbl}

* ---- SEQUENCE
.param tr=0.2n t_on=0.1u t_az=1.7u t_r0=2.5u t_end=6.5u
* INP's acceleration in V/s^2: 6.7e10 gives the lift ~15 mV/us with the filter's 0.28 us
.param accel=6.7e10

* ---- CONTROLS THROUGH KIT BUFFERS
VCBE cbe 0 pwl(0 0 {t_on} 0 {t_on+tr} {vddd})
VCAZ caz 0 pwl(0 0 {t_az} 0 {t_az+tr} {vddd})
VCLO clo 0 0
XBBE cbe 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
XBAZ caz 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
XBAI caz 0 0 vddd vddd azi sky130_fd_sc_hd__buf_2
XBCK clo 0 0 vddd vddd chk sky130_fd_sc_hd__buf_2
XBTH clo 0 0 vddd vddd thr sky130_fd_sc_hd__buf_2
XBRD clo 0 0 vddd vddd ready sky130_fd_sc_hd__buf_2

* ---- INP
VIN inp_b 0 pwl(0 0 0.4u 0 0.5u {vb})
BRMP inp_s inp_b v = time > {t_r0} ? {0.5*accel}*(time - {t_r0})^2 : 0
RIN inp_s inp 10k
CIN inp 0 20f

* ---- DEVICE UNDER TEST
xbias iref bias_en vbp vcp vbn vcn vbk vdda 0 gempix_bias
xdisc inp dout dchk az azi chk thr ready vthl vthh bias_en vbp vbn vcp vcn vdda 0 gempix_disc

* ---- LOADS
xffdout dout 0 0 0 vddd vddd ffq sky130_fd_sc_hd__dfxtp_1
Cw_dout dout 0 20f
xbufdchk dchk 0 0 vddd vddd dchkq sky130_fd_sc_hd__buf_1

.csparam t_azc={t_az} t_r0c={t_r0} vhalf={0.5*vdd}
.save v(inp) v(xdisc.xctl.w1) v(xdisc.xctl.w3) v(xdisc.xctl.hit)
.option chgtol=1e-16
.tran 5n {t_end} 0 1n
.control
stop when time gt $&t_r0c when v(xdisc.xctl.hit) gt $&vhalf
run
let vh = $&vhalf
let lift = v(xdisc.xctl.w1) - v(xdisc.xctl.w3)
let t_s0 = $&t_azc
meas tran hit_before max v(xdisc.xctl.hit) from=$&t_azc to=$&t_r0c
meas tran settle_max max lift from=t_s0 to=$&t_r0c
meas tran t_trip when v(xdisc.xctl.hit)=vh rise=1 td=$&t_r0c
meas tran lift_trip find lift at=t_trip
meas tran inp_base find v(inp) at=$&t_r0c
meas tran inp_trip find v(inp) at=t_trip
let trip_mv = lift_trip * 1000
let settle_mv = settle_max * 1000
let cm_mv = (inp_trip - inp_base) * 1000
let early_hits = hit_before gt vh
echo "trip_mv = $&trip_mv"
echo "settle_mv = $&settle_mv"
echo "inp_rise_mv = $&cm_mv"
echo "early_hits = $&early_hits"
.endc
.end
