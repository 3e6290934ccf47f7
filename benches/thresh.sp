gempix thresh: threshold of one mismatch sample after its correction
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_en=0.3u t_enfall=1 ileak=5n
.param t_cal=4.7u q_cal_e=1000 t_ramp=5.7u t_fast=6.2u dv_fast=11m t_ramp_end=11.7u dv_ramp=23m
.include benches/gempix_env.spice

* ---- RAMP AND CALIBRATION
* VBL lifts csa_out 2.2 us after READY: +11 mV in 0.5 us, then 2.2 mV/us (the comparator lags ~0.1 mV at that
* rate, the same in every sample). The 1000 e pulse 1 us after READY gives the peak gain below the threshold.
VVBL vbl_s 0 pwl(0 {vbl} {t_ramp} {vbl} {t_fast} {vbl+dv_fast} {t_ramp_end} {vbl+dv_ramp})
.param qcal={q_cal_e*1.602176634e-19}
Ihit in 0 pwl(0 0 {t_cal} 0 {t_cal+0.1n} {qcal/1n} {t_cal+1.0n} {qcal/1n} {t_cal+1.1n} 0)

.csparam vddc={vdd} vstopc={0.9*vdd} t_rampc={t_ramp} t_ramp_endc={t_ramp_end} t_calc={t_cal} q_calc={q_cal_e}
.save v(dout) v(ready) v(xpix.csa_out) v(xpix.az) v(xpix.chk) v(xpix.xdisc.ref) v(xpix.xdisc.xcore.or) v(xpix.xdisc.xcore.og)
.option klu
.tran 1n 12u
.control
stop when time gt $&t_rampc when v(dout) gt $&vstopc
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let ready = v(ready)
let dout = v(dout)
let csa_out = v(xpix.csa_out)
let az = v(xpix.az)
let chk = v(xpix.chk)
let ref = v(xpix.xdisc.ref)
let pre_r = v(xpix.xdisc.xcore.or)
let pre_g = v(xpix.xdisc.xcore.og)
wrdata thresh.dat ready dout csa_out az chk ref pre_r pre_g
echo "vdd $&vddc" > thresh.args
echo "t_ramp $&t_rampc" >> thresh.args
echo "t_ramp_end $&t_ramp_endc" >> thresh.args
echo "t_cal $&t_calc" >> thresh.args
echo "q_cal_e $&q_calc" >> thresh.args
.endc
.end
