gempix seqpower: the sequencer's clocked cells in READY and in OFF, as the kit's cells, at 40 MHz
* A hand netlist of what rtl/gempix_seq.sv clocks in READY and in OFF, not the synthesised sequencer.

VREADY vready 0 {vdd}
VOFF voff 0 {vdd}
VCLK clk_s 0 PULSE(0 {vdd} 5n 0.2n 0.2n 12.3n 25n)
* clock drivers (A VGND VNB VPB VPWR X), each on its own supply: the CLK inputs take a driver's
* supply current less its unloaded twin's
VBR vbr 0 {vdd}
VBRE vbre 0 {vdd}
VBO vbo 0 {vdd}
VBOE vboe 0 {vdd}
XBR  clk_s 0 0 vbr vbr clkr sky130_fd_sc_hd__clkbuf_1
XBRE clk_s 0 0 vbre vbre clkr_empty sky130_fd_sc_hd__clkbuf_1
XBO  clk_s 0 0 vbo vbo clko sky130_fd_sc_hd__clkbuf_1
XBOE clk_s 0 0 vboe vboe clko_empty sky130_fd_sc_hd__clkbuf_1
* counter reset released at 20 ns, as READY rises
VRB rb 0 PWL(0 0 20n 0 20.1n {vdd})

* ---- READY: gates (A_N B VGND VNB VPB VPWR X; A1 A2 B1 C1 ...; A B_N ... Y)
XGS high clkr 0 0 vready vready cs_r sky130_fd_sc_hd__and2b_1
* main gate: hold_done and not hold_q both low, run_q high
XGM 0 0 high clkr 0 0 vready vready cm_r sky130_fd_sc_hd__o211a_1
XGH clkr high 0 0 vready vready ch sky130_fd_sc_hd__nor2b_1
VHI high 0 {vdd}

* ---- READY: hold counter (CLK D RESET_B VGND VNB VPB VPWR Q)
XS0  ch  n0  rb 0 0 vready vready q0  sky130_fd_sc_hd__dfrtp_1
XI0  q0  0 0 vready vready n0  sky130_fd_sc_hd__clkinv_1
XS1  q0  n1  rb 0 0 vready vready q1  sky130_fd_sc_hd__dfrtn_1
XI1  q1  0 0 vready vready n1  sky130_fd_sc_hd__clkinv_1
XS2  q1  n2  rb 0 0 vready vready q2  sky130_fd_sc_hd__dfrtn_1
XI2  q2  0 0 vready vready n2  sky130_fd_sc_hd__clkinv_1
XS3  q2  n3  rb 0 0 vready vready q3  sky130_fd_sc_hd__dfrtn_1
XI3  q3  0 0 vready vready n3  sky130_fd_sc_hd__clkinv_1
XS4  q3  n4  rb 0 0 vready vready q4  sky130_fd_sc_hd__dfrtn_1
XI4  q4  0 0 vready vready n4  sky130_fd_sc_hd__clkinv_1
XS5  q4  n5  rb 0 0 vready vready q5  sky130_fd_sc_hd__dfrtn_1
XI5  q5  0 0 vready vready n5  sky130_fd_sc_hd__clkinv_1
XS6  q5  n6  rb 0 0 vready vready q6  sky130_fd_sc_hd__dfrtn_1
XI6  q6  0 0 vready vready n6  sky130_fd_sc_hd__clkinv_1
XS7  q6  n7  rb 0 0 vready vready q7  sky130_fd_sc_hd__dfrtn_1
XI7  q7  0 0 vready vready n7  sky130_fd_sc_hd__clkinv_1
XS8  q7  n8  rb 0 0 vready vready q8  sky130_fd_sc_hd__dfrtn_1
XI8  q8  0 0 vready vready n8  sky130_fd_sc_hd__clkinv_1
XS9  q8  n9  rb 0 0 vready vready q9  sky130_fd_sc_hd__dfrtn_1
XI9  q9  0 0 vready vready n9  sky130_fd_sc_hd__clkinv_1
XS10 q9  n10 rb 0 0 vready vready q10 sky130_fd_sc_hd__dfrtn_1
XI10 q10 0 0 vready vready n10 sky130_fd_sc_hd__clkinv_1
XS11 q10 n11 rb 0 0 vready vready q11 sky130_fd_sc_hd__dfrtn_1
XI11 q11 0 0 vready vready n11 sky130_fd_sc_hd__clkinv_1
XDN  q2  0   rb 0 0 vready vready done sky130_fd_sc_hd__dfrtn_1

* ---- OFF: gates, then the synchroniser in reset
XGSO 0 clko 0 0 voff voff cs_o sky130_fd_sc_hd__and2b_1
XGMO 0 high 0 clko 0 0 voff voff cm_o sky130_fd_sc_hd__o211a_1
XGHO clko 0 0 0 voff voff ch_o sky130_fd_sc_hd__nor2b_1
XEQ1 cs_o high 0 0 0 voff voff en_q1 sky130_fd_sc_hd__dfrtp_1
XRUN cs_o en_q1 0 0 0 voff voff run_n sky130_fd_sc_hd__dfrtp_1
XRUQ cs_o run_n 0 0 0 voff voff run_q sky130_fd_sc_hd__dfrtn_1

.save v(vready) v(clkr) v(clko) i(vready) i(voff) i(vbr) i(vbre) i(vbo) i(vboe) v(q0) v(q5) v(done)
.tran 10p 2.605u 0 20p

.control
run
let iclkr = i(vbr) - i(vbre)
let iclko = i(vbo) - i(vboe)
meas tran i_ready avg i(vready) from=1.005u to=2.605u
meas tran i_off avg i(voff) from=1.005u to=2.605u
meas tran i_clkr avg iclkr from=1.005u to=2.605u
meas tran i_clko avg iclko from=1.005u to=2.605u
meas tran q5_max max v(q5) from=1.005u to=2.605u
meas tran vsup avg v(vready) from=1.005u to=2.605u
let p_ready_uw = -i_ready * vsup * 1e6
let p_ready_clk_uw = -i_clkr * vsup * 1e6
let p_off_uw = -i_off * vsup * 1e6
let p_off_clk_uw = -i_clko * vsup * 1e6
echo "counter_stage5_max_v = $&q5_max"
echo "p_ready_uw = $&p_ready_uw"
echo "p_ready_clk_uw = $&p_ready_clk_uw"
echo "p_off_uw = $&p_off_uw"
echo "p_off_clk_uw = $&p_off_clk_uw"
.endc
.end
