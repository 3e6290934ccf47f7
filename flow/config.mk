export DESIGN_NAME     = gempix_seq
export DESIGN_NICKNAME = gempix_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(GEMPIX_ROOT)/rtl/gempix_seq.sv
export SDC_FILE      = $(GEMPIX_ROOT)/flow/gempix_seq.sdc
export SYNTH_HDL_FRONTEND = slang
# The RTL's clock gates are kit cells under this define, so that synthesis keeps each whole.
export VERILOG_DEFINES = -D GEMPIX_KIT_CELLS

# ---- CORNERS
# Repair and report at both ends, not at the platform's typical library alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.5
# The kit's ss model of dlygate4sd3_1's W=0.42 L=0.5 PMOS leaks ~0.5 uA with its gate off at 70 C, so
# hold repair takes other delay cells.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd3_1

# ---- FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# ---- LOW POWER
# Every clock buffer toggles at up to 40 MHz against a 5 uW budget. The tree is built on clk_main alone
# (21 sinks), in one cluster of small buffers with no dummy loads; clk and clk_sync drive three pins each
# straight from their port and gate, where the stock flow put three clkbuf_4 on each.
export CTS_ARGS = -clk_nets {clk_main} -sink_clustering_enable -sink_clustering_size 32 \
                  -repair_clock_nets -dont_use_dummy_load \
                  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# ---- PORTS
# The outputs drive analog switch drivers: buf_2 at every port, as in the RTL's cosimulation wrapper,
# in place of the delay buffers that buffer_ports picks by default.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
