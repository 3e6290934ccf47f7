gempix azhit: a sensor hit during the correction (second review of the plan, case 2)
* One wake-up from a settled OFF state with 5 nA of leakage. An 8 fC hit arrives 250 ns before AZ falls:
* csa_out is still ~200 mV up when the preamp's offset is stored and REF holds a filtered sample of the
* pulse. The check step (REF down by half the threshold, DCHK must read high once the pulse has returned)
* fails, and the sequencer repeats the correction before READY. A 2 fC hit 2 us after READY must then give
* one clean pulse, and the wake-up, with the repeat, must stay within 5 us. ref_err_uv is REF - csa_out when
* the last AZ falls before READY: the repeated correction must have brought the reference back (the GAP
* before it closes the bypass F).
* AZ falls 98 clocks after EN's first two synchronising clocks: at 3.46 us for EN at 1 us (sequencer RTL,
* 40 MHz clock of the environment).
* Prints (post step, scripts/gempix_meas.py): pulses, corrections (AZ phases before READY), ref_err_uv, t_wake_us,
* toa_ns, tot_ns, edge_ps, p_active_uw, drift_uv.
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_en=1u t_enfall=1 ileak=5n vbl=0.55 vthl=0.70 vthh=0.878
.param t_azhit=3.21u q_azhit=8f t_hit=8.0u qhit=2f
.include benches/gempix_env.spice
VVBL vbl_s 0 {vbl}
* the hit during AZ and the hit after READY, each in 1 ns (100 ps edges), out of IN
Ihit1 in 0 pwl(0 0 {t_azhit} 0 {t_azhit+0.1n} {q_azhit/1n} {t_azhit+1.0n} {q_azhit/1n} {t_azhit+1.1n} 0)
Ihit2 in 0 pwl(0 0 {t_hit} 0 {t_hit+0.1n} {qhit/1n} {t_hit+1.0n} {qhit/1n} {t_hit+1.1n} 0)

.csparam vddc={vdd} t_enc={t_en} t_hitc={t_hit}
.save v(dout) v(ready) v(xpix.az) v(xpix.csa_out) v(xpix.xdisc.ref) i(vdda) i(virefsup)
.tran 1n 8.6u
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
.endc
.end
