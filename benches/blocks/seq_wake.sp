gempix seq_wake: gempix_seq through d_cosim: wake-up, a repeated correction and the return to OFF

VDDD vddd 0 {vddd}
VCLK clk_s 0 PULSE(0 {vddd} 5n 1n 1n 11.5n 25n)
RCLK clk_s clk 1k
CCLK clk 0 5f
VRST rstn_s 0 PWL(0 0 50n 0 51n {vddd})
RRST rstn_s rst_n 1k
VEN en_s 0 PWL(0 0 100n 0 101n {vddd} 3.6u {vddd} 3.601u 0 4.0u 0 4.001u {vddd})
REN en_s en 1k
* DCHK low from 3.5 us fails run 2's first check, so the correction repeats; high again from 7.5 us
VDCHK dchk_s 0 PWL(0 {vdd} 3.5u {vdd} 3.501u 0 7.5u 0 7.501u {vdd})
RDCHK dchk_s dchk 1k

XSEQ clk rst_n en dchk bias_en rst az azi chk thr ready vddd 0 gempix_seq

* each output: ~10 fF of gates and 20 fF of wire
CL1 bias_en 0 30f
CL2 rst 0 30f
CL3 az 0 30f
CL4 azi 0 30f
CL5 chk 0 30f
CL6 thr 0 30f
CL7 ready 0 30f

.save v(vddd) v(clk) v(en) v(dchk) v(bias_en) v(rst) v(az) v(azi) v(chk) v(thr) v(ready)
.tran 0.1n 9u 0 0.5n

.control
set rndseed=1
run
meas tran vdd_d avg v(vddd) from=0 to=1u
let vh = vdd_d/2
meas tran t_en1 when v(en)=$&vh rise=1
meas tran t_rdy1 when v(ready)=$&vh rise=1
meas tran t_en_off when v(en)=$&vh fall=1
meas tran t_be_off when v(bias_en)=$&vh fall=1
meas tran t_rst_on when v(rst)=$&vh rise=2
meas tran t_rdy_off when v(ready)=$&vh fall=1
meas tran t_en2 when v(en)=$&vh rise=2
meas tran t_rdy2 when v(ready)=$&vh rise=2
meas tran t_be1 when v(bias_en)=$&vh rise=1
meas tran t_rstf1 when v(rst)=$&vh fall=1
meas tran t_az1 when v(az)=$&vh rise=1
meas tran t_azf1 when v(az)=$&vh fall=1
meas tran t_azif1 when v(azi)=$&vh fall=1
meas tran t_chk1 when v(chk)=$&vh rise=1
meas tran t_chkf1 when v(chk)=$&vh fall=1
meas tran t_thr1 when v(thr)=$&vh rise=1
meas tran n_chk2 integ v(chk) from=4.0u to=9u
meas tran v_off_max max v(bias_en) from=3.7u to=4.0u
let t_wake_us = (t_rdy1 - t_en1) * 1e6
let t_wake_repeat_us = (t_rdy2 - t_en2) * 1e6
let t_off_ns = (t_be_off - t_en_off) * 1e9
let t_rdy_off_ns = (t_rdy_off - t_en_off) * 1e9
let t_rst_on_ns = (t_rst_on - t_en_off) * 1e9
let wait_clk = (t_az1 - t_be1) / 25n
let rst_clk = (t_rstf1 - t_be1) / 25n
let az_clk = (t_azf1 - t_az1) / 25n
let az_azi_ns = (t_azif1 - t_azf1) * 1e9
let azi_chk_ns = (t_chk1 - t_azif1) * 1e9
let chk_clk = (t_chkf1 - t_chk1) / 25n
let chk_thr_ns = (t_thr1 - t_chkf1) * 1e9
let thr_rdy_clk = (t_rdy1 - t_chkf1) / 25n
let chk_count_run2 = n_chk2 / (vdd_d * 20 * 25n)
echo "t_wake_us = $&t_wake_us"
echo "t_wake_repeat_us = $&t_wake_repeat_us"
echo "chk_count_run2 = $&chk_count_run2"
echo "t_off_ns = $&t_off_ns"
echo "t_ready_off_ns = $&t_rdy_off_ns"
echo "t_rst_on_ns = $&t_rst_on_ns"
echo "bias_en_off_max_v = $&v_off_max"
echo "wait_clk = $&wait_clk"
echo "rst_clk = $&rst_clk"
echo "az_clk = $&az_clk"
echo "az_azi_ns = $&az_azi_ns"
echo "azi_chk_ns = $&azi_chk_ns"
echo "chk_clk = $&chk_clk"
echo "chk_thr_ns = $&chk_thr_ns"
echo "thr_ready_clk = $&thr_rdy_clk"
.endc
.end
