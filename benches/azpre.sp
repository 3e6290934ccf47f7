gempix azpre: sensor hits just before AZ rises (third review, G2)
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_en=1u t_enfall=1 ileak=5n
* AZ rises t_azr after EN (RTL at 40 MHz, 2 ns of buffers), and the post step checks every cycle's to 3 ns
.param t_c1=6u t_cyc=8.75u t_azr=1.662u t_ramp=5.2u t_cal=4.9u q_cal_e=1000
.include benches/gempix_env.spice

* ---- CYCLES 1 TO 7
* EN held low for 1 us before each (1 Ohm against the environment's 1 kOhm)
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

* ---- HITS OF CYCLES 2 TO 7
* 1 ns, 100 ps edges, out of IN
.param h2={t_c1+1*t_cyc+t_azr-5n} q2=1f
.param h3={t_c1+2*t_cyc+t_azr-20n} q3=1f
.param h4={t_c1+3*t_cyc+t_azr-60n} q4=1f
.param h5={t_c1+4*t_cyc+t_azr-5n} q5=4f
.param h6={t_c1+5*t_cyc+t_azr-20n} q6=4f
.param h7={t_c1+6*t_cyc+t_azr-60n} q7=4f
Ih2 in 0 pwl(0 0 {h2} 0 {h2+0.1n} {q2/1n} {h2+1.0n} {q2/1n} {h2+1.1n} 0)
Ih3 in 0 pwl(0 0 {h3} 0 {h3+0.1n} {q3/1n} {h3+1.0n} {q3/1n} {h3+1.1n} 0)
Ih4 in 0 pwl(0 0 {h4} 0 {h4+0.1n} {q4/1n} {h4+1.0n} {q4/1n} {h4+1.1n} 0)
Ih5 in 0 pwl(0 0 {h5} 0 {h5+0.1n} {q5/1n} {h5+1.0n} {q5/1n} {h5+1.1n} 0)
Ih6 in 0 pwl(0 0 {h6} 0 {h6+0.1n} {q6/1n} {h6+1.0n} {q6/1n} {h6+1.1n} 0)
Ih7 in 0 pwl(0 0 {h7} 0 {h7+0.1n} {q7/1n} {h7+1.0n} {q7/1n} {h7+1.1n} 0)

.csparam vddc={vdd} t_c1c={t_c1} t_cycc={t_cyc} t_azrc={t_azr} t_rampc={t_ramp} t_calc={t_cal}
.csparam q_calc={q_cal_e}
.csparam h2c={h2} h3c={h3} h4c={h4} h5c={h5} h6c={h6} h7c={h7}
.csparam q2c={q2} q3c={q3} q4c={q4} q5c={q5} q6c={q6} q7c={q7}
.save v(dout) v(ready) v(xpix.az) v(xpix.csa_out) v(xpix.xdisc.ref) v(xpix.xdisc.xctl.hit)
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
let hit = v(xpix.xdisc.xctl.hit)
wrdata azpre.dat ready dout az csa_out ref hit
echo "vdd $&vddc" > azpre.args
echo "t_c1 $&t_c1c" >> azpre.args
echo "t_cyc $&t_cycc" >> azpre.args
echo "t_azr $&t_azrc" >> azpre.args
echo "t_ramp $&t_rampc" >> azpre.args
echo "t_cal $&t_calc" >> azpre.args
echo "q_cal_e $&q_calc" >> azpre.args
echo "hit $&h2c $&q2c" >> azpre.args
echo "hit $&h3c $&q3c" >> azpre.args
echo "hit $&h4c $&q4c" >> azpre.args
echo "hit $&h5c $&q5c" >> azpre.args
echo "hit $&h6c $&q6c" >> azpre.args
echo "hit $&h7c $&q7c" >> azpre.args
.endc
.end
