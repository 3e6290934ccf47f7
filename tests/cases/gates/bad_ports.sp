* an instance with one node too few
.subckt gempix_bias A B C
XN A B C 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends gempix_bias
xb a b gempix_bias
