#!/bin/sh
# Builds the sequencer for ngspice's d_cosim (Icarus, simulation="ivlng"), from the project root:
#   build/rtl/gempix_seq.vvp         the product (hold of 4096 clocks)
#   build/rtl/gempix_seq_hold400.vvp hold of 400 clocks, for benches/refresh.sp
set -e
mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/gempix_seq.vvp rtl/gempix_seq.sv
iverilog -g2012 -Wall -P gempix_seq.N_HOLD=400 -o build/rtl/gempix_seq_hold400.vvp rtl/gempix_seq.sv
