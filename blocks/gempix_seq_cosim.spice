* gempix_seq through d_cosim: rtl/gempix_seq.sv in Icarus, with kit cells as its drivers and receiver

.subckt gempix_seq CLK RST_N EN DCHK BIAS_EN RST AZ AZI CHK THR READY VDDD VSSD

* DCHK receiver: kit buffer on VDDD (A VGND VNB VPB VPWR X)
XRXD DCHK VSSD VSSD VDDD VDDD dchk_b sky130_fd_sc_hd__buf_1

* analog -> digital at VDDD/2, with no band between in_low and in_high: a level between them would reach
* Icarus as two edges (0-X-1)
AIN [CLK RST_N EN dchk_b] [d_clk d_rst_n d_en d_dchk] seq_in
.model seq_in adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p)

* the sequencer RTL: inputs and outputs in the module's port order
xrtl d_clk d_rst_n d_en d_dchk d_bias_en d_rst d_az d_azi d_chk d_thr d_ready gempix_seq_rtl

* digital -> analog into the output drivers. The bridges' 100 ps delays and edges lie inside the logic,
* on no analog path.
AOUT [d_bias_en d_rst d_az d_azi d_chk d_thr d_ready] [a_bias_en a_rst a_az a_azi a_chk a_thr a_ready] seq_out
.model seq_out dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1f t_rise=100p t_fall=100p)

* output drivers: kit buf_2 on VDDD/VSSD (A VGND VNB VPB VPWR X)
XTXB a_bias_en VSSD VSSD VDDD VDDD BIAS_EN sky130_fd_sc_hd__buf_2
XTXR a_rst     VSSD VSSD VDDD VDDD RST     sky130_fd_sc_hd__buf_2
XTXZ a_az      VSSD VSSD VDDD VDDD AZ      sky130_fd_sc_hd__buf_2
XTXI a_azi     VSSD VSSD VDDD VDDD AZI     sky130_fd_sc_hd__buf_2
XTXC a_chk     VSSD VSSD VDDD VDDD CHK     sky130_fd_sc_hd__buf_2
XTXT a_thr     VSSD VSSD VDDD VDDD THR     sky130_fd_sc_hd__buf_2
XTXY a_ready   VSSD VSSD VDDD VDDD READY   sky130_fd_sc_hd__buf_2
.ends gempix_seq

* RTL of the product build (4096-clock hold). A bench that must reach a refresh defines its own gempix_seq_rtl
* on a short-hold build before it includes this file, because ngspice keeps a subcircuit's first definition.
.subckt gempix_seq_rtl CLK RST_N EN DCHK BIAS_EN RST AZ AZI CHK THR READY
ASEQ [CLK RST_N EN DCHK] [BIAS_EN RST AZ AZI CHK THR READY] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gempix_seq.vvp"]
.ends gempix_seq_rtl
