* gempix bench environment of the transient benches

.include benches/gempix_dacs.spice

* ---- LOGIC INPUTS
* 1 kOhm and 10 fF each. The clock is a sine between the rails while the sequencer is RTL: it drives only
* the bridge, and a sine sets no breakpoints (three times faster than a pulse clock, figures within 1%).
* A bench that runs the sequencer as kit cells sets clk_edges = 1 after including this file, for a pulse
* with 150 ps edges: a sine's slow edges would add the clock buffer's crowbar current to the logic's power.
* Both sources are always there, the unused one at zero amplitude (ngspice's .if breaks the kit's models),
* and the idle pulse's period is 1 s, so that it sets no breakpoints.
.param clk_edges = 0
VCLK clk_a 0 sin({(1-clk_edges)*vddd/2} {(1-clk_edges)*vddd/2} 40meg 10n)
VCLKP clk_s clk_a pulse(0 {clk_edges*vddd} 10n 150p 150p 12.35n {clk_edges > 0 ? 25n : 1})
Rclk clk_s clk 1k
Cclk clk 0 10f
VEN en_s 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd} {t_enfall} {vddd} {t_enfall+1n} 0)
Ren en_s en 1k
Cen en 0 10f
VRSTN rstn_s 0 pwl(0 0 100n 0 101n {vddd})
Rrstn rstn_s rst_n 1k
Crstn rst_n 0 10f

* ---- SENSOR
* 100 fF and the DC leakage out of IN (electrons collected); each bench adds its hits as Ihit
Cdet in 0 100f
Ileak in 0 {ileak}
VINJ inj 0 0

* ---- LOADS
* DOUT on a kit flip-flop's clock pin and 20 fF of wire, READY on a kit buffer and 10 fF
xffdout dout 0 0 0 vddd vddd ffq sky130_fd_sc_hd__dfxtp_1
Cw_dout dout 0 20f
xbufrdy ready 0 0 vddd vddd rdyq sky130_fd_sc_hd__buf_1
Cw_rdy ready 0 10f

* ---- MACRO
xpix in inj dout ready en clk rst_n iref vbl vthl vthh vdda 0 vdddm 0 gempix_pixel
