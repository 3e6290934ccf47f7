gempix refresh: hits across READY's rise and across the start of a refresh (second review, F8)

* the sequencer with a 400-clock hold (build/rtl/gempix_seq_hold400.vvp from make rtl), defined before
* gempix_seq_cosim.spice so that its gempix_seq_rtl is the one used
.subckt gempix_seq_rtl CLK RST_N EN DCHK BIAS_EN RST AZ AZI CHK THR READY
ASEQ [CLK RST_N EN DCHK] [BIAS_EN RST AZ AZI CHK THR READY] seq_rtl_hold
.model seq_rtl_hold d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gempix_seq_hold400.vvp"]
.ends gempix_seq_rtl

.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_en=1u t_enfall=1 ileak=5n
* READY rises 3.186 us after EN, and the 400-clock hold ends 10 us later
.param t_ready=4.186u t_hold=10u
.param t_hit_thr={t_ready-0.1u} q_thr=2f t_hit_end={t_ready+t_hold-40n} q_end=4f
.param t_cal1=5.0u t_ramp1=5.5u t_cal2=17.5u t_ramp2=18.0u q_cal_e=1000
.include benches/gempix_env.spice

* ---- VBL ramps before and after the refresh
VVBL vbl_s 0 pwl(0 {vbl} {t_ramp1} {vbl} {t_ramp1+0.3u} {vbl+8m} {t_ramp1+2.3u} {vbl+24m} {t_ramp1+2.4u} {vbl}
+ {t_ramp2} {vbl} {t_ramp2+0.3u} {vbl+8m} {t_ramp2+2.3u} {vbl+24m})

* ---- hits, each in 1 ns (100 ps edges), out of IN
.param qcal={q_cal_e*1.602176634e-19}
Ithr in 0 pwl(0 0 {t_hit_thr} 0 {t_hit_thr+0.1n} {q_thr/1n} {t_hit_thr+1.0n} {q_thr/1n} {t_hit_thr+1.1n} 0)
Iend in 0 pwl(0 0 {t_hit_end} 0 {t_hit_end+0.1n} {q_end/1n} {t_hit_end+1.0n} {q_end/1n} {t_hit_end+1.1n} 0)
Ical1 in 0 pwl(0 0 {t_cal1} 0 {t_cal1+0.1n} {qcal/1n} {t_cal1+1.0n} {qcal/1n} {t_cal1+1.1n} 0)
Ical2 in 0 pwl(0 0 {t_cal2} 0 {t_cal2+0.1n} {qcal/1n} {t_cal2+1.0n} {qcal/1n} {t_cal2+1.1n} 0)

.csparam vddc={vdd} t_hit_thrc={t_hit_thr} t_hit_endc={t_hit_end} t_cal1c={t_cal1} t_ramp1c={t_ramp1}
.csparam t_cal2c={t_cal2} t_ramp2c={t_ramp2} q_calc={q_cal_e}
.save v(dout) v(ready) v(xpix.az) v(xpix.dchk) v(xpix.csa_out)
.tran 1n 20.4u
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let ready = v(ready)
let dout = v(dout)
let az = v(xpix.az)
let dchk = v(xpix.dchk)
let csa_out = v(xpix.csa_out)
wrdata refresh.dat ready dout az dchk csa_out
echo "vdd $&vddc" > refresh.args
echo "t_hit_thr $&t_hit_thrc" >> refresh.args
echo "t_hit_end $&t_hit_endc" >> refresh.args
echo "t_cal1 $&t_cal1c" >> refresh.args
echo "t_ramp1 $&t_ramp1c" >> refresh.args
echo "t_cal2 $&t_cal2c" >> refresh.args
echo "t_ramp2 $&t_ramp2c" >> refresh.args
echo "q_cal_e $&q_calc" >> refresh.args
.endc
.end
