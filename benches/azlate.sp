gempix azlate: small hits late in AZ, their threshold shift and the hit watch (second review, F9)

* qscale multiplies every hit's charge
.param qscale=1 ileak=5n q_cal_e=1000 qcal={q_cal_e*1.602176634e-19}
.param tr=0.2n t_on=0.2u t_rstf=0.6u t_az1=1.8u t_cyc=4.2u ncyc=18 t_azw=0.8u
.param t_ramp=1.9u t_cal={t_az1+t_ramp-0.3u}
.include benches/gempix_dacs.spice
.include blocks/gempix_disc.spice

* ---- VBL RAMPS
* one a cycle, t_ramp after AZ rises; flat before the first AZ, also for the .noise point
BVBL vbl_s 0 v = {vbl} + (time < {t_az1} ? 0 : ramp(time - {t_az1} - {t_cyc}*floor((time - {t_az1})/{t_cyc})))
.func ramp(p) {p < t_ramp || p > t_ramp+1.3u ? 0 : p < t_ramp+1.2u ?
+ 5e4*min(p - t_ramp, 0.2u) + 1e4*max(p - t_ramp - 0.2u, 0) : 20m*(t_ramp + 1.3u - p)/0.1u}

* ---- CONTROLS THROUGH KIT BUFFERS
* DC value = the AZ state, for the .noise point. signoff's compatibility mode takes it for the transient's
* operating point as well; every control then drops to OFF at once, and the bias wakes at t_on.
VCBE cbe 0 dc {vddd} pwl(0 0 {t_on} 0 {t_on+tr} {vddd})
VCRS crs 0 dc 0 pwl(0 {vddd} {t_rstf} {vddd} {t_rstf+tr} 0)
VCAZ caz 0 dc {vddd} pulse(0 {vddd} {t_az1} {tr} {tr} {t_azw-tr} {t_cyc})
VCAI cai 0 dc {vddd} pulse(0 {vddd} {t_az1} {tr} {tr} {t_azw+12.5n-tr} {t_cyc})
VCCK cck 0 dc 0 pulse(0 {vddd} {t_az1+t_azw+25n} {tr} {tr} {0.5u-tr} {t_cyc})
VCTH cth 0 dc 0 pulse(0 {vddd} {t_az1+t_azw+537.5n} {tr} {tr} {2.1625u-tr} {t_cyc})
VCRD crd 0 dc 0 pulse(0 {vddd} {t_az1+t_azw+737.5n} {tr} {tr} {1.8625u-tr} {t_cyc})
XB1 cbe 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
XB2 crs 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
XB3 caz 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
XB4 cai 0 0 vddd vddd azi sky130_fd_sc_hd__buf_2
XB5 cck 0 0 vddd vddd chk sky130_fd_sc_hd__buf_2
XB6 cth 0 0 vddd vddd thr sky130_fd_sc_hd__buf_2
XB7 crd 0 0 vddd vddd ready sky130_fd_sc_hd__buf_2

* ---- SENSOR
Cdet in 0 100f
Ileak in 0 {ileak}
Ical in 0 dc 0 ac 1 pwl(0 0 {t_cal} 0 {t_cal+0.1n} {qcal/1n} {t_cal+1.0n} {qcal/1n} {t_cal+1.1n} 0)
VINJ inj 0 0

* ---- HITS
.param h2={t_az1+2*t_cyc+t_azw-0.5u}
.param q2={qscale*0.1f}
Ih2 in 0 pwl(0 0 {h2} 0 {h2+0.1n} {q2/1n} {h2+1.0n} {q2/1n} {h2+1.1n} 0)
.param h3={t_az1+3*t_cyc+t_azw-0.5u}
.param q3={qscale*0.2f}
Ih3 in 0 pwl(0 0 {h3} 0 {h3+0.1n} {q3/1n} {h3+1.0n} {q3/1n} {h3+1.1n} 0)
.param h4={t_az1+4*t_cyc+t_azw-0.5u}
.param q4={qscale*0.3f}
Ih4 in 0 pwl(0 0 {h4} 0 {h4+0.1n} {q4/1n} {h4+1.0n} {q4/1n} {h4+1.1n} 0)
.param h5={t_az1+5*t_cyc+t_azw-0.5u}
.param q5={qscale*0.4f}
Ih5 in 0 pwl(0 0 {h5} 0 {h5+0.1n} {q5/1n} {h5+1.0n} {q5/1n} {h5+1.1n} 0)
.param h6={t_az1+6*t_cyc+t_azw-0.5u}
.param q6={qscale*0.5f}
Ih6 in 0 pwl(0 0 {h6} 0 {h6+0.1n} {q6/1n} {h6+1.0n} {q6/1n} {h6+1.1n} 0)
.param h7={t_az1+7*t_cyc+t_azw-0.3u}
.param q7={qscale*0.1f}
Ih7 in 0 pwl(0 0 {h7} 0 {h7+0.1n} {q7/1n} {h7+1.0n} {q7/1n} {h7+1.1n} 0)
.param h8={t_az1+8*t_cyc+t_azw-0.3u}
.param q8={qscale*0.2f}
Ih8 in 0 pwl(0 0 {h8} 0 {h8+0.1n} {q8/1n} {h8+1.0n} {q8/1n} {h8+1.1n} 0)
.param h9={t_az1+9*t_cyc+t_azw-0.3u}
.param q9={qscale*0.3f}
Ih9 in 0 pwl(0 0 {h9} 0 {h9+0.1n} {q9/1n} {h9+1.0n} {q9/1n} {h9+1.1n} 0)
.param h10={t_az1+10*t_cyc+t_azw-0.3u}
.param q10={qscale*0.4f}
Ih10 in 0 pwl(0 0 {h10} 0 {h10+0.1n} {q10/1n} {h10+1.0n} {q10/1n} {h10+1.1n} 0)
.param h11={t_az1+11*t_cyc+t_azw-0.3u}
.param q11={qscale*0.5f}
Ih11 in 0 pwl(0 0 {h11} 0 {h11+0.1n} {q11/1n} {h11+1.0n} {q11/1n} {h11+1.1n} 0)
.param h12={t_az1+12*t_cyc+t_azw-0.1u}
.param q12={qscale*0.1f}
Ih12 in 0 pwl(0 0 {h12} 0 {h12+0.1n} {q12/1n} {h12+1.0n} {q12/1n} {h12+1.1n} 0)
.param h13={t_az1+13*t_cyc+t_azw-0.1u}
.param q13={qscale*0.2f}
Ih13 in 0 pwl(0 0 {h13} 0 {h13+0.1n} {q13/1n} {h13+1.0n} {q13/1n} {h13+1.1n} 0)
.param h14={t_az1+14*t_cyc+t_azw-0.1u}
.param q14={qscale*0.3f}
Ih14 in 0 pwl(0 0 {h14} 0 {h14+0.1n} {q14/1n} {h14+1.0n} {q14/1n} {h14+1.1n} 0)
.param h15={t_az1+15*t_cyc+t_azw-0.1u}
.param q15={qscale*0.4f}
Ih15 in 0 pwl(0 0 {h15} 0 {h15+0.1n} {q15/1n} {h15+1.0n} {q15/1n} {h15+1.1n} 0)
.param h16={t_az1+16*t_cyc+t_azw-0.1u}
.param q16={qscale*0.5f}
Ih16 in 0 pwl(0 0 {h16} 0 {h16+0.1n} {q16/1n} {h16+1.0n} {q16/1n} {h16+1.1n} 0)

* ---- BLOCKS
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

.csparam vddc={vdd} t_az1c={t_az1} t_cycc={t_cyc} ncycc={ncyc} t_azwc={t_azw} t_rampc={t_ramp}
.csparam t_calc={t_cal} q_calc={q_cal_e}
.csparam h2c={h2} h3c={h3} h4c={h4} h5c={h5} h6c={h6} q2c={q2} q3c={q3} q4c={q4} q5c={q5} q6c={q6}
.csparam h7c={h7} h8c={h8} h9c={h9} h10c={h10} h11c={h11} q7c={q7} q8c={q8} q9c={q9} q10c={q10} q11c={q11}
.csparam h12c={h12} h13c={h13} h14c={h14} h15c={h15} h16c={h16} q12c={q12} q13c={q13} q14c={q14} q15c={q15} q16c={q16}
.save v(csa_out) v(xdisc.ref) v(dout) v(dchk) v(az) v(chk) v(ready) v(xdisc.xctl.hit) v(xdisc.xctl.w1)
+ v(xdisc.xctl.w3)
.tran 1n {t_az1+(ncyc-1)*t_cyc+t_ramp+1.4u}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let csa_out = v(csa_out)
let ref = v(xdisc.ref)
let dout = v(dout)
let dchk = v(dchk)
let az = v(az)
let chk = v(chk)
let ready = v(ready)
let hit = v(xdisc.xctl.hit)
let lift = v(xdisc.xctl.w1) - v(xdisc.xctl.w3)
wrdata azlate.dat csa_out ref dout dchk az chk ready hit lift
echo "vdd $&vddc" > azlate.args
echo "t_az1 $&t_az1c" >> azlate.args
echo "t_cyc $&t_cycc" >> azlate.args
echo "ncyc $&ncycc" >> azlate.args
echo "t_azw $&t_azwc" >> azlate.args
echo "t_ramp $&t_rampc" >> azlate.args
echo "t_cal $&t_calc" >> azlate.args
echo "q_cal_e $&q_calc" >> azlate.args
echo "hit $&h2c $&q2c" >> azlate.args
echo "hit $&h3c $&q3c" >> azlate.args
echo "hit $&h4c $&q4c" >> azlate.args
echo "hit $&h5c $&q5c" >> azlate.args
echo "hit $&h6c $&q6c" >> azlate.args
echo "hit $&h7c $&q7c" >> azlate.args
echo "hit $&h8c $&q8c" >> azlate.args
echo "hit $&h9c $&q9c" >> azlate.args
echo "hit $&h10c $&q10c" >> azlate.args
echo "hit $&h11c $&q11c" >> azlate.args
echo "hit $&h12c $&q12c" >> azlate.args
echo "hit $&h13c $&q13c" >> azlate.args
echo "hit $&h14c $&q14c" >> azlate.args
echo "hit $&h15c $&q15c" >> azlate.args
echo "hit $&h16c $&q16c" >> azlate.args

* ---- AZ STATE: noise of NR1 - NR3 on the watch's gates
* ngspice's default gmin for the DC point of the whole macro (the transient keeps 1e-15 S)
save all
option gmin=1e-12
op
noise v(xdisc.xctl.w1, xdisc.xctl.w3) ical dec 20 1k 10g
setplot noise1
wrdata azlate_noise.dat onoise_spectrum
.endc
.end
