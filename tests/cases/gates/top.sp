* two-level circuit for the gate-net tests
.include cells.spice
.subckt wrap in out en vp
* wire estimate $ inline comment
xcell in out en vp gempix_csa
cw out 0 1f
.ends wrap
xtop a y en vdda wrap
* an inverter outside the macro's cells
xinv y z vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1
.control
set gates = ( nothing )
.endc
