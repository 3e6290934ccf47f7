gempix azhit: sensor hits during the correction (second review, case 2 and F9)
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_en=1u t_enfall=1 ileak=5n
.param t_azhit=3.21u q_azhit=8f t_hit=8.0u qhit=2f
* AZ rises 1.66 us after EN (RTL at 40 MHz), and cycles of 350 clocks give every EN edge one clock phase
.param t_c1=9.75u t_cyc=8.75u t_azr=1.66u t_ramp=5.2u t_cal=4.9u q_cal_e=1000
.include benches/gempix_env.spice

* ---- cycle 0: the hit during AZ and the hit after READY, each in 1 ns (100 ps edges), out of IN
Ihit1 in 0 pwl(0 0 {t_azhit} 0 {t_azhit+0.1n} {q_azhit/1n} {t_azhit+1.0n} {q_azhit/1n} {t_azhit+1.1n} 0)
Ihit2 in 0 pwl(0 0 {t_hit} 0 {t_hit+0.1n} {qhit/1n} {t_hit+1.0n} {qhit/1n} {t_hit+1.1n} 0)

* ---- cycles 1 to 7: EN held low for 1 us before each (1 Ohm against the environment's 1 kOhm)
Sen en 0 enoff 0 sw_en
.model sw_en sw (vt=0.5 vh=0.1 ron=1 roff=1e12)
Venoff enoff 0 pwl(0 0 {t_c1-1u} 0 {t_c1-1u+1n} 1 {t_c1} 1 {t_c1+1n} 0
+ {t_c1+1*t_cyc-1u} 0 {t_c1+1*t_cyc-1u+1n} 1 {t_c1+1*t_cyc} 1 {t_c1+1*t_cyc+1n} 0
+ {t_c1+2*t_cyc-1u} 0 {t_c1+2*t_cyc-1u+1n} 1 {t_c1+2*t_cyc} 1 {t_c1+2*t_cyc+1n} 0
+ {t_c1+3*t_cyc-1u} 0 {t_c1+3*t_cyc-1u+1n} 1 {t_c1+3*t_cyc} 1 {t_c1+3*t_cyc+1n} 0
+ {t_c1+4*t_cyc-1u} 0 {t_c1+4*t_cyc-1u+1n} 1 {t_c1+4*t_cyc} 1 {t_c1+4*t_cyc+1n} 0
+ {t_c1+5*t_cyc-1u} 0 {t_c1+5*t_cyc-1u+1n} 1 {t_c1+5*t_cyc} 1 {t_c1+5*t_cyc+1n} 0
+ {t_c1+6*t_cyc-1u} 0 {t_c1+6*t_cyc-1u+1n} 1 {t_c1+6*t_cyc} 1 {t_c1+6*t_cyc+1n} 0)

* VBL ramps, one a cycle
VVBL vbl_s 0 pwl(0 {vbl} {t_c1+0*t_cyc+t_ramp} {vbl} {t_c1+0*t_cyc+t_ramp+0.3u} {vbl+8m} {t_c1+0*t_cyc+t_ramp+2.3u} {vbl+24m}
+ {t_c1+0*t_cyc+t_ramp+2.4u} {vbl} {t_c1+1*t_cyc+t_ramp} {vbl} {t_c1+1*t_cyc+t_ramp+0.3u} {vbl+8m} {t_c1+1*t_cyc+t_ramp+2.3u} {vbl+24m}
+ {t_c1+1*t_cyc+t_ramp+2.4u} {vbl} {t_c1+2*t_cyc+t_ramp} {vbl} {t_c1+2*t_cyc+t_ramp+0.3u} {vbl+8m} {t_c1+2*t_cyc+t_ramp+2.3u} {vbl+24m}
+ {t_c1+2*t_cyc+t_ramp+2.4u} {vbl} {t_c1+3*t_cyc+t_ramp} {vbl} {t_c1+3*t_cyc+t_ramp+0.3u} {vbl+8m} {t_c1+3*t_cyc+t_ramp+2.3u} {vbl+24m}
+ {t_c1+3*t_cyc+t_ramp+2.4u} {vbl} {t_c1+4*t_cyc+t_ramp} {vbl} {t_c1+4*t_cyc+t_ramp+0.3u} {vbl+8m} {t_c1+4*t_cyc+t_ramp+2.3u} {vbl+24m}
+ {t_c1+4*t_cyc+t_ramp+2.4u} {vbl} {t_c1+5*t_cyc+t_ramp} {vbl} {t_c1+5*t_cyc+t_ramp+0.3u} {vbl+8m} {t_c1+5*t_cyc+t_ramp+2.3u} {vbl+24m}
+ {t_c1+5*t_cyc+t_ramp+2.4u} {vbl} {t_c1+6*t_cyc+t_ramp} {vbl} {t_c1+6*t_cyc+t_ramp+0.3u} {vbl+8m} {t_c1+6*t_cyc+t_ramp+2.3u} {vbl+24m}
+ {t_c1+6*t_cyc+t_ramp+2.4u} {vbl})

* calibration pulse of cycle 1
.param qcal={q_cal_e*1.602176634e-19}
Ical in 0 pwl(0 0 {t_c1+t_cal} 0 {t_c1+t_cal+0.1n} {qcal/1n} {t_c1+t_cal+1.0n} {qcal/1n} {t_c1+t_cal+1.1n} 0)

* hits of cycles 2 to 7
Icase2 in 0 pwl(0 0 {t_c1+1*t_cyc+t_azr+0.01u} 0 {t_c1+1*t_cyc+t_azr+0.01u+0.1n} {1f/1n}
+ {t_c1+1*t_cyc+t_azr+0.01u+1.0n} {1f/1n} {t_c1+1*t_cyc+t_azr+0.01u+1.1n} 0)
Icase3 in 0 pwl(0 0 {t_c1+2*t_cyc+t_azr+0.1u} 0 {t_c1+2*t_cyc+t_azr+0.1u+0.1n} {1f/1n}
+ {t_c1+2*t_cyc+t_azr+0.1u+1.0n} {1f/1n} {t_c1+2*t_cyc+t_azr+0.1u+1.1n} 0)
Icase4 in 0 pwl(0 0 {t_c1+3*t_cyc+t_azr+0.3u} 0 {t_c1+3*t_cyc+t_azr+0.3u+0.1n} {1f/1n}
+ {t_c1+3*t_cyc+t_azr+0.3u+1.0n} {1f/1n} {t_c1+3*t_cyc+t_azr+0.3u+1.1n} 0)
Icase5 in 0 pwl(0 0 {t_c1+4*t_cyc+t_azr+0.01u} 0 {t_c1+4*t_cyc+t_azr+0.01u+0.1n} {2f/1n}
+ {t_c1+4*t_cyc+t_azr+0.01u+1.0n} {2f/1n} {t_c1+4*t_cyc+t_azr+0.01u+1.1n} 0)
Icase6 in 0 pwl(0 0 {t_c1+5*t_cyc+t_azr+0.1u} 0 {t_c1+5*t_cyc+t_azr+0.1u+0.1n} {2f/1n}
+ {t_c1+5*t_cyc+t_azr+0.1u+1.0n} {2f/1n} {t_c1+5*t_cyc+t_azr+0.1u+1.1n} 0)
Icase7 in 0 pwl(0 0 {t_c1+6*t_cyc+t_azr+0.3u} 0 {t_c1+6*t_cyc+t_azr+0.3u+0.1n} {2f/1n}
+ {t_c1+6*t_cyc+t_azr+0.3u+1.0n} {2f/1n} {t_c1+6*t_cyc+t_azr+0.3u+1.1n} 0)

.csparam vddc={vdd} t_enc={t_en} t_hitc={t_hit} t_c1c={t_c1} t_cycc={t_cyc} t_rampc={t_ramp} t_calc={t_cal}
.csparam q_calc={q_cal_e}
.save v(dout) v(ready) v(xpix.az) v(xpix.csa_out) v(xpix.xdisc.ref) i(vdda) i(virefsup)
.tran 1n {t_c1+7*t_cyc}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let ready = v(ready)
let dout = v(dout)
let az = v(xpix.az)
let csa_out = v(xpix.csa_out)
let ref = v(xpix.xdisc.ref)
let i_vdda = i(vdda)
let i_iref = i(virefsup)
wrdata azhit.dat ready dout az csa_out ref i_vdda i_iref
echo "vdd $&vddc" > azhit.args
echo "t_en $&t_enc" >> azhit.args
echo "t_hit $&t_hitc" >> azhit.args
echo "t_c1 $&t_c1c" >> azhit.args
echo "t_cyc $&t_cycc" >> azhit.args
echo "t_ramp $&t_rampc" >> azhit.args
echo "t_cal $&t_calc" >> azhit.args
echo "q_cal_e $&q_calc" >> azhit.args
.endc
.end
