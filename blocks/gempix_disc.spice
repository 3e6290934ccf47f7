* gempix_disc: auto-zeroed leading-edge discriminator of the gempix pixel

* Benches include this parent of the drawn core and the control leaf, which are the listed cells.

.subckt gempix_disc INP OUT DCHK AZ AZI CHK THR READY VTHL VTHH BIAS_EN VBP VBN VCP VCN VDDA VSSA
xcore INP REF NR PU PD AZID AZIB AZS AZSB BE BEB HY XH VBP VBZ VBPD Y vdda_core VSSA gempix_disc_core
xctl INP NR PU PD AZID AZIB AZS AZSB BE BEB HY XH VBZ VBPD Y OUT DCHK AZ AZI CHK THR READY VTHL VTHH
+ BIAS_EN VBP vdda_ctl VSSA gempix_disc_ctl

* ---- SUPPLY MONITORS
* 1 mOhm, one a leaf, for the power split; a short in layout
Rm_core VDDA vdda_core 1m
Rm_ctl VDDA vdda_ctl 1m

* ---- WIRE ESTIMATES (core to control, ~10 um each)
Cw_nr NR VSSA 1f
Cw_pu PU VSSA 1f
Cw_pd PD VSSA 1f
Cw_azs AZS VSSA 1f
Cw_azsb AZSB VSSA 1f
Cw_azid AZID VSSA 1f
Cw_azib AZIB VSSA 1f
Cw_xh XH VSSA 0.5f
Cw_hy HY VSSA 0.5f
Cw_vbz VBZ VSSA 1f
.ends gempix_disc
