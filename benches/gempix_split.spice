* gempix supply split: the blocks' VDDA currents for the power budget

* The blocks' own currents come from the 1 mOhm monitors in gempix_pixel and gempix_disc. The preamplifier's
* tail leaves only through its two loads, so it is read from copies of XRLG and XRLR driven from OG and OR;
* the copies must match the core's loads (the post step checks them against the core's netlist).
.param rload_w=0.35 rload_l=55
Esplit_og split_og 0 xpix.xdisc.xcore.og 0 1
Xsplit_og split_og 0 0 sky130_fd_pr__res_high_po w={rload_w} l={rload_l}
Esplit_or split_or 0 xpix.xdisc.xcore.or 0 1
Xsplit_or split_or 0 0 sky130_fd_pr__res_high_po w={rload_w} l={rload_l}
