gempix tot: ToT at 1, 4 and 8 fC with 5 nA leakage, and the CSA's linear swing (design review R7)
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_en=1u t_enfall=1 ileak=5n
.param t1=5u t4=6.5u t8=8u cf=15f
.include benches/gempix_env.spice
VVBL vbl_s 0 {vbl}
Ihit1 in 0 pwl(0 0 {t1} 0 {t1+0.1n} 1u {t1+1.0n} 1u {t1+1.1n} 0)
Ihit4 in 0 pwl(0 0 {t4} 0 {t4+0.1n} 4u {t4+1.0n} 4u {t4+1.1n} 0)
Ihit8 in 0 pwl(0 0 {t8} 0 {t8+0.1n} 8u {t8+1.0n} 8u {t8+1.1n} 0)

.csparam vddc={vdd} t1c={t1} t4c={t4} t8c={t8} cfc={cf}
* feedback current into IN: the Krummenacher pair's VBL-side drain current (xk2, PMOS; ngspice gives its id
* positive from source to drain, i.e. into IN) less the leakage mirror's output (xkm2, NMOS, out of IN)
.save v(dout) v(ready) v(xpix.csa_out) @m.xpix.xcsa.xk2.msky130_fd_pr__pfet_01v8[id]
+ @m.xpix.xcsa.xkm2.msky130_fd_pr__nfet_01v8[id]
.tran 1n 9u
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let ready = v(ready)
let dout = v(dout)
let csa_out = v(xpix.csa_out)
let i_fb = @m.xpix.xcsa.xk2.msky130_fd_pr__pfet_01v8[id] - @m.xpix.xcsa.xkm2.msky130_fd_pr__nfet_01v8[id]
wrdata tot.dat ready dout csa_out i_fb
echo "vdd $&vddc" > tot.args
echo "cf $&cfc" >> tot.args
echo "hit $&t1c 1" >> tot.args
echo "hit $&t4c 4" >> tot.args
echo "hit $&t8c 8" >> tot.args
.endc
.end
