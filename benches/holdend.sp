gempix holdend: threshold at the start and at the end of one 4096-clock hold
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_en=1u t_enfall=1 ileak=5n
.param q_cal_e=1000 dv_fast=8m dv_ramp=22m
.param t_cal1=5.4u t_ramp1=6.4u t_fast1=6.9u t_top1=13.9u t_back1=14.4u
.param t_cal2=94u t_ramp2=95u t_fast2=95.5u t_top2=102.5u
.include benches/gempix_env.spice

* READY rises ~4.2 us after EN and the hold ends 4096 clocks (102.4 us) later. The same ramp as thresh runs
* once right after READY and once ~10 us before the refresh, on the held reference and the floating Cs nodes.
VVBL vbl_s 0 pwl(0 {vbl} {t_ramp1} {vbl} {t_fast1} {vbl+dv_fast} {t_top1} {vbl+dv_ramp} {t_back1} {vbl}
+ {t_ramp2} {vbl} {t_fast2} {vbl+dv_fast} {t_top2} {vbl+dv_ramp})
.param qcal={q_cal_e*1.602176634e-19}
Ihit in 0 pwl(0 0 {t_cal1} 0 {t_cal1+0.1n} {qcal/1n} {t_cal1+1.0n} {qcal/1n} {t_cal1+1.1n} 0
+ {t_cal2} 0 {t_cal2+0.1n} {qcal/1n} {t_cal2+1.0n} {qcal/1n} {t_cal2+1.1n} 0)

.csparam vddc={vdd} vstopc={0.9*vdd} q_calc={q_cal_e}
.csparam t_cal1c={t_cal1} t_ramp1c={t_ramp1} t_top1c={t_top1} t_cal2c={t_cal2} t_ramp2c={t_ramp2} t_top2c={t_top2}
.save v(dout) v(ready) v(xpix.csa_out)
.option klu
.tran 1n 103u
.control
stop when time gt $&t_ramp2c when v(dout) gt $&vstopc
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let ready = v(ready)
let dout = v(dout)
let csa_out = v(xpix.csa_out)
wrdata holdend.dat ready dout csa_out
echo "vdd $&vddc" > holdend.args
echo "q_cal_e $&q_calc" >> holdend.args
echo "t_cal1 $&t_cal1c" >> holdend.args
echo "t_ramp1 $&t_ramp1c" >> holdend.args
echo "t_top1 $&t_top1c" >> holdend.args
echo "t_cal2 $&t_cal2c" >> holdend.args
echo "t_ramp2 $&t_ramp2c" >> holdend.args
echo "t_top2 $&t_top2c" >> holdend.args
.endc
.end
