gempix pixel: wake-up from a settled OFF state and a 2 fC hit 1.7 us after READY, the sequencer as kit cells
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq.spice
.param t_en=1u t_enfall=1 ileak=5n
.param t_hit=5.9u qhit=2f
.include benches/gempix_env.spice
.include benches/gempix_split.spice
.param clk_edges = 1
VVBL vbl_s 0 {vbl}

* ---- HIT
* 2 fC in 1 ns out of IN, 100 ps edges
Ihit in 0 pwl(0 0 {t_hit} 0 {t_hit+0.1n} {qhit/1n} {t_hit+1.0n} {qhit/1n} {t_hit+1.1n} 0)

.csparam vddc={vdd} vdddc={vddd} t_enc={t_en} t_hitc={t_hit} rload_wc={rload_w} rload_lc={rload_l}
.save v(dout) v(ready) v(xpix.az) v(xpix.csa_out) i(vdda) i(virefsup) i(vdddm)
.save @r.xpix.rm_csa[i] @r.xpix.rm_bias[i] @r.xpix.xdisc.rm_core[i] @r.xpix.xdisc.rm_ctl[i] i(esplit_og) i(esplit_or)
* The sequencer's ~2,000 kit transistors make the project's chgtol of 1e-16 C cost hours. At ngspice's
* default this deck's figures moved by 0.2% at most (the RTL version at tt, design failures M15).
.option klu chgtol=1e-14
.tran 1n 6.5u
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let ready = v(ready)
let dout = v(dout)
let az = v(xpix.az)
let csa_out = v(xpix.csa_out)
let i_vdda = i(vdda)
let i_iref = i(virefsup)
let i_csa = @r.xpix.rm_csa[i]
let i_bias = @r.xpix.rm_bias[i]
let i_core = @r.xpix.xdisc.rm_core[i]
let i_ctl = @r.xpix.xdisc.rm_ctl[i]
let i_pre = -(i(esplit_og) + i(esplit_or))
let i_vddd = i(vdddm)
wrdata pixel.dat ready dout az csa_out i_vdda i_iref i_vddd i_csa i_bias i_core i_ctl i_pre
echo "vdd $&vddc" > pixel.args
echo "vddd $&vdddc" >> pixel.args
echo "t_en $&t_enc" >> pixel.args
echo "t_hit $&t_hitc" >> pixel.args
echo "rload_w $&rload_wc" >> pixel.args
echo "rload_l $&rload_lc" >> pixel.args
.endc
.end
