gempix thresh: threshold of one mismatch sample after its correction (design review R6, R8)
* One wake-up from a settled OFF state (5 nA leakage), one correction. 2 us after READY, VBL ramps and lifts
* csa_out until DOUT rises: +8 mV in 0.5 us (well below any threshold), then 2 mV/us to +22 mV. Near its
* threshold the discriminator lags a slow input a little: 2 mV/us reads ~0.09 mV (~10 e) high in the
* block's own deck (benches/blocks/disc_speed.sp), the same in every sample. The peak gain comes from a sensor
* pulse of 1000 e (two thirds of the threshold: the same small-signal regime of the Krummenacher feedback,
* and no DOUT pulse) sent 1 us after READY, before the ramp. The run stops once DOUT has risen.
* thr_e = (csa_out at the DOUT rise - csa_out just before the ramp) / peak gain.
* A DOUT rise before the ramp, or none during it, leaves the sample without a value.
* raw_e: the threshold the same sample would have without correction: the reference lift above the baseline
* (REF just before READY minus REF as the check starts) plus the preamplifier's static offset, read in the
* AZ state (OR - OG with both inputs on REF) and referred to the input by its gain measured on the check
* step of the same run (its input csa_out - REF). The push-pull stage's own offset, about a seventh as large
* at the input, is left out: its inputs sit apart by design in AZ.
* Prints (post step, scripts/gempix_meas.py): thr_e, raw_e, thr_mv, raw_mv, gain_uv_per_e, pre_gain.
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_en=1u t_enfall=1 ileak=5n vbl=0.55 vthl=0.70 vthh=0.878
.param t_cal=5.4u q_cal_e=1000 t_ramp=6.4u t_fast=6.9u dv_fast=8m t_ramp_end=13.9u dv_ramp=22m
.include benches/gempix_env.spice
VVBL vbl_s 0 pwl(0 {vbl} {t_ramp} {vbl} {t_fast} {vbl+dv_fast} {t_ramp_end} {vbl+dv_ramp})
* calibration hit: q_cal_e in 1 ns (100 ps edges), out of IN
.param qcal={q_cal_e*1.602176634e-19}
Ihit in 0 pwl(0 0 {t_cal} 0 {t_cal+0.1n} {qcal/1n} {t_cal+1.0n} {qcal/1n} {t_cal+1.1n} 0)

.csparam vddc={vdd} vstopc={0.9*vdd} t_rampc={t_ramp} t_ramp_endc={t_ramp_end} t_calc={t_cal} q_calc={q_cal_e}
.save v(dout) v(ready) v(xpix.csa_out) v(xpix.az) v(xpix.chk) v(xpix.xdisc.ref) v(xpix.xdisc.xcore.or) v(xpix.xdisc.xcore.og)
.tran 1n 14u
.control
* stop once DOUT has risen to 90% after the ramp began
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
