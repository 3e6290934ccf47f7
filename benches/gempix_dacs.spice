* gempix bench supplies and DACs

* ---- SUPPLIES
* VIREFSUP feeds only the IREF column source, so its current is counted with VDDA's. VDDDM feeds only the
* macro's VDDD, so the logic's current is measured apart from the bench's own cells on VDDD.
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}
VDDDM vdddm 0 {vddd}
VIREFSUP irefsup 0 {vdd}
VDACSUP  dacsup 0 {vdd}

* ---- IREF
* 1 uA from a kit pfet on VDDA (real compliance) through the column line, 10 kOhm and 1 pF
Idac   dacg 0 1u
XMdacd dacg dacg dacsup dacsup sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdaco irefc dacg irefsup irefsup sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rcol_iref irefc iref 10k
Ccol_iref iref 0 1p

* ---- DAC SETTINGS
* one setting for every bench and corner: the chip's DACs hold one code
.param vbl=0.45 vthl=0.70 vthh=0.787

* ---- DAC VOLTAGES
* each bench drives VBL's line from its own source VVBL (node vbl_s)
Rcol_vthl vthl_s vthl 10k
Ccol_vthl vthl 0 1p
VVTHL vthl_s 0 {vthl}
Rcol_vthh vthh_s vthh 10k
Ccol_vthh vthh 0 1p
VVTHH vthh_s 0 {vthh}
Rcol_vbl vbl_s vbl 10k
Ccol_vbl vbl 0 1p
