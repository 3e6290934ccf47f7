.subckt gempix_csa IN OUT EN VP
XP mid IN VP VP sky130_fd_pr__pfet_01v8 w=1
+ l=0.5
XN mid IN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XS OUT EN mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* dummy with drain, gate and source on one net
XD mid mid mid VP sky130_fd_pr__pfet_01v8 w=1 l=0.15
xlogic mid nb VP 0 inv2 wn=1
.ends gempix_csa
.subckt inv2 A Y VP VN wn=0.42
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.5
XP Y A VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
.ends inv2
