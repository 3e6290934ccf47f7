* gempix_pixel: top level of the gempix pixel front-end

* Two files define gempix_seq: the routed kit cells (gempix_seq.spice) for `pixel`, and the RTL through
* d_cosim (gempix_seq_cosim.spice) for the other benches of the whole macro.
.subckt gempix_pixel IN INJ DOUT READY EN CLK RST_N IREF VBL VTHL VTHH VDDA VSSA VDDD VSSD
xseq  CLK RST_N EN dchk bias_en rst az azi chk thr READY VDDD VSSD gempix_seq
xbias IREF bias_en vbp vcp vbn vcn vbk vdda_bias VSSA gempix_bias
* FB tied to OUT: stab breaks the loop at this wire in its own copy
xcsa  IN INJ csa_out csa_out VBL rst bias_en vbp vcp vbn vcn vbk vdda_csa VSSA gempix_csa
xdisc csa_out DOUT dchk az azi chk thr READY VTHL VTHH bias_en vbp vbn vcp vcn VDDA VSSA gempix_disc

* ---- SUPPLY MONITORS
* 1 mOhm, one a block, so that benches read each block's VDDA current; a short in layout. A 0 V source here
* stalled the transient of `thresh` (time step too small beside the sequencer's bridges)
Rm_bias VDDA vdda_bias 1m
Rm_csa VDDA vdda_csa 1m

* ---- WIRE ESTIMATES
* csa_out: 15 um of metal 2 to the discriminator's input switch
Cw_csa  csa_out VSSA 3f
* bias nets: ~25 um each across the macro
Cw_vbp  vbp VSSA 5f
Cw_vcp  vcp VSSA 5f
Cw_vbn  vbn VSSA 5f
Cw_vcn  vcn VSSA 5f
Cw_vbk  vbk VSSA 3f
* sequencer controls: ~30 um each
Cw_ben  bias_en VSSA 5f
Cw_rst  rst VSSA 5f
Cw_az   az VSSA 5f
Cw_azi  azi VSSA 5f
Cw_chk  chk VSSA 5f
Cw_thr  thr VSSA 5f
Cw_rdy  READY VSSA 5f
Cw_dchk dchk VSSA 5f
.ends gempix_pixel
