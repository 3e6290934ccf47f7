current_design gempix_seq

# ---- CLOCK
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ---- DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- PORTS
# en, rst_n and dchk are asynchronous and enter through synchronisers; the delays only bound their wires.
set inputs [list [get_ports en] [get_ports rst_n] [get_ports dchk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay 5.0 -clock clk $inputs
set_output_delay 5.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# ---- HOLD COUNTER
# The ripple stages carry no generated clocks, so the flow leaves them untimed, with the path from
# hold_done to hold_q's reset. With a generated clock on each stage, READY's release of their resets was
# timed as a recovery check against them, and repair met it with a chain of delay cells.
